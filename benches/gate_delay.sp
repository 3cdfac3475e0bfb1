gate_delay
* ---------------------------------------------------------------------------
* gate_delay.sp   Delay generator output gate at both end codes
* ---------------------------------------------------------------------------
.include $ROOT/cir/bias_ref.sp
.include $ROOT/cir/code_bank.sp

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
* slew_bias's floor diode on IFLOOR, and the test controller's input on RING_OUT
XLF    ifloor  ifloor  0  0  sg13_lv_nmos w=16u l=4u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XCRING ring_out  0  cparasitic c=5f

* each output drives a row driver's first two pre-driver stages (XP1/XN1, XP2/XN2)
XPE1   ne1  gate_e  vdd  vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNE1   ne1  gate_e  0    0    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPE2   ne2  ne1     vdd  vdd  sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XNE2   ne2  ne1     0    0    sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPD1   nd1  gate_delay_e  vdd  vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XND1   nd1  gate_delay_e  0    0    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPD2   nd2  nd1     vdd  vdd  sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XND2   nd2  nd1     0    0    sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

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
