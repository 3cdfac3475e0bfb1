# Slew current too high at ss_cold

Symptom: the ratio of compensation to line lag was 1.28 to 1.41 at ss_cold.

Cause: the mirror master was a long-channel device, whose threshold hardly moves with the
process corner, and the whole floor current was added.

Fix: a separate short-channel replica stack sets the current and a long-channel mirror copies
it, and only an eighth of IFLOOR is added.
