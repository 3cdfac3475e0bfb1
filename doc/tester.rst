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

The procedure uses the constants below. The offset was set on earlier ring and far-tap runs at
the five corners, and the note on the tester's path offset gives the reason for it.

======================  ============  ==================================================
Constant                Value         Role
======================  ============  ==================================================
Divide ratio            64            RING_OUT periods per DIV_OUT period
Offset                  5.5 ps        added to every scaled width
Scale range             0.5 to 2      a scale outside it is a garbled reading
Period over step        12 to 16.5    T63 / (T63 - T62) outside it is a garbled reading
======================  ============  ==================================================

3. Rejected readings
====================

A reading that fails any of these checks gives no table. The corner figures in brackets come
from the tester bench in the clean-clone sign-off run of commit 1aacc9b (drawn core extracted,
the rest schematic):

- a frequency that is not a finite positive number;
- DIV_OUT at W = 63 not below DIV_OUT at W = 62, which also catches swapped readings;
- T63 / (T63 - T62) outside 12 to 16.5 (14.1 to 14.5 at the five corners); at those ratios an
  error of more than 1.6 % in either frequency takes it outside;
- a scale outside 0.5 to 2 (0.76 to 1.45 at the five corners).

4. Results
==========

The tester bench (``make tester CORNER=...``) simulates the ring at W = 62 and 63 as two
ngspice jobs of the row-core deck benches/core_lumped.sp, which the model bench and the
co-simulation also use. Each run times the two periods from the third rising edge of RING_OUT
and halts just past the fifth, with a 20 ps step limit. The bench converts each period to a
DIV_OUT frequency and runs the procedure on the two frequencies. It then simulates the far-tap
circuit (ten line segments and the far tap) at W = 0, 16 and 63 from the operating point and
compares the procedure's table with those widths. W = 16 is the code nearest 300 ps at tt.

Datasheet section 12.2 gives the scale and the prediction errors at the five corners, and names
the run that made them.

5. Limitations
==============

The two ring readings cannot tell ss_hot from ff_cold: their rings run nearly alike while their
W = 0 widths differ, so the short codes carry the largest errors at those two corners whatever
the procedure (datasheet section 12.2). The bench converts each ring period to a DIV_OUT
frequency by arithmetic, and the test controller does not act in it. Mismatch and the crossing
conditions have not been run through the procedure.
