# The gate delay bench loaded the generator with an old driver input

Symptom: the gate delay bench loaded GATE_E and GATE_DELAY_E with its own copy of a row
driver's first two stages, whose second stage was 6u/3u. The driver has had a 12u/6u second
stage since its taper was set to 6, so the copy no longer matched the load it stood for. The
bench also held a copy of slew_bias's floor diode on IFLOOR.

Cause: the bench held device sizes copied from the blocks, and they were not updated when the
driver changed.

Fix: the bench now instantiates slew_bias on IFLOOR and both row drivers, each on its line of
row_lines, so every load is the block itself. The W = 0 gate at tt moved from 159.80 ps to
159.36 ps, and W = 63 stayed at 2731.8 ps (`signoff sim signoff/delay_gen.toml gate_delay`,
drawn delay_gen extracted, the rest schematic). At ss_cold W = 0 moved from 247.6 ps to
247.2 ps.
