# Far-tap mismatch still above 6 % at -20 C

Symptom: after the receivers' line inverters went to four times the gate area and the drivers'
mirror to twice the length, the mismatch bench (tt, 1.08 V, 20 samples at each end, recorded
300 ps codes) gave a width sigma of 6.30 % at -20 C and 4.93 % at 85 C, against 7.97 % and
5.99 % before. The aim was under 6 % at both ends.

Cause: the receiver's share fell from 6.10 % to 3.39 % at -20 C (12 and 8 samples), but the
driver's only from 3.54 % to 2.74 % (8 samples each, and 3.02 % to 3.14 % at 85 C), so its
mirror was not the main part of it. The blocks left as they were carry the rest: the
reference (2.89 %), slew_bias (2.19 %) and delay_gen (1.54 %), with six to eight samples each.

Fix: none yet. The reference and delay_gen are being drawn and redesigned. slew_bias's output
legs (XMG, XMGD, 2.19 % at -20 C) are the remaining free change. A longer leg needs more
headroom, and ISLEW sits at 0.44 V at ss_cold with the longer driver diode (operating point of
the row bench, W = 0), so the legs' saturation there must be checked first.
