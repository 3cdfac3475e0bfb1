# A gate pulse does not cross a buffer into the local line

Symptom: second attempt at a tap that drives its segment's local gate line (37 pixel enables,
about 0.35 pF, fed at the centre). Two structures were run on the two-ramp receiver deck with
the line as each receiver's load (schematic, 1.5 V/ns ramps, gaps of 300 ps and 120 ps):

| Structure | t_rx at 300 ps, tt | 120 ps gap, tt | ss_cold |
|---|---|---|---|
| Combining stage at its old size, kept lightly loaded, then four inverters at a fan-out near 3.7 (2.4u/0.8u to 120u/40u) | -46 ps (rise 312 ps, fall 266 ps from the combining node) | no pulse | no pulse |
| No buffer: stages 5 and 6 and the pass gate scaled so that the pass gate drives the line (stage 6 48u/24u to 96u/48u, pull-down 20u to 60u) | -61 to -102 ps | no pulse | no pulse |

Cause: in the kit's sg13_lv devices a stage at a fan-out of three takes 70 to 80 ps at tt and
its edges about as long, twice that at the slow corners. A pulse of 120 to 250 ps (the W = 0
range) is formed at the combining node and then has to pass every later stage as a pulse, so
its edges are eaten and the half crossings move by tens of ps, differently at each corner. A
lighter load on the combining node did not help, because the chain's own rise and fall
differ. Driving the line straight from the pass gate puts two PMOS in series on the rising
edge.

Fix: not in this attempt. The row keeps one pixel load a tap, and the local line is not placed.
The next attempt buffers edges rather than pulses: each tap drives two local lines with the
GATE and GATE_DELAY edges through identical buffer chains, so both events pass the same
rising-edge path at every corner, and each pixel forms its own gate with a small combining stage
as the tap does today, which is the in-pixel edge-combining gate of the specification's block
list. That doubles the local wiring and puts five or six devices in each pixel, and the row
bench would carry 370 combining stages, which needs its cost measured first.
