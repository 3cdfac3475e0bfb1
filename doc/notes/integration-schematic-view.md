# A deck on the shipped schematics missed the datasheet's widths

Symptom: the whole row built from the schematics alone gave a far-tap width at tt of 138.2 ps
at W = 0 and 2421.1 ps at W = 63, against 157.6 ps and 2732.9 ps from the same row bench with the
drawn core extracted (`signoff sim signoff/auclane.toml row --corner tt`, with and without
`--schematic`, commit cdc168c), 12 % and 11 % short. A deck written from the README and the
datasheet alone also lacked the block files, the kit's set-up and the line parameters. With the
local lines in the row, the schematic view's W = 0 pulse at the far pixel peaked at 0.91 V and
gated no pixel, while the extracted view gave 136.2 ps.

Cause: every figure of the datasheet comes from the reference, the code bank and the delay
generator as Magic extracts them, with their wiring capacitance. Their schematics carry no wire
estimate, so the delay cells' nodes carry less capacitance and the gate comes out shorter. The extracted
netlists exist only after `make layout`, and nothing put them together with the other blocks.

Fix: `make netlist` writes the row to one file with the drawn blocks extracted, the datasheet's
integration section gives the kit's set-up, the ports, the parameters, the drive and the
definitions, and `make example` runs `examples/row_tt.sp` in plain ngspice in CI and fails
when a width is more than 1 % from the datasheet's table.
