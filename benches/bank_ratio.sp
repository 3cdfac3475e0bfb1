bank_ratio
* ---------------------------------------------------------------------------
* bank_ratio.sp   Code bank output currents at both end codes
* ---------------------------------------------------------------------------
.include $ROOT/cir/bias_ref.sp
.include $ROOT/cir/slew_bias.sp
.include $ROOT/cir/delay_branch.sp

* ---- supply -----------------------------------------------------------------
Vsupply  vdd  0  pwl(0 0 1u 0 11u {vdd})

* ---- reference, with slew_bias on IFLOOR ------------------------------------
* The slope outputs sink their current from the supply.
Xref     vdd  0  ibank  ifloor  bias_ref
Xslew    vdd  0  ifloor  vdd  vdd  slew_bias

* ---- code pins: 0 until 15 us, then 63 --------------------------------------
Vw       wsrc  0  pwl(0 0 15u 0 15.0001u {vdd})
Rw0      wsrc  w0  50
Rw1      wsrc  w1  50
Rw2      wsrc  w2  50
Rw3      wsrc  w3  50
Rw4      wsrc  w4  50
Rw5      wsrc  w5  50

* ---- bank and the delay generator's bias legs -------------------------------
* A 0 V source in each output reads its current.
Xbank  vdd  0  ibank  w0 w1 w2 w3 w4 w5  icode  ifix  code_bank
Vcode  icode  icode_leg  0
Vfix   ifix   ifix_leg   0
Xcode  vdd  0  icode_leg  vbp_code  branch_bias
Xfix   vdd  0  ifix_leg   vbp_fix   branch_bias

.control
option method=gear reltol=1e-4
save i(vcode) i(vfix)
tran 5n 20u 0 20n

* ---- currents at each code --------------------------------------------------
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
