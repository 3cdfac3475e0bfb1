# The start NAND sizes replaced bias_ref's start-up devices

Symptom: after the delay_gen section was redrawn for the single width cell, `make layout`
stopped in bias_ref with "mos() takes 7 positional arguments but 8 were given", while
`layout/core.py delay_gen` alone ran.

Cause: the new start NAND sizes were first named START_P and START_N, which are the names of
bias_ref's start-up devices in the same module. The later definitions, three values each,
replaced the two-value ones that bias_ref reads when it is drawn.

Fix: the NAND sizes are START_NAND_P and START_NAND_N. The bias_ref and code_bank GDS that the
script now writes gave no shape in a layer-by-layer XOR with those of the earlier script.
