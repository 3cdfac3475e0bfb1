Auclane code bank: ICODE and IFIX into the delay generator at every code
* ---------------------------------------------------------------------------
* bank_currents.sp   Bank output currents at every width code
* ---------------------------------------------------------------------------
* The bank feeds the delay generator itself, and IFLOOR feeds the slew bias and
* both drivers, as in the row core. A zero-volt source in series with each bank
* output reads its current.

* ---- supply and pins ----------------------------------------------------------
Vdd    vdd      0 {vdd}
Rgate  gate_in  0 50
Rten   test_en  0 50

* ---- width code ---------------------------------------------------------------------
* One DC sweep of the level steps the six bit sources through every code, and
* each point starts from the solution of the one before.
Vsweep level 0 0
Bw0    w0 0 V = {vdd} * (floor((v(level) + 0.5) / 1)  - 2 * floor((v(level) + 0.5) / 2))
Bw1    w1 0 V = {vdd} * (floor((v(level) + 0.5) / 2)  - 2 * floor((v(level) + 0.5) / 4))
Bw2    w2 0 V = {vdd} * (floor((v(level) + 0.5) / 4)  - 2 * floor((v(level) + 0.5) / 8))
Bw3    w3 0 V = {vdd} * (floor((v(level) + 0.5) / 8)  - 2 * floor((v(level) + 0.5) / 16))
Bw4    w4 0 V = {vdd} * (floor((v(level) + 0.5) / 16) - 2 * floor((v(level) + 0.5) / 32))
Bw5    w5 0 V = {vdd} * (floor((v(level) + 0.5) / 32) - 2 * floor((v(level) + 0.5) / 64))

* ---- bias chain and its loads -------------------------------------------------------
XREF   vdd 0 ibank ifloor                                    bias_ref
XBANK  vdd 0 ibank w0 w1 w2 w3 w4 w5 icode_out ifix_out      code_bank
Vcode  icode_out icode 0
Vfix   ifix_out  ifix  0
XDLY   vdd 0 gate_in icode ifix test_en gate_e gate_delay_e ring_out  delay_gen
XSLEW  vdd 0 ifloor islew_g islew_gd                         slew_bias
XDRVG  vdd 0 gate_e       g0 islew_g                         row_driver
XDRVD  vdd 0 gate_delay_e d0 islew_gd                        row_driver

.control
dc vsweep 0 63 1
let icode_ua = i(vcode) * 1e6
let ifix_ua = i(vfix) * 1e6
let index = 0
while index < length(icode_ua)
  let code = v(level)[index]
  let icode = icode_ua[index]
  let ifix = ifix_ua[index]
  echo "icode_ua_w$&code = $&icode"
  echo "ifix_ua_w$&code = $&ifix"
  let index = index + 1
end
.endc
.end
