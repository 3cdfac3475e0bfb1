# Merging delay_gen's fingers shortened the gate by 12 %

Symptom: with every drawn block's parallel fingers merged into one device a group, the
mismatch-free far-tap width at W = 10 (tt, 1.08 V, -20 C) fell from 300.06 ps to 265.0 ps.
With only bias_ref and code_bank merged it was 300.06 ps, and the run took 16.9 s of CPU
against 35.8 s on Magic's netlists. Merging only delay_gen's 0.13 um devices gave 261.6 ps,
and merging only its long starving and bias devices (0.5 um and 0.85 um) gave 299.6 and
301.7 ps.

Cause: the kit's PSP model gives a device of ng fingers less gate capacitance than the same
fingers as separate devices. Three 4 um / 0.13 um NMOS fingers at 0.7 V showed 15.3 fF as
three devices and 12.1 fF as one device with ng = 3, with equal drain current. Magic writes
one device a finger, so the delay cells' switching stacks and the start NANDs are simulated
with the larger figure. The bank's and the reference's devices carry DC currents only, so
their capacitance does not reach the width.

Fix: bias_ref and code_bank are simulated with w and ng summed, and delay_gen with each
group written as one finger with m copies (the finger's w, the group's mean junction areas
and perimeters), which the model evaluates as the separate fingers. With that netlist
delay_gen's own gate_delay bench gave 104.9, 161.1, 102.2, 110.0 and 79.5 ps at W = 0 (tt,
ss_cold, ss_hot, ff_cold, ff_hot) against 105.0, 161.4, 102.0, 109.6 and 79.2 ps on Magic's,
passed LVS and pex, and its `signoff run` took 157 CPU-s against 341. The far-tap width at
W = 10 above became 298.0 ps. Which capacitance a drawn multi-finger stack really has is not
settled here, so the delay generator keeps the larger one, which gives the longer gates.
