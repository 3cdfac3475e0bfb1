# No tap made a pulse at the shortest code

Symptom: in the first whole-row run at tt every tap gated at W = 63, but at W = 0 the tap outputs
peaked at 0.08 to 0.29 V, so `row.gated_taps` was 0. At ss_hot and ff_hot the same happened after
the first fix.

Cause: the line inverters see a ramp of 0.25 to 1.1 V/ns, so their outputs are slow, and the
first receiver had only one gain stage on the GATE path before a NOR with series PMOS. The 80 ps
code was lost in the edges, and an always-on transmission gate made the GATE path 25 ps slower
than the GATE_DELAY path, shortening every pulse.

Fix: four inverters on GATE and five on GATE_DELAY ahead of a NAND and an output inverter sized
for the pixel load. The extra inverter on GATE_DELAY lengthens every tap's pulse alike by one gate
delay, and a 40 ps input spacing now gives a full-swing pulse at tt, ss_hot and ff_hot.
