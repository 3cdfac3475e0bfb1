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

The procedure uses the constants below. The offset comes from earlier runs of the tester bench
at the five corners (section 4), and the note on the tester's path offset gives the reason for
it.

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
widths. W = 15 is the code nearest 300 ps at tt.

The tables give the tester bench's runs in the clean-clone sign-off run of commit 24a46a2
(``.ci/run``, 2026-12-21). They used the drawn bias_ref, code_bank and delay_gen from Magic's
extraction with their parallel fingers merged, the other blocks on their schematics, the
far-tap circuit's near taps at the receiver's 49.7 fF, and the model's typical curve in
auclane/typical_curve.csv. The offset was chosen earlier on ring and far-tap runs of the five
corners (``signoff sim``, drawn core as Magic extracted it) with a development curve exact at
W = 0, 15 and 63, which gave a worst error of 13.4 % at ss_hot and ff_cold (note on the tester's
path offset).

The first table gives the ring readings and the scale at each corner.

=========  ===========  ===========  =============  =============  =======
Corner     T62 (ns)     T63 (ns)     DIV_OUT, 62    DIV_OUT, 63    Scale
=========  ===========  ===========  =============  =============  =======
tt         16.818       18.589       0.92906 MHz    0.84056 MHz    1.0003
ss_cold    24.619       27.203       0.63467 MHz    0.57438 MHz    1.4598
ss_hot     16.675       18.390       0.93701 MHz    0.84964 MHz    0.9687
ff_cold    16.655       18.394       0.93817 MHz    0.84946 MHz    0.9824
ff_hot     12.858       14.181       1.2152 MHz     1.1018 MHz     0.7472
=========  ===========  ===========  =============  =============  =======

The second table gives the predicted and the transistor far-tap widths in ps, and the error of
the prediction.

=========  =======================  ======================  ======================  =======
Corner     W = 0                    W = 15                  W = 63                  Worst
=========  =======================  ======================  ======================  =======
tt         170.8 / 165.7, +3.1 %    308.7 / 301.8, +2.3 %   3722 / 3741, -0.5 %     3.1 %
ss_cold    246.8 / 254.0, -2.8 %    448.0 / 458.6, -2.3 %   5429 / 5649, -3.9 %     3.9 %
ss_hot     165.6 / 192.5, -13.95 %  299.1 / 320.5, -6.7 %   3604 / 3672, -1.8 %     13.95 %
ff_cold    167.9 / 148.7, +12.9 %   303.3 / 290.0, +4.6 %   3655 / 3614, +1.1 %     12.9 %
ff_hot     129.0 / 120.4, +7.1 %    232.0 / 224.1, +3.5 %   2781 / 2745, +1.3 %     7.1 %
=========  =======================  ======================  ======================  =======

In the sign-off run each corner took 85 to 101 s of wall time with three ngspice jobs at once,
and ngspice reported 49 to 80 CPU seconds for each ring run. Before the rings halted at their
fifth edge, they ran to 150 ns. In ``signoff sim`` runs before commit 24a46a2 (bias_ref and
code_bank merged, delay_gen as Magic extracted it), one ring run to 150 ns took 78 CPU seconds
at tt (W = 62) and 47 at ss_cold (W = 63), against 40 to 45 and 30 to 31 for the halted rings
of the same runs.

5. Limitations
==============

The ring readings cannot tell ss_hot from ff_cold (their periods lie within 0.2 %), while
their W = 0 widths differ by 29 %, so the short codes carry about 13 % of error at those two
corners whatever the procedure. In the sign-off run the margin to 15 % is 1.05 % at ss_hot and
2.1 % at ff_cold. The model's typical width at W = 0 lies 0.4 ps below the transistor width at
tt. The bench converts each ring period to a DIV_OUT frequency by arithmetic, and the test
controller does not act in it. Mismatch and the crossing conditions have not been run through
the procedure.
