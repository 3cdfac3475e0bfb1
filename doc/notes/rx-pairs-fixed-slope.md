# The pair deck judged the slow corners on the typical edge

Symptom: the first pair deck drove every corner's receivers with 1.5 V/ns ramps and gave a
pair sigma of 3.9 ps at ss_cold. The same draws on 0.70 V/ns ramps, the line's slope at tap 10
at ss_cold, gave 5.4 ps.

Cause: the slew bias makes the line's slope follow the threshold split and the line's RC over
the corners, so the slope at ss_cold and ss_hot is about half the typical one, and the pair's
width error grows as the slope falls.

Fix: the deck fires both drivers on their ladders first, measures the slope at taps 1 and 10
about their own switching points, and times each size's pairs on that slope at the same
corner and sample. At ss_cold the larger sigma is 3.86 ps on 0.78 V/ns.
