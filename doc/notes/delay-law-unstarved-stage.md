# Starved stage followed by unstarved inverters

Symptom: a cell of a starved inverter, two plain inverters, a second starved inverter and two
more plain inverters, four cells a branch and the first cell's sizes, gave ratio_short = 0.1305
at tt and 0.0747 at ff_hot (-43 %) in the delay law bench (schematic, development copy). The
operating point failed at ss_cold.

Cause: the plain inverter's switching point no longer depends on the current, but two other
errors remained. A DC sweep of one starved stage against the diode of delay_gen showed the
starving devices carrying 1.20 (NMOS) and 1.34 (PMOS) times the diode current at 8 units and
0.96 to 0.97 at 89 units (tt). At IFIX each starved stage switched in about 11 ps at ff_hot,
comparable to the plain inverters' own edges, so the delay there was not set by the current.

Fix: none in this form. The plain inverters were dropped and the strong-input cell of the
delay-law note was kept.
