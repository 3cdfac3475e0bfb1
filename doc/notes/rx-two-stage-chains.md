# Two-stage receiver chains lost the shortest gate

Symptom: a receiver with a line inverter and one more inverter before the pass-gate combining
stage gave t_rx of -12 ps (tt) to -42 ps (ss_hot) on a 300 ps gap, moved with the gap (-48 ps
at 160 ps, -24 ps at 1 ns at tt), and at a 120 ps gap the combining node peaked at 0.71 V, so
GPIX did not switch (plain decks on the schematic at 1.5 V/ns).

Cause: the second stage's output still followed the line's slow edge, 194 ps from 10 % to
90 %, longer than the shortest gate. The pass gate and the pull-down then switched part-way
through each other's edges, and the G path's dummy did not load its stage as the pass NMOS
loads the GD path.

Fix: five inverters in each chain, so that the pass gate and the pull-down switch on sharp
edges, and a dummy NMOS on g5 with the pass NMOS's size. t_rx is within 5 ps at the five
corners on the two-ramp deck.
