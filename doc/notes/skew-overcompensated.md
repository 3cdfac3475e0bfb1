# Far taps fired 57 ps early

Symptom: with a DC threshold split of 66 mV from tap 1 to tap 10, tap 1 fired 57 ps after
tap 10 at tt.

Cause: the split was sized from the ramp slope alone. The stronger NMOS of the far taps also
makes their first stage faster on the ramp, which adds compensation.

Fix: the split was scaled to 45 mV, which gave 9 ps of skew at tt.
