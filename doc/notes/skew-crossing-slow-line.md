# Far taps late at the slow-line crossing

Symptom: at the crossing ff_hot_lv (ff, 1.08 V, 85 C, wcs, TopMetal2 at 14.5 mohm/sq) the row
bench gave a leading-edge skew of 89.1 ps, with the far taps late and the offset from tap 1
growing along the row to 87.7 ps at tap 10 (W = 0) and 89.1 ps (W = 63). That meets the
100 ps limit but misses the 60 ps design target (`skew_target`), which every locked corner
meets (3.1 to 41.2 ps). At ss_cold_hv the far taps fired 17.4 ps early. Both figures come
from `make crossings` on commit ec93d9e, with the drawn core extracted and the rest on
schematics.

Cause: the line's delay at this crossing is larger than the receivers' split makes up. In the
slopes bench the GATE line reaches tap 10's switching point (247 mV) 131 ps after tap 1's
(387 mV), against 16 ps at ss_cold_hv, although the split is 139.4 mV against 108.6 mV there.
The line stretches the 20 to 80 % rise from 478 ps at the driver to 695 ps at the far end
(465 ps to 489 ps at ss_cold_hv), and the slope about each tap's switching point falls from
2.76 V/ns at tap 1 to 1.46 V/ns at tap 10. No locked corner pairs this line
with ff transistors at 1.08 V. Why the split buys so little at the far end was not analysed.

Fix: none. The circuit and the rows were left as they are, and the crossing is recorded in
doc/crossings.rst.
