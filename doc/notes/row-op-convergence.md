# Whole-row operating point lost at ss_cold

Symptom: after the receivers' first stage went to l = 0.5u and the drivers' current mirror to
l = 1.4u, the row bench at ss_cold found no operating point for W = 63 (the second code of the
deck). Dynamic gmin, true gmin and source stepping all failed, every node went to nan, and the
run stopped with "timestep too small". W = 0 in the same deck converged.

Cause: the operating point of the whole row was already marginal. With the first row's devices
the typical run needed source stepping too. Op-only decks of the row at ss_cold, W = 63, showed
that either change alone converged (the receiver change by source stepping only) while both
together did not. Raising itl1 to 400 did not help.

Fix: rshunt = 1e12 in the sign-off's simulator options. With it the same deck converged by
source stepping, and the row bench at ss_cold and tt ran through every code. A 1 pA leak per
volt on each node does not move any printed figure at the precision they are quoted.
