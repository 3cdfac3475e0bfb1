# Reference starts without its start-up leg

Symptom: with the start-up device XS3 removed from bias_ref, the reference still started on the
10 us supply ramp at tt, ss_cold and ff_hot (settling 0, 297 and 0 ns), so `startup.started`
and `mismatch.started` could not fail on a dead start-up leg.

Cause: in weak inversion the K = 4 loop has a gain of about 4 near zero current, so the
zero-current state is not stable in the kit's PSP models.

Fix: none in the circuit; the leg only makes the start earlier. The limitation is listed with
the start-up rows in the design review table.
