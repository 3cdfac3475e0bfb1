# The jitter bench took its receiver term from an old copy of the line inverter

Symptom: the jitter bench found the far tap's switching point and its input noise on its own
copy of the line inverter, both devices at l = 0.25u. The receiver at tap 10 has a 0.915u PMOS
and a 0.63u NMOS, so the copy switched at 391 mV at tt where the tap switches at 320 mV. When
the bench was moved onto tap_rx itself, the code branch's PMOS-starved stage came out with a
negative time (-87 ps at tt).

Cause: the copy was not updated when the receiver's lengths were set per tap. The bench also
timed the delay cells' stages at that switching point. At 320 mV a cell's output rose through
it before the cell's mid node fell through it.

Fix: the bench instantiates tap_rx with tap 10's sizes and takes the input-referred noise of its
line inverter, whose output is left on the receiver's own next stage. The branch bias replica
is branch_bias from delay_branch.sp. The cells' stages are timed at half supply, as the model
bench times them, and a stage time that is not positive stops the deck. The line is still
timed at the tap's switching point. Figures from `signoff sim signoff/auclane.toml jitter`
(drawn bias_ref and code_bank extracted, the rest schematic) before and after the change are
given in the table below.

| Figure | tt, before | tt, after | ss_cold, before | ss_cold, after |
|---|---|---|---|---|
| Switching point (mV) | 391 | 320 | 406 | 345 |
| Code branch (ps) | 3.51 | 4.14 | 5.79 | 6.55 |
| Receiver (ps) | 0.120 | 0.159 | 0.290 | 0.381 |
| far_rms_ps | 3.52 | 4.16 | 5.83 | 6.59 |

Most of the rise comes from the timing thresholds. The PMOS-starved second stage, whose noise
factor is the larger, now takes 1.54 ns of the 3.29 ns at tt against 0.37 ns before.
