# Ring of one delay cell measured the wrong law

Symptom: with one delay cell a branch and the ring closed around it alone, the ring period step
from W = 62 to 63 was 294 ps at tt, where the single-edge widths at the same codes differ by
245 ps (a step of 490 ps was expected). In ring mode the cell's inner node swung only from
0.15 V to 1.17 V and its output from 0.11 V to 1.00 V (delay law bench and a waveform deck,
schematic, tt).

Cause: the loop held only two starved stages and a few gates, so each stage was reversed before
its output reached the rail. The period then followed a different function of the current than
a single edge does.

Fix: a second, identical cell in the ring's return path only (between the output squarer and
the loop NAND), starved by the same current, with its twin in the fast branch for equal loads.
Every node now has a whole cell delay to settle, and the ring period is 2 (2 t_cell + t_loop).
