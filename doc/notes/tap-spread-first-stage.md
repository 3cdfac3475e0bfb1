# Larger receiver first stage left the tap spread near 30 ps

Symptom: under mismatch the ten taps' widths spread by 40 to 65 ps (six samples of the whole row
at tt, against 0.2 ps without mismatch). Each tap's offset was the same at W = 0, 30 and 63.

Cause: a bench of 30 receivers in one deck (tt, 1.2 V, both inputs ramped at 0.5 V/ns, 300 ps
apart, mismatch in one stage group at a time) gave a width sigma of 14.7 ps from the line
inverters alone, 2.6 ps from the sharpening inverters and 1.6 ps from the NAND and output
stage, 19.3 ps with all of them. The line inverters' switching-point mismatch on the slow line
ramp dominates.

Fix tried: the line inverters at l = 0.5u and twice the width (four times the gate area, the
same beta ratio and threshold pattern). In the 30-receiver bench the sigma fell to 10.3 ps.
In four mismatch samples of the whole row at tt the spread was 50.5, 24.4, 27.1 and 27.3 ps
(54.4, 41.3, 40.1 and 44.4 ps with the same seeds before), and every tap gated at W = 30 in each
sample, but one tap made no pulse at W = 0 in sample 2. The
receiver input is now 44.7 fF at input low (12.1 fF before), so the lines carry more load.
The spread row under mismatch is still missed in one of four samples.
