startup
* ---------------------------------------------------------------------------
* startup.sp   Reference start-up on a 10 us supply ramp
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supply and code pins
* ---------------------------------------------------------------------------
Vsupply  vdd   0  pwl(0 0 1u 0 11u {vdd})
Vcode    code  0  0
Rw0      code  w0  50
Rw1      code  w1  50
Rw2      code  w2  50
Rw3      code  w3  50
Rw4      code  w4  50
Rw5      code  w5  50

* ---------------------------------------------------------------------------
* Reference and its loads
* ---------------------------------------------------------------------------
Xref   vdd  0  ibank  ifloor                                bias_ref
Xbank  vdd  0  ibank  w0 w1 w2 w3 w4 w5  icode  ifix        code_bank

* Delay generator inputs
XLC    icode   icode   0  0  sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p  ad=3.8p  ps=32.12u pd=21.52u
XLF    ifix    ifix    0  0  sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p  ad=3.8p  ps=32.12u pd=21.52u

* Stand-in for the slew bias input diode until that block is placed here
XLS    ifloor  ifloor  0  0  sg13_lv_nmos w=4u  l=1u       as=1.36p ad=1.36p ps=8.68u  pd=8.68u

.control
option method=gear reltol=1e-4
save v(xref.degen)
tran 1n 14u 0 2n

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------
* v(xref.degen) is I_ref across the rppd, 95 mV at tt, so 30 % of it is 28.5 mV.
let vref = v(xref.degen)
let vfinal = vref[length(vref) - 1]
if vfinal gt 0.0285
  echo "started = 1"
else
  echo "started = 0"
end

* ---------------------------------------------------------------------------
* Settling after the ramp
* ---------------------------------------------------------------------------
* The crossing is measured only when a point after 11 us lies outside the 1 % band, because
* a measure with no crossing fails. A failed measure keeps its old value, so -1 marks it.
if vfinal gt 0.0285
  let band = 0.01 * vfinal
  let deviation = abs(vref - vfinal)
  let outside = -1
  let outside = vecmax((time gt 11u) * (deviation gt band))
  if outside gt 0
    let tlast = -1
    meas tran tlast when deviation=$&band cross=last from=11u
    if tlast gt 11u
      let settle = (tlast - 11u) * 1e9
      echo "settle_ns = $&settle"
    else
      echo "settle measure failed"
    end
  end
  if outside eq 0
    echo "settle_ns = 0"
  end
end
.endc

.end
