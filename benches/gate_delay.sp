gate_delay
* ---------------------------------------------------------------------------
* gate_delay.sp   Delay generator output gate at both end codes
* ---------------------------------------------------------------------------
.include $ROOT/cir/bias_ref.sp
.include $ROOT/cir/code_bank.sp
.include $ROOT/cir/slew_bias.sp
.include $ROOT/cir/row_driver.sp
.include $ROOT/cir/row_segment.sp
.include $ROOT/cir/row_lines.sp

.param wcode = 0
.csparam period = '1 / fgate'
.csparam vsupply = 'vdd'

* ---- supply and inputs -----------------------------------------------------
Vdd    vdd   0  {vdd}
Vgate  gsrc  0  pulse(0 {vdd} 5n 100p 100p {0.5 / fgate - 100p} {1 / fgate})
Rgate  gsrc  gate_in  50
Vten   tsrc  0  0
Rten   tsrc  test_en  50

* ---- width code through 50 ohm ---------------------------------------------
Vw0  w0s  0  {vdd * (floor(wcode / 1) - 2 * floor(wcode / 2))}
Rw0  w0s  w0  50
Vw1  w1s  0  {vdd * (floor(wcode / 2) - 2 * floor(wcode / 4))}
Rw1  w1s  w1  50
Vw2  w2s  0  {vdd * (floor(wcode / 4) - 2 * floor(wcode / 8))}
Rw2  w2s  w2  50
Vw3  w3s  0  {vdd * (floor(wcode / 8) - 2 * floor(wcode / 16))}
Rw3  w3s  w3  50
Vw4  w4s  0  {vdd * (floor(wcode / 16) - 2 * floor(wcode / 32))}
Rw4  w4s  w4  50
Vw5  w5s  0  {vdd * (floor(wcode / 32) - 2 * floor(wcode / 64))}
Rw5  w5s  w5  50

* ---- bias chain and the delay generator ------------------------------------
Xref   vdd  0  ibank  ifloor                                  bias_ref
Xbank  vdd  0  ibank  w0 w1 w2 w3 w4 w5  icode  ifix          code_bank
Xgen   vdd  0  gate_in  icode  ifix  test_en  gate_e  gate_delay_e  ring_out  delay_gen

* ---- loads -------------------------------------------------------------------
* slew_bias on IFLOOR, both row drivers on the outputs with their lines, and the
* test controller's input on RING_OUT
Xslew  vdd  0  ifloor  islew_g  islew_gd                      slew_bias
XDRVG  vdd  0  gate_e        line_g  islew_g                  row_driver
XDRVD  vdd  0  gate_delay_e  line_d  islew_gd                 row_driver
XLINES line_g line_d g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 0 row_lines
+ rsq_tm2={rsq_tm2} ca_tm2={ca_tm2} cf_tm2={cf_tm2} k_wire={k_wire} w_line={w_line}
+ l_seg={l_seg} pitch={pitch} c_pixel={c_pixel}
XCRING ring_out  0  cparasitic c=5f

* ---- second rising edge of each code ---------------------------------------
* A failed measure keeps its old value, so a negative start marks a failure.
.control
let half = vsupply / 2
let tstop = 5n + 1.5 * period
save v(gate_e) v(gate_delay_e)

tran 5p $&tstop 0 20p
let delay0 = -1
meas tran delay0 trig v(gate_e) val=$&half rise=2 targ v(gate_delay_e) val=$&half rise=2
if delay0 gt 0
  let gate_w0_ps = delay0 * 1e12
  echo "gate_w0_ps = $&gate_w0_ps"
else
  echo "gate_delay: no W = 0 gate measured"
end

alterparam wcode = 63
reset
tran 5p $&tstop 0 20p
let delay63 = -1
meas tran delay63 trig v(gate_e) val=$&half rise=2 targ v(gate_delay_e) val=$&half rise=2
if delay63 gt 0
  let gate_w63_ps = delay63 * 1e12
  echo "gate_w63_ps = $&gate_w63_ps"
else
  echo "gate_delay: no W = 63 gate measured"
end
.endc

.end
