# The drawn delay generator moved the delay-law ratios out of their band

Symptom: the delay_law bench, run by `signoff sim` at the five corners on a copy of the
sign-off configuration that lists the drawn delay_gen (extracted layout, the other blocks on
their schematics), gave ratio_short from 0.0596 (ss_hot) to 0.0631 (ff_cold) and ratio_300
from 0.1479 (ss_hot) to 0.1596 (ff_cold). At tt the ratios were 0.0599 and 0.1510, so both
rows missed their bands (0.05402 to 0.05970 and 0.13635 to 0.15069) at four corners.

Cause: the extraction puts 17 fF to 25 fF of wiring on every node of the delay path, against
the 2 fF estimates of the schematic. The start NAND output carries 25.3 fF, the width cell's
inner node 21.0 fF and its output 19.8 fF, back 21.9 fF, and the return cell's inner node
and output 17.0 fF and 18.0 fF (totals per net read from the extracted netlist, not split by
layer). Each of these nets except the inner nodes climbs a Metal3 spine between the logic
rows at the foot of the branch and the cell rows above them, 85 um long for start, 77 um for
back, 58 um for the width cell's output and 54 um for ret. At tt the extra load stretches
the width at W = 0 more than the ring's period step: the schematic without wire estimates
gives 91.9 ps and 1621.7 ps (ratio_short 0.0567), the extracted block 106.2 ps and 1770.6 ps
(0.0599). Both branches carry the same wiring, because the branch is one drawn cell placed
mirrored.

Fix: none in this drawing. About the extracted block's own tt values, the ratios stay within
-0.6 % to +5.2 % (ratio_short) and -2.0 % to +5.7 % (ratio_300) over the corners, close to
the schematic's spread. Shorter ring-path wires were tried and moved the ratios further out.
With the bias diodes moved from the logic rows into rows of their own above the cells, the
logic rows narrowed from 34 um to 22 um and the wiring fell to 20.7 fF on start, 17.1 fF on
the width cell's output and 15.8 fF on back, while the width cell's inner node kept its
21 fF. The delay_law bench on that extracted block gave 106.05 ps and 1746.2 ps at tt
(ratio_short 0.0607, ratio_300 0.1520) and ratio_short 0.0635 at ff_cold, so the width at
W = 0 did not follow the ring-path wiring and the step did. The drawing was put back to the
bias diodes in the logic rows.
