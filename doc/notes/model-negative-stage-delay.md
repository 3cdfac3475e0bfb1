# A negative second-stage delay became a zero jitter term

Symptom: with the planted half-width starving NMOS in delay_cell, the model bench at ff_cold
and ff_hot gave jitter estimates, although the cell's second stage switched before its first
stage's output crossed half supply. stage_delays took the negative second-stage delay as zero,
so that stage's jitter term was zero and the estimate was short without a message.

Cause: the clamp was added when the cell's edge ratio moved to the first stage alone (note on
the cell's edge ratio), so that the ratio could still be read with the fault. It also hid the
case from the jitter estimate, which needs both stages.

Fix: stage_delays raises on any negative stage delay, and the cell bench reads the first stage
alone with first_stage_delays. On the cell deck of a patched copy (``signoff sim ... cell``,
bias_ref and code_bank merged) the second stage switched 1.10 ns early at ff_cold and 0.79 ns
early at ff_hot, and stage_delays raised on those two waveforms. The cell bench still gave edge
ratios of 3.07 to 4.51 at the five corners. The model bench itself was not run with the fault.
Without the fault the shortest stage delay on the cell deck was 123 ps (fast branch, ff_hot).
