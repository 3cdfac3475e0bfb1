* ---------------------------------------------------------------------------
* row_core.sp   Row core: bias, delay generator and both drivers
* ---------------------------------------------------------------------------
* A level above the leaf blocks. Decks include it after delay_gen.sp.

.subckt row_core VDD VSS GATE_IN W0 W1 W2 W3 W4 W5 TEST_EN RING_OUT G0 D0

* ---- bias -----------------------------------------------------------------
XREF   VDD VSS ibank ifloor                                  bias_ref
XBANK  VDD VSS ibank W0 W1 W2 W3 W4 W5 icode ifix            code_bank
XSLEW  VDD VSS ifloor islew_g islew_gd                       slew_bias

* ---- edges -----------------------------------------------------------------
XDLY   VDD VSS GATE_IN icode ifix TEST_EN gate_e gate_delay_e RING_OUT  delay_gen
XDRVG  VDD VSS gate_e       G0 islew_g                       row_driver
XDRVD  VDD VSS gate_delay_e D0 islew_gd                      row_driver

* ---- block-to-block wires (estimated) ---------------------------------------
* bias nets run about 200 um, edge nets about 50 um, between the blocks
XCW1   ibank        VSS  cparasitic c=20f
XCW2   ifloor       VSS  cparasitic c=20f
XCW3   icode        VSS  cparasitic c=20f
XCW4   ifix         VSS  cparasitic c=20f
XCW5   islew_g      VSS  cparasitic c=20f
XCW6   islew_gd     VSS  cparasitic c=20f
XCW7   gate_e       VSS  cparasitic c=5f
XCW8   gate_delay_e VSS  cparasitic c=5f

.ends row_core
