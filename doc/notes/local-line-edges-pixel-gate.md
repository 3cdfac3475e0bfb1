# Edges on two local lines and a gate in each pixel

Symptom: third attempt at gating every pixel of a segment, after two attempts that formed the
gate at the tap and lost the W = 0 pulse on its way into the 0.35 pF local line
(`rx-output-stage-line-drive.md`, `rx-output-stage-edges-not-pulses.md`).

Cause: a 120 ps to 250 ps pulse does not cross a stage whose edges take 70 ps to 80 ps, while
a single edge only moves. Both line edges of a gate are rising edges, so two identical paths
carry them alike at every corner.

Fix, tried on the two-ramp receiver deck only: each tap keeps its line inverters and five-stage
chains, and g6 and gd6 each drive their own local line (LG, LD) through the same four inverters
(8u/3u, 24u/8u, 72u/24u, 180u/60u, l = 0.13u). Both lines are 1 um Metal3 at a 35 um pitch,
fed at pixel 19. Each of the 37 pixels forms its own gate with the tap's last two stages and
combining stage at about half size: two inverters on LG and two on LD, the pass gate and the
pull-down, and the dummy on the first LG stage, 12 devices and the pixel's gating transistor.
Taps 1 and 10, gaps of 120 ps and 300 ps at 1.5 V/ns, schematic, no mismatch:

| Pull-down in the pixel | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1.5 um | +2.2 to +3.4 ps | +2.6 to +4.1 ps | +2.3 to +3.0 ps |
| 2.5 um | -0.5 to -1.8 ps | -2.7 to -4.7 ps | 0.0 to -0.9 ps |

The figures are the width at pixel 19 and pixel 37 less the time between the two line
crossings, over both gaps and both tap sizes, with exactly one pulse a cycle at every pixel
measured. Pixel 37 trails pixel 19 by under 1 ps in width. Without the two inverters in the
pixel, the pixel's pass gate and pull-down switched on the local lines' slow edges and gave
-15 ps at tt and -40 ps to -95 ps at ss_cold. The line's edge reaches pixel 37 about 0.75 ns
after the G ramp at tt (tap 1).

Not yet in the row: the receiver's ports, the row bench's pixel figures, the pair deck (whose
pairs would then include the pixel's stages), the far-tap, model, tester and mismatch benches,
the power with twenty local lines, and the cost of 370 pixel gates in every whole-row run.
