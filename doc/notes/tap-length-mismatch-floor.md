# Equal edge paths kept the receiver pair's 3 ps floor

Symptom: with both lines passing four inverters to a pass-gate combining stage, and the
sharpening stages at l = 0.13u (the second at 0.26u), the 40-pair deck at tt gave a width sigma
of 3.65 to 3.71 ps at tap 1's sizes (two samples). The stages after the line inverters alone
gave about 3 ps, no better than the floor of the landed receiver.

Cause: the kit draws a length offset of 2 nm (one sigma) for every device, whatever its area.
With that offset set to zero in the same deck, the second stage's share fell from 1.6 to
0.65 ps and the fourth stage's from 1.56 to 0.22 ps. In the kit's typical model 2 nm moves the
current of a 0.13u PMOS by 2.5 to 3 % and of a 0.26u PMOS by 0.6 to 0.7 %. The NMOS current
hardly depends on length near 0.22u, because of the reverse short-channel effect, and moves
by 1 % at 0.13u with the gate at 0.7 V. Widening a 0.13u stage does not help, since the offset
does not shrink with width.

Fix: the PMOS of the slow stages at 0.26u or longer (the second stage 10u/0.4u, which switches
on the slow edge of gb), the NMOS at 0.22u to 0.3u, and 0.18u only in the fast last stages.
The chains were taken to six inverters a line, for the reason in `tap-short-gap-combine.md`.
With the line NMOS at 8 um^2 of gate, 40 pairs a size on 1.5 V/ns ramps (two samples) then
gave at most 2.63 ps at tt and 3.61 ps at ss_hot.
