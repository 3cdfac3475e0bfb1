.. ---------------------------------------------------------------------------
.. crossings.rst   Block benches at the crossing conditions
.. ---------------------------------------------------------------------------

======================================
Auclane block benches at the crossings
======================================

1. Conditions
=============

The locked corners tie the supply, the kit's resistors and capacitors and the line's sheet
resistance to the transistor corner. Two crossings that the specification's ranges also allow
are defined in benches/crossings.toml and are run with ``make crossings``, outside CI. The
table below gives them.

==============  =======  ======  ======  ===================  ==============
Condition       Process  Supply  Temp    Resistors, caps       TopMetal2 rsq
==============  =======  ======  ======  ===================  ==============
ss_cold_hv      ss       1.32 V  -20 C   bcs                   7.5 mohm/sq
ff_hot_lv       ff       1.08 V  85 C    wcs                   14.5 mohm/sq
==============  =======  ======  ======  ===================  ==============

2. Run
======

The figures come from a clean clone of commit ec93d9e, run on 2026-12-21 (UTC) with the
commands below. The drawn bias_ref, code_bank and delay_gen were simulated from their
extracted netlists, with the parallel fingers merged by ``make layout``. slew_bias,
row_driver and tap_rx were simulated from their schematics with estimated wire loads.

::

   PYTHON_EXE=/opt/eda/bin/python3 PDK_ROOT=/opt/pdk make layout
   PDK_ROOT=/opt/pdk make crossings
   PDK_ROOT=/opt/pdk make crossings CROSSING_BENCHES=slopes

``make crossings`` runs each block's shortest bench once at both conditions. bias_ref is
judged by the start-up benches, code_bank and delay_gen by the delay-law bench and tap_rx by
the tap-threshold bench. The row bench runs the whole row at 25 MHz, at 50 MHz and with every
pixel at the receiver's input (c_pixel = 50 fF). That run took 4 min 45 s on the clock
(21 CPU-minutes). The slopes bench, with both drivers on their full lines, is not in the
target's default list and was added with the third command (41 s).

The receiver pair and edge benches, the jitter, model and tester benches, the mismatch bench
and the whole-row mismatch samples were not run at the crossings. The locked corners were not
rerun on ec93d9e.

3. Results
==========

The table gives both crossings next to the range over the five locked corners from the
sign-off run of commit b81da9b that the README reports. The tap split of the locked corners
comes from the pending list of the same run. Limits are the specification's, and those
marked own are the project's.

======================================================  ================================  =============  =============  ================
Figure                                                  Limit                             ss_cold_hv     ff_hot_lv      Locked corners
======================================================  ================================  =============  =============  ================
Reference started on the 10 us ramp                     yes                               yes            yes            yes
Settling after the ramp (ns)                            at most 1000                      0              0              0
Start from the held-off state (ns)                      own, at most 1000                 74.6           40.0           12.1 to 87.1
Tap split, tap 1 to tap 10 (mV)                         own, 40 to 100                    108.6          139.4          68 to 185
Tap switching points in order                           own                               yes            yes
Delay-law ratio at W = 0 (tt 0.15896)                   own, 0.15101 to 0.16691           0.16298        0.15398        0.1568 to 0.1694
Delay-law ratio at W = 16 (tt 0.29439)                  own, 0.27967 to 0.30911           0.30130        0.28583
Test ring period at W = 62 / W = 63 (ns)                none                              14.02 / 15.10  11.99 / 12.90
Far-tap width, W = 0 (ps)                               at most 300 (own 120 to 250)      174.7          138.0          120.5 to 241.7
Far-tap width, W = 63 (ps)                              at least 1000 (own 1200 to 4500)  2957           2432           2044 to 4069
Leading-edge skew, 10 taps (ps)                         at most 100 (own 60)              17.4           89.1           3.1 to 41.2
Width spread, 10 taps (ps)                              at most 30                        0.05           0.57           0.11 to 0.33
Pulses a GATE_IN period at any tap                      own, exactly 1                    1              1              1
Taps gated, fewest of both codes                        10                                10             10             10
Row power at 25 MHz (mW)                                at most 4, tt only                2.70           2.15           2.35 (tt)
Far-tap width at 50 MHz, W = 0 / W = 63 (ps)            as at 25 MHz                      174.4 / 3091   137.7 / 2501
Taps gated at 50 MHz, both codes                        10                                10             10
Last tap's pulse end before GATE_IN falls, 50 MHz (ps)  own, at least 0                   5075           5541           2734 to 6549
GATE line slope at tap 10 (V/ns)                        none                              2.10           1.46           0.77 to 3.70
Slope at tap 1 against tap 10 (%)                       own, at most 3                    1.2            88.8           2.4 to 33.9
Slew legs' drain margin (mV)                            own, at least 100                 341            161
======================================================  ================================  =============  =============  ================

At both crossings the reference started, the row gated all ten taps with one full-swing
pulse a period at 25 and 50 MHz, and the widths stayed inside their bands. The delay-law ratios are within 3.2 % of their tt
values (+2.5 % and -3.1 % at W = 0, +2.3 % and -2.9 % at W = 16), inside the 5 % band. The
locked corners give no ratio at W = 16, because the README's figures are at W = 17, the
code that the delay-law bench used before ec93d9e.

Apart from the stress case below, three own rows are missed. The tap split exceeds its
100 mV ceiling at both crossings, as it does at four of the locked corners, and the slope
match misses its 3 % at ff_hot_lv, as at four locked corners but far outside their 33.9 %. Both are already listed in the sign-off's
pending list. The third miss is new. At ff_hot_lv the skew is 89.1 ps, which meets the
specification's 100 ps with 11 ps to spare but misses the 60 ps design target that every
locked corner meets. The far taps fire late there, and the offset from tap 1 grows along the
row (19.2, 35.7, 49.7, 61.3, 71.1, 77.1, 83.5, 86.3 and 87.7 ps at taps 2 to 10, W = 0, read
from the row bench's tap waveforms). In the slopes bench the GATE line reaches tap 10's
switching point 131 ps after tap 1's at ff_hot_lv (16 ps at ss_cold_hv), and the line's
20 to 80 % rise grows from 478 ps at the driver to 695 ps at the far end. At ss_cold_hv the
far taps fire early, by 17.2 to 17.4 ps. No circuit or limit was changed
(doc/notes/skew-crossing-slow-line.md).

With every pixel at the receiver's input (c_pixel = 50 fF) all ten taps gated at both
crossings and the width spread stayed under 0.9 ps. The skew was 85.1 ps at ss_cold_hv and
635.5 ps at ff_hot_lv, against 306 ps at tt in the sign-off run of b81da9b, where this load
stands as a stress case. Its power was 4.07 mW at ss_cold_hv and 3.29 mW at ff_hot_lv.

4. Changes since the previous record
====================================

The previous record was run on 2026-12-20 with the 0.55 V/ns line edge, the earlier receiver
and the bank of 8 base and 89 fixed units. Against it the skew fell from 49.5 ps to 17.4 ps at
ss_cold_hv and rose from 45.3 ps to 89.1 ps at ff_hot_lv. The tap split went from 50.3 and
55.4 mV to 108.6 and 139.4 mV, which follows the faster edge. The far-tap width at W = 63 fell
from 4045 and 3323 ps to 2957 and 2432 ps, and at W = 0 it moved from 173.1 and 149.2 ps to
174.7 and 138.0 ps. The 50 MHz margin grew from 3395 and 4101 ps to 5075 and 5541 ps. The
start from the held-off state moved by under 1 ns. The delay-law ratios are now compared with
the tt values of the 11-unit bank and taken at the recorded 300 ps code. With 50 fF pixels
the skew moved from 147 and 370 ps to 85.1 and 635.5 ps. The slopes bench was not part of
the previous record.
