# Block benches stopped on an undefined fgate

Symptom: the first gate_delay run stopped with "Expression err: 0.5/fgate-100p" and ngspice
exited with a fatal error.

Cause: the block configurations copied the five locked corners without their params, so
the gating rate and the line parameters were not defined in their runs.

Fix: each block configuration carries the locked corners with their params, exactly as in
the locked limits.
