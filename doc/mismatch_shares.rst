.. ---------------------------------------------------------------------------
.. mismatch_shares.rst   Share of each block in the width mismatch
.. ---------------------------------------------------------------------------

===========================================
Auclane width mismatch, share of each block
===========================================

1. Method
=========

The far-tap width at the 300 ps code is compared with its mismatch-free twin in the mismatch
bench (``mismatch``), at tt and 1.08 V, at -20 C and 85 C, with the code of each temperature
taken from doc/code_300ps.txt. To find each block's share, the bench is run on a copy of the
project in which every kit device outside one block carries mm_ok = 0, so only that block
draws its mismatch. ``make shares SCRATCH=folder SAMPLES=n`` makes the copies outside the
project, runs the bench with fixed-seed samples 1 to n in each and prints the table. The pixel
switch of the far-tap circuit counts with tap_rx, and delay_gen includes its delay cells.

Sigma is the figure to compare between blocks, because every sample's mean carries the
offset of bias_ref's rppd (doc/notes/rppd-mismatch-offset.md). With six samples a sigma is
known to about 30 % of its value.

2. Current record
=================

The record below comes from a clean clone of commit ec93d9e, run on 2026-12-21 (UTC). The
mismatch bench simulates the drawn bias_ref, code_bank and delay_gen from their extracted
netlists, with the parallel fingers merged by ``make layout``, and slew_bias, row_driver and
tap_rx from their schematics with estimated wire loads. The 300 ps codes of the record are
W = 12 at -20 C (twin 303.9 ps) and W = 23 at 85 C (twin 297.0 ps).

2.1 Every block in mismatch
---------------------------

The whole far-tap circuit was run with every block in mismatch by the sign-off command that
``make shares`` runs in its copy with every block kept, here in the clone itself. It took
1 min 35 s on the clock with three jobs, and every sample started.

::

   PDK_ROOT=/opt/pdk signoff sim signoff/auclane.toml mismatch --corner tt --samples 6 \
       --at vdd=1.08 --at temp=-20,85 -j 3

The table gives the far-tap width deviation from the twin over six samples at each end.

===========  ====  ===============  =======  ========  =========  =========
Temperature  Code  Twin width (ps)  Samples  Mean (%)  Sigma (%)  Worst (%)
===========  ====  ===============  =======  ========  =========  =========
-20 C        12    303.8            6        +3.78     4.47       +9.00
85 C         23    297.0            6        +2.43     2.31       +4.96
===========  ====  ===============  =======  ========  =========  =========

The samples themselves are listed below, because six values say more than their summary.

======  ===========  ==========
Sample  -20 C (%)    85 C (%)
======  ===========  ==========
1       +0.43        -0.19
2       +3.68        +2.23
3       +7.72        +4.96
4       +9.00        +4.64
5       +4.75        +3.29
6       -2.92        -0.35
======  ===========  ==========

Every sample stays well inside the 25 % limit, and both twins are within the 290 to 310 ps
band of the code record. The sigmas are under the 6 % design aim at both ends. They are lower
than the 5.5 % and 4.6 % of the mismatch bench in the sign-off run of b81da9b that the README
reports, but six samples cannot tell them apart. Each sample moves the same way at both
temperatures, and five of six are long at -20 C, which puts the means about two standard
errors above zero. Part of that may be the rppd offset of section 1, and the rest was not
analysed.

2.2 Block shares
----------------

``make shares`` failed on commit ec93d9e: it still looked for the pixel switch in
benches/far_tap.py (the far-tap circuit is now the deck benches/far_tap.sp), its copies left
out build/, where the drawn blocks' layouts and merged netlists are, and it wrote mm_ok = 0 into
the drawn blocks' schematics, which the bench no longer simulates. benches/mismatch_shares.py
now copies build/gds and build/merged into each copy and switches the drawn blocks' mismatch
off in their merged netlists (doc/notes/shares-drawn-blocks.md). It was then run from the
working tree of ec93d9e with that change alone, on 2026-12-21 (UTC), in 19 min 20 s with three
jobs:

::

   PDK_ROOT=/opt/pdk python3 benches/mismatch_shares.py SCRATCH --samples 6 --jobs 3

The table gives the far-tap width deviation from the twin over six samples at each end, with
mismatch in one block at a time and in every block together.

==========  ===========  ==========  ===========  ==========  =========  ==========
Block in    -20 C sigma  -20 C mean  -20 C worst  85 C sigma  85 C mean  85 C worst
mismatch    (%)          (%)         (%)          (%)         (%)        (%)
==========  ===========  ==========  ===========  ==========  =========  ==========
delay_gen   5.13         -2.49       -9.76        3.56        -1.92      -5.07
row_driver  2.99         1.96        5.79         3.03        1.96       6.14
bias_ref    1.87         0.74        3.24         1.38        0.47       2.52
tap_rx      0.62         -0.04       -0.89        0.70        -0.27      -1.09
code_bank   0.41         0.44        1.00         0.34        0.16       0.72
slew_bias   0.29         0.18        0.42         0.17        0.12       0.25
all blocks  4.47         3.78        9.00         2.31        2.43       4.96
==========  ===========  ==========  ===========  ==========  =========  ==========

The receiver, which set the spread on the first row, now has the smallest share but two,
because its line inverters carry 2.5 um^2 and 8 um^2 of gate and the line's edge is three
times faster. The drawn delay generator now leads, followed by the row driver's mirror and the
reference. The every-block line equals section 2.1's, as the same seeds were run. The root sum
of the block sigmas (6.3 % and 5.0 %) is above the every-block sigma (4.5 % and 2.3 %). With six
samples a sigma is known to about 30 %, so the blocks' errors may partly cancel in the whole,
or the small sample may understate it; neither was run further. The delay generator's share in
its drawn form was not looked into beyond this table.

3. Changes since the previous record
====================================

The previous record was run on the schematic of every block. Since then the receiver has
equal edge paths and a pass-gate combining stage with an input of about 50 fF (44.7 fF
before), the line's edge is about three times faster, the bank has 11 base and 109 fixed
units, and bias_ref, code_bank and delay_gen are simulated from their drawn layouts. The
300 ps codes went from W = 21 and W = 37 to W = 12 and W = 23. With every block in mismatch
the sigma went from 6.28 % and 5.20 % (six samples, first row) and 6.30 % and 4.93 % (twenty
samples, after the receiver and driver change) to 4.47 % and 2.31 % (six samples), at -20 C
and 85 C. The whole-row mismatch samples of section 4.3 were not rerun here.

4. History on the schematic
===========================

The runs below were made on the schematic of every block (kit models, estimated wire loads),
with the 300 ps codes of that time (W = 21 at -20 C, W = 37 at 85 C) and fixed-seed samples
of ``signoff sim`` at the typical corner. They are superseded by section 2 and are kept
because they led to the receiver's and the driver's longer devices.

4.1 Shares of the first row
---------------------------

The table gives the far-tap width deviation from the twin with mismatch in one block at a time,
and in every block together, for the blocks as they were in the first row. It was made by
``benches/mismatch_shares.py`` with 12 samples a temperature for tap_rx, 8 for row_driver and
slew_bias, and 6 for the others.

==========  =======  ===========  ==========  ===========  ==========  =========  ==========
Block in    Samples  -20 C sigma  -20 C mean  -20 C worst  85 C sigma  85 C mean  85 C worst
mismatch             (%)          (%)         (%)          (%)         (%)        (%)
==========  =======  ===========  ==========  ===========  ==========  =========  ==========
tap_rx      12       6.10         -2.61       -13.23       4.76        -1.31      -8.93
row_driver  8        3.54         -1.29       -5.39        3.02        -0.22      5.24
bias_ref    6        2.89         0.08        4.97         2.03        0.50       3.84
slew_bias   8        2.19         0.79        5.48         0.91        0.95       2.99
delay_gen   6        1.54         -0.40       -2.51        2.19        0.34       3.60
code_bank   6        0.34         0.09        0.70         0.27        0.31       0.66
all blocks  6        6.28         1.99        12.28        5.20        2.74       10.87
==========  =======  ===========  ==========  ===========  ==========  =========  ==========

The tap receiver dominates at both ends, followed by the row driver's current mirror and the
reference. The root sum of the block sigmas is 8.1 % at -20 C and 6.4 % at 85 C, which the
six-sample figure of all blocks together neither confirms nor contradicts. The reference's share
acts through the delay law, because 0.14 % less reference current made the 85 C width 0.44 %
longer (note on the rppd offset). bias_ref, code_bank and delay_gen were being drawn and
redesigned at the time, so they were left as they were. Of these the reference has the largest share, and
larger devices in its K = 4 pair (XM1, XM2) and PMOS mirror (XM3, XM4) are the change to try
there. That was not run.

4.2 Receiver and driver change
------------------------------

Area was spent on the two largest shares that are free to change. In every tap receiver the two
line inverters went from l = 0.25u to l = 0.5u at twice the width, so the beta ratio and the
threshold pattern stay as they were and the gate area of a pair is four times larger
(cir/tap_sizes.sp, wp + wn = 9u). In each row driver the current mirror's diode (XMDI) and
source (XMSRC) went from l = 0.7u to l = 1.4u at the same width, which doubles the diode's area
and raises its overdrive about 1.4 times, so the current mismatch about halves.

The receiver's input became 44.7 fF at input low (12.1 fF before, tt, ac at 100 MHz), and the
far-tap circuit's near-tap loads followed it. The tap switching points at tt then fell from
570 mV to 518 mV (split 52 mV), and the ``taps`` bench gave splits of 32.3, 43.8, 63.3 and
74.8 mV at ss_cold, ss_hot, ff_cold and ff_hot. The 300 ps codes stayed W = 21 and W = 37,
with twin widths of 305.2 ps and 300.9 ps.

The table compares the mismatch bench before and after the change with the same 20 fixed-seed
samples at each temperature, every block in mismatch.

================  ===============  ===============  ==============  ==============  =========================
Circuit           -20 C sigma (%)  -20 C worst (%)  85 C sigma (%)  85 C worst (%)  Twin at -20 C / 85 C (ps)
================  ===============  ===============  ==============  ==============  =========================
first row         7.97             -15.04           5.99            -12.08          304.9 / 299.4
after the change  6.30             -14.65           4.93            -11.45          305.2 / 300.9
================  ===============  ===============  ==============  ==============  =========================

Sigma fell by about a fifth at both ends. It was then under 6 % at 85 C but still 6.3 % at
-20 C, and every run started. The 20-sample sigmas are known to about 16 % of their value.

The two changed blocks were run again on their own. The receiver's share fell to about half.
The driver's share moved little, so most of it does not come from its current mirror. The
pre-driver and the output switches (XMSW, XMNO), which set when each ramp starts, are the next
suspects there and were not run on their own.

=================  =======  ======================  =====================  =====================  ====================
Block in mismatch  Samples  -20 C sigma before (%)  -20 C sigma after (%)  85 C sigma before (%)  85 C sigma after (%)
=================  =======  ======================  =====================  =====================  ====================
tap_rx             12 / 8   6.10                    3.39                   4.76                   3.06
row_driver         8 / 8    3.54                    2.74                   3.02                   3.14
=================  =======  ======================  =====================  =====================  ====================

The whole row still meets its rows after the change. The table gives the row bench on the
schematic at each corner (the tt figures come from the run with W = 30 added).

================================  ===========  ======  =======  ======  =======  ======
Figure                            Limit        tt      ss_cold  ss_hot  ff_cold  ff_hot
================================  ===========  ======  =======  ======  =======  ======
Far-tap width, W = 0 (ps)         max 300      104.4   195.1    116.8   94.3     54.6
Far-tap width, W = 63 (ps)        min 1000     2561.0  4190.9   2397.3  2816.5   2075.5
Skew, 10 taps (ps)                max 100      13.7    85.3     5.5     30.6     15.4
Width spread, 10 taps (ps)        max 30       0.19    0.43     0.26    0.34     0.65
Taps gated, both codes            min 10       10      10       10      10       10
GATE_IN high margin, 50 MHz (ps)  min 0        5212    1358     4133    5649     6474
Power (mW)                        max 4 at tt  1.55    0.95     1.25    1.98     2.49
================================  ===========  ======  =======  ======  =======  ======

Against the first row the skew moves by -3 to +11 ps (7.1, 81.1, 8.6, 22.3 and 4.0 ps before),
because the lines carry the heavier taps and their split has grown.

4.3 Taps under mismatch
-----------------------

Six mismatch samples of the first row at tt gave a tap-to-tap width spread of 40 to 65 ps and a
missing pulse at W = 0 in two of them (design review R13). Each tap's offset is the same at every
code, so it is the receivers' timing. A deck of 30 receivers driven by 0.5 V/ns ramps 300 ps
apart (tt, 1.2 V, mismatch in one group of stages at a time, not kept in the repository) gave a
width sigma of 14.7 ps from the line inverters, 2.6 ps from the sharpening inverters and 1.6 ps
from the NAND and output stage. With the line inverters at four times the area it fell from
19.3 ps to 10.3 ps.

The table gives four fixed-seed mismatch samples of the whole row at tt, before and after the
change, with the same seeds (row bench with W = 30 added, rows ``mc_width_match`` and
``mc_gated_taps_300ps``).

===========  ==================  =================  ========================================  ==================================
Sample       Spread before (ps)  Spread after (ps)  Taps gated, W = 0 and 63, before / after  Taps gated, W = 30, before / after
===========  ==================  =================  ========================================  ==================================
1            54.4                50.5               9 / 10                                    10 / 10
2            41.3                24.4               9 / 9                                     10 / 10
3            40.1                27.1               10 / 10                                   10 / 10
4            44.4                27.3               10 / 10                                   10 / 10
no mismatch  0.20                0.19               10 / 10                                   10 / 10
===========  ==================  =================  ========================================  ==================================

The spread is taken over the taps that gated. After the change sample 2 leaves out tap 4 at
W = 0, which made no pulse there and the shortest pulse of the row at W = 30 (276.0 ps). The
spread stays above 30 ps in one sample of four (tap 10 in sample 1 is 34 ps short of tap 1 at
every code), so the row ``mc_width_match`` was still missed. The next step named then was more
slope at the taps or a first stage that switches on a faster edge, because more gate area also
adds line load. The line's faster edge and the reworked receiver followed.
