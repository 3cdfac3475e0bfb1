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

2. Results
==========

Each block's shortest bench was run once at both conditions by ``make crossings`` on
2026-12-20, with the drawn bias_ref, code_bank and delay_gen extracted and the other blocks on
their schematics. bias_ref is judged by the start-up benches, code_bank and delay_gen by the
delay-law bench, tap_rx by the tap-threshold bench, and the whole row by the row bench at 25 MHz
and 50 MHz. The results are listed below.

===============================================  ===========  ==========
Figure                                           ss_cold_hv   ff_hot_lv
===============================================  ===========  ==========
Reference started on the 10 us ramp              yes          yes
Settling after the ramp (ns)                     0            0
Start from the held-off state (ns)               75.5         39.7
Tap split, tap 1 to tap 10 (mV)                  50.3         55.4
Tap switching points in order                    yes          yes
Delay-law ratio at W = 0 (tt 0.0599)             0.0609       0.0590
Delay-law ratio at W = 17 (tt 0.1510)            0.1541       0.1484
Far-tap width, W = 0 (ps)                        173.1        149.2
Far-tap width, W = 63 (ps)                       4045         3323
Leading-edge skew (ps)                           49.5         45.3
Width spread between taps (ps)                   0.63         0.57
Taps gated, both codes                           10           10
Taps gated at 50 MHz, both codes                 10           10
GATE_IN high margin at 50 MHz (ps)               3395         4101
===============================================  ===========  ==========

Every block worked at both crossings and every row of the row bench held. The delay-law
ratios stay within 2.0 % of their tt values, inside the 5 % band.

The same run also took the row with every pixel at the receiver's input (c_pixel = 50 fF). All
ten taps gated at both crossings, but the leading-edge skew was 147 ps at ss_cold_hv and 370 ps
at ff_hot_lv, against 48 ps for the same load at tt. The cause was not analysed. That case is
judged at tt only in the sign-off, and these figures are kept in signoff/pending as a limit of
the heavier load.
