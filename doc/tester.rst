.. ---------------------------------------------------------------------------
.. tester.rst   Production-test width calibration
.. ---------------------------------------------------------------------------

============================================
Auclane width calibration in production test
============================================

1. Procedure
============

With TEST_EN high the delay generator's delayed branch runs as a ring on RING_OUT, and the
test controller divides it by 64 to DIV_OUT. The tester reads the DIV_OUT frequency at
W = 62 and at W = 63 and turns each into a ring period, T = 1 / (64 f). The difference
T63 - T62 is free of the loop's own delay and of the cells' intrinsic delay, so its ratio s to
the typical difference measures how fast the starved cells run on this die. The predicted
far-tap width at every code is the model's typical width-code curve scaled by s, plus a fixed
5.5 ps.

   width(W) = s curve(W) + 5.5 ps,   s = (T63 - T62) / ring_step

The procedure takes nothing that depends on the corner, and it never extrapolates the ring's
local slope to the short codes. It is auclane/tester.py, and the model writes its typical curve
to auclane/typical_curve.csv (code and width in ps, with the typical ring step in a comment
line).

2. Constants
============

The procedure uses the constants below. The offset and its range come from the tester bench at
the five corners (section 4), and doc/notes/tester-path-offset.md gives the reason for it.

======================  ============  ==================================================
Constant                Value         Role
======================  ============  ==================================================
Divide ratio            64            RING_OUT periods per DIV_OUT period
Offset                  5.5 ps        added to every scaled width
Scale range             0.5 to 2      a scale outside it is a garbled reading
Period over step        9 to 12.5     T63 / (T63 - T62) outside it is a garbled reading
======================  ============  ==================================================

3. Rejected readings
====================

A reading that fails any of these checks gives no table:

- a frequency that is not a finite positive number;
- DIV_OUT at W = 63 not below DIV_OUT at W = 62, which also catches swapped readings;
- T63 / (T63 - T62) outside 9 to 12.5 (10.5 to 10.7 at the five corners), which catches a
  misread digit of either frequency;
- a scale outside 0.5 to 2 (0.75 to 1.46 at the five corners).

4. Results
==========

The tester bench (``make tester CORNER=...``) simulates the ring at W = 62 and 63 as two
ngspice jobs of the row-core deck benches/core_lumped.sp, which the model bench and the
co-simulation also use. Each run times the two periods from the third rising edge of RING_OUT
and halts just past the fifth, with a 20 ps step limit. The bench converts each period to a
DIV_OUT frequency. It then simulates the far-tap circuit (ten line segments and the far tap)
at W = 0, 15 and 63 from the operating point and compares the procedure's table with those
widths. W = 15 is the code nearest 300 ps at tt. The runs below
used the drawn bias_ref, code_bank and delay_gen extracted and the other blocks on their
schematics, and the model's typical curve in auclane/typical_curve.csv (``signoff sim`` of the
tester bench at the five corners with that curve). The offset was chosen earlier on the same
ring and far-tap runs with a development curve exact at W = 0, 15 and 63, which gave a worst
error of 13.4 % at ss_hot and ff_cold.

The first table gives the ring readings and the scale at each corner.

=========  ===========  ===========  =============  =============  =======
Corner     T62 (ns)     T63 (ns)     DIV_OUT, 62    DIV_OUT, 63    Scale
=========  ===========  ===========  =============  =============  =======
tt         16.819       18.589       0.92903 MHz    0.84054 MHz    1.0003
ss_cold    24.616       27.200       0.63475 MHz    0.57446 MHz    1.4596
ss_hot     16.674       18.389       0.93710 MHz    0.84971 MHz    0.9688
ff_cold    16.657       18.394       0.93807 MHz    0.84948 MHz    0.98142
ff_hot     12.859       14.182       1.2151 MHz     1.1018 MHz     0.74738
=========  ===========  ===========  =============  =============  =======

The second table gives the predicted and the transistor far-tap widths in ps, and the error of
the prediction.

=========  ======================  ======================  ======================  =======
Corner     W = 0                   W = 15                  W = 63                  Worst
=========  ======================  ======================  ======================  =======
tt         169.7 / 164.8, +2.9 %   307.8 / 301.1, +2.2 %   3721 / 3741, -0.5 %     2.9 %
ss_cold    245.0 / 252.2, -2.8 %   446.6 / 457.6, -2.4 %   5428 / 5648, -3.9 %     3.9 %
ss_hot     164.5 / 190.6, -13.7 %  298.3 / 319.4, -6.6 %   3604 / 3670, -1.8 %     13.7 %
ff_cold    166.6 / 147.5, +12.9 %  302.1 / 289.5, +4.4 %   3651 / 3614, +1.0 %     12.9 %
ff_hot     128.1 / 120.6, +6.3 %   231.4 / 224.0, +3.3 %   2782 / 2744, +1.4 %     6.3 %
=========  ======================  ======================  ======================  =======

Each corner took 5.5 to 7.5 minutes of wall time with three ngspice jobs at once and three
corners sharing the machine, 670 to 740 CPU seconds in all and 265 to 340 CPU seconds for each
ring run. Those rings ran to 150 ns and were timed from the third rising edge to the last one.

The bench was run again at tt and ss_cold (``signoff sim``) with each ring halting at its fifth
edge, bias_ref and code_bank from merged extracted netlists and the far-tap circuit's near taps
at the receiver's 49.7 fF. The table gives those runs. The ring periods stayed within 3.6 ps of
the earlier ones and the scale within 0.0004.

=========  ===========  ===========  ==========  ==============  ============  ==========
Corner     T62 (ns)     T63 (ns)     Worst (%)   CPU a ring (s)  CPU, all (s)  150 ns (s)
=========  ===========  ===========  ==========  ==============  ============  ==========
tt         16.8185      18.5893      2.37        40, 45          171           78
ss_cold    24.6189      27.2032      3.90        31, 30          114           47
=========  ===========  ===========  ==========  ==============  ============  ==========

The last column is one ring run to 150 ns on the same netlists, W = 62 at tt and W = 63 at
ss_cold, for comparison.

5. Limitations
==============

The ring readings cannot tell ss_hot from ff_cold (their periods lie within 0.2 %), while
their W = 0 widths differ by 29 %, so the short codes carry about 13 % of error at those two
corners whatever the procedure. The margin to 15 % there is 1.3 %. The model's typical width
at W = 0 lies 0.7 ps below the transistor width at tt. The bench converts
each ring period to a DIV_OUT frequency by arithmetic, and the test controller does not act in
it. Mismatch and the crossing conditions have not been run through the procedure.
