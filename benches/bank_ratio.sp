bank_ratio
* ---------------------------------------------------------------------------
* bank_ratio.sp   Code bank output currents at both end codes
* ---------------------------------------------------------------------------
.include $ROOT/cir/bias_ref.sp

* ---- supplies --------------------------------------------------------------
* Each output's load diode returns to its own ground, so that its current is
* the output current.
Vsupply  vdd        0  pwl(0 0 1u 0 11u {vdd})
Vcode    gnd_code   0  0
Vfix     gnd_fix    0  0

* ---- reference, with slew_bias's floor diode (XMNF) on IFLOOR ---------------
Xref     vdd  0  ibank  ifloor  bias_ref
XLS      ifloor  ifloor  0  0  sg13_lv_nmos w=16u l=4u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

* ---- code pins: 0 until 15 us, then 63 --------------------------------------
Vw       wsrc  0  pwl(0 0 15u 0 15.0001u {vdd})
Rw0      wsrc  w0  50
Rw1      wsrc  w1  50
Rw2      wsrc  w2  50
Rw3      wsrc  w3  50
Rw4      wsrc  w4  50
Rw5      wsrc  w5  50

* ---- bank and the delay generator's input diodes (XNDD, XNDF) ----------------
Xbank  vdd  0  ibank  w0 w1 w2 w3 w4 w5  icode  ifix  code_bank
XLC    icode  icode  gnd_code  0  sg13_lv_nmos w=13.6u l=0.85u ng=4 as=3.604p ad=2.584p ps=22.52u pd=15.12u
XLF    ifix   ifix   gnd_fix   0  sg13_lv_nmos w=13.6u l=0.85u ng=4 as=3.604p ad=2.584p ps=22.52u pd=15.12u

.control
option method=gear reltol=1e-4
save i(vcode) i(vfix)
tran 5n 20u 0 20n

* ---- currents at each code ---------------------------------------------------
* A failed measure keeps its old value, so a negative start marks a failure.
let icode_low = -1
let icode_high = -1
let ifix_low = -1
meas tran icode_low avg i(vcode) from=14u to=15u
meas tran icode_high avg i(vcode) from=19u to=20u
meas tran ifix_low avg i(vfix) from=14u to=15u
if icode_low gt 0 and icode_high gt 0 and ifix_low gt 0
  let code_ratio = icode_low / icode_high
  let fix_ratio = ifix_low / icode_low
  let icode_w0_ua = icode_low * 1e6
  let icode_w63_ua = icode_high * 1e6
  echo "code_ratio = $&code_ratio"
  echo "fix_ratio = $&fix_ratio"
  echo "icode_w0_ua = $&icode_w0_ua"
  echo "icode_w63_ua = $&icode_w63_ua"
else
  echo "bank current measure failed"
end
.endc

.end
