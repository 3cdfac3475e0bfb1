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

Fix: none in the layout. A 2 us supply ramp from 0 V in place of the row bench's constant
supply settled the drawn row at ss_cold to the same operating point (IBANK at 0.394 V) in a
3 us transient of the row deck with GATE_IN held low. With that ramp's node voltages given as
.nodeset lines, the row deck that signoff had written for ss_cold (25 MHz) ran in ngspice
outside signoff and its post-processing gave a far-tap width of 219 ps at W = 0 and 4874 ps
at W = 63, 81 ps of skew and all ten taps gated, with the drawn core extracted and the other
blocks on their schematics. The row bench itself was not changed.
