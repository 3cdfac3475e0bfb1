# The row's operating point failed at ss_cold with the drawn core

Symptom: the row bench, run by `signoff sim` at ss_cold on a copy of the sign-off
configuration that lists the drawn bias_ref, code_bank and delay_gen, stopped in both runs
(25 MHz and 50 MHz) with "Transient op failed, timestep too small" after gmin and source
stepping had failed. In op-only copies of that deck, run in ngspice, the drawn row found its
operating point at tt, ss_hot and ff_hot only by source stepping, and at ff_cold by gmin
stepping, while the all-schematic row at ss_cold converged with dynamic gmin stepping.

Cause: not found in the layout. The extracted bias_ref alone, with its bench loads, gives the
schematic's operating point at ss_cold (IBANK at 0.394 V, gate_n at 0.388 V). The whole row
converges when only bias_ref is put back to its schematic, and still fails when the extracted
bias_ref loses its wire capacitors, its one floating node, its dummies or its pre_layout
flag. The difference left is the split of XM1 to XM6 into single-finger units, which changes
the path that gmin stepping takes through the self-biased loop. That this is the cause was
not shown.

Fix: none in the layout. The simulator option rshunt = 1e12 (a 1 pA per volt leak on every
node), which the sign-off configuration carries for the schematic row as well
(row-op-convergence.md), let the row bench at ss_cold with the drawn bias_ref and code_bank
find its operating point by dynamic gmin stepping in both codes; it gave 230.9 ps at W = 0,
5013 ps at W = 63, 72.0 ps of skew and all ten taps gated (`signoff sim` of the row bench at
ss_cold, drawn bias_ref and code_bank, the rest schematic, before the receiver change). A 2 us
supply ramp from 0 V had also settled the drawn row to the schematic's operating point
(IBANK at 0.394 V) in a 3 us transient of the row deck with GATE_IN held low.
