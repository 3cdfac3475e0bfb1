# Shortest gate left its band at 1.53 times the fixed current

Symptom: with 12 base units and 115 fixed units (IFIX 1.53 times ICODE at W = 0), the delay
generator's own gate at W = 0 was 265.2 ps at ss_cold, above the band of 120 to 250 ps, and
128.3 ps at ff_hot. Both figures come from the `gate_delay` bench of
`signoff/delay_gen.toml` with the drawn delay_gen extracted and the bank on its schematic.

Cause: the W = 0 gate spreads 2.06 times from ff_hot to ss_cold, against a band of 2.08 times,
so the ratio of the fixed to the code current must be set to within about 1 %. The reference
current alone spans 2.3 times over the corners (ICODE at W = 0 is 99.4 uA at ss_cold and
232.4 uA at ff_hot in the `bank_ratio` bench). A fit of the old bank's widths as a constant
times 1/ICODE - 1/IFIX plus an offset predicted the new widths 6 % short.

Fix: 11 base units and 109 fixed units (IFIX 1.47 times ICODE at W = 0), found by simulating
the whole-unit choices near the fit. The W = 0 gate is 120.2 ps at ff_hot and 247.6 ps at
ss_cold. Of the choices that keep the widest gate under 4.5 ns at ss_cold, none sits nearer
the middle of the band, so the margins are 0.2 % at ff_hot and 1.0 % at ss_cold.
