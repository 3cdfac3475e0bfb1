* ---------------------------------------------------------------------------
* auclane_row.sp   Whole row, every block from its schematic
* ---------------------------------------------------------------------------
* The drawn blocks (bias_ref, code_bank, delay_gen) are schematics here and carry
* no wire estimate, so the widths come out shorter than the datasheet's. Use the
* netlist of make netlist (build/netlist/auclane_row.spice) to match it.

* ---- tap sizes ------------------------------------------------------------
.include tap_sizes.sp

* ---- bias -----------------------------------------------------------------
.include bias_ref.sp
.include code_bank.sp
.include slew_bias.sp

* ---- edges ----------------------------------------------------------------
* delay_gen.sp brings its own delay_branch.sp
.include delay_cell.sp
.include delay_gen.sp
.include row_driver.sp
.include row_core.sp

* ---- lines and taps -------------------------------------------------------
.include row_segment.sp
.include row_lines.sp
.include tap_rx.sp
.include row.sp
