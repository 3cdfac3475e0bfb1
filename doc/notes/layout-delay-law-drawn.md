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
layer). At tt the extra load stretches the width at W = 0 more than the ring's period step:
the schematic without wire estimates gives 91.9 ps and 1621.7 ps (ratio_short 0.0567), the
extracted block 106.2 ps and 1770.6 ps (0.0599). Both branches carry the same wiring,
because the branch is one drawn cell placed mirrored.

Fix: none in this drawing. About the extracted block's own tt values, the ratios stay within
-0.6 % to +5.2 % (ratio_short) and -2.0 % to +5.7 % (ratio_300) over the corners, close to
the schematic's spread. Shorter delay-path wires, with the cell rows placed next to the
logic that drives them, were not tried.
