# The co-simulated controller found no compiled file in a folder with capitals

Symptom: `signoff sim signoff/auclane.toml ring_cosim --corner tt` with its run folder under
build/helperB/ ended after 648 CPU-s with "DIV_OUT rose 0 times". The log began with
".../build/helperb/ring_cosim_before/.../test_ctrl.vvp: Unable to open input file", and d_cosim
warned of 0 co-simulator inputs and outputs against 3 each. The same bench had passed in the
sign-off's own folders.

Cause: ngspice lowers the case of every netlist line, the path in d_cosim's sim_args too, so
the bench named a file that did not exist. Icarus then ran no module, the controller's outputs
stayed at their unknown level and the ring was never enabled. Plain decks do not meet this,
because the sign-off links such files into the run folder, but a command bench writes its own
deck.

Fix: the controller's wrapper is a plain subcircuit, benches/test_ctrl_cosim.sp, whose
sim_args names test_ctrl.vvp without a folder. The co-simulation bench compiles the controller
into the folder in which ngspice runs, so the name holds no capital wherever the run folder is.
