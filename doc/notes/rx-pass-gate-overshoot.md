# GPIX rises above the supply at the GATE_DELAY edge

Symptom: in the row bench at tt (clean-clone sign-off run of b81da9b) each tap's GPIX rises to
about 1.15 V through the pass gate, then jumps to 1.33 V, 0.13 V above the supply, for about
20 ps as the gate ends, before it falls. At W = 0 the pulse is that shoulder and the spike.

Cause: GPIX is the pass gate's output with no buffer. When gd6 rises to end the gate, its edge
couples through the pass PMOS's gate overlap into GPIX before the pull-down has turned on, and
the pass NMOS, whose gate gd5 falls one stage earlier, no longer holds GPIX to g6.

Fix: none yet. The width and the timing at half supply are unaffected, and every tap gives one
full-swing pulse a cycle. The tap's output stage is to be sized for the segment's local gate
line, which puts an inverter pair after the pass gate and removes the spike from the pixels.
