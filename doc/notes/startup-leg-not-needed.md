# Reference starts without its start-up leg

Symptom: with the start-up device XS3 removed from bias_ref, the reference still started on the
10 us supply ramp at tt, ss_cold and ff_hot (settling 0, 297 and 0 ns), so `startup.started`
and `mismatch.started` could not fail on a dead start-up leg.

Cause: on a slow ramp the K = 4 loop has a gain of about 4 near zero current in weak
inversion, so leakage carries it out of the zero-current state in the kit's PSP models before
the ramp ends.

Fix: the bench `startup_off` holds the loop off at its operating point (gate_n at VSS, gate_p at
VDD, supply already up), releases it and times the last exit from a 10 % band around the final
current (row `ref_start_off`, at most 1 us). With the leg in place the schematic takes 61 ns at
tt, 35 ns at ss_cold, 11 ns at ss_hot, 83 ns at ff_cold and 57 ns at ff_hot (`signoff sim
signoff/auclane.toml startup_off`). A patched copy of the project with XS3 removed, run with the
same deck extended to 40 us, took 13.2 us at tt, 5.6 us at ss_hot, 15.7 us at ff_cold and 1.1 us
at ff_hot, and did not start within 40 us at ss_cold, so the row fails at every corner on a dead
leg.
