# The tap spread under mismatch was quoted at a code it was not measured at

Symptom: the datasheet gave the whole row's tap-to-tap width spread under mismatch (29.5, 30.9,
17.0 and 23.5 ps in four samples at tt, clean-clone sign-off run of commit 0e38d32) as the
spread at W = 17, the 300 ps code. The rows mc_width_match and mc_gated_taps_300ps ran the
row bench with code_extra = 17.

Cause: row_post.py printed only the far width, the skew and the gated taps of the extra code,
so the spread row read row.width_spread_ps, which is the worse of W = 0 and W = 63. W = 17 was
also not the 300 ps code at tt: the model's typical curve gives 326.3 ps there and 302.2 ps at
W = 15, and the far-tap circuit gave 301.1 ps at W = 15 in the same sign-off run.

Fix: the row bench prints the extra code's spread as width_spread_code_ps, taken from the
taps' pulses as the end codes' spread is. The mismatch rows run at code_extra = 15, and the
new row mc_width_match_300ps judges width_spread_code_ps at that code beside the end-code row.
Without mismatch, the row bench at tt with code_extra = 15 (`signoff sim`, drawn core
extracted, the rest schematic) gave 301.06 ps at the far tap at W = 15, 13.5 ps of skew and a
spread of 0.060 ps, against 0.284 ps for the end codes. The spreads under mismatch at W = 15
have not been run here.
