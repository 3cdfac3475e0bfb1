startup
* ---------------------------------------------------------------------------
* startup.sp   Reference start-up on a 10 us supply ramp
* ---------------------------------------------------------------------------
.include $ROOT/cir/delay_gen.sp
.include $ROOT/cir/row_core.sp

* ---------------------------------------------------------------------------
* Supply and pins
* ---------------------------------------------------------------------------
Vsupply  vdd   0  pwl(0 0 1u 0 11u {vdd})
Vcode    code  0  0
Rw0      code  w0  50
Rw1      code  w1  50
Rw2      code  w2  50
Rw3      code  w3  50
Rw4      code  w4  50
Rw5      code  w5  50
Rgate    code  gate_in  50
Rten     code  test_en  50

* ---------------------------------------------------------------------------
* Reference with its real loads
* ---------------------------------------------------------------------------
* The bank, slew bias, delay generator and drivers load the reference as in
* the row. The lines are lumped, because they stay low while GATE_IN is low.
XCORE  vdd 0 gate_in w0 w1 w2 w3 w4 w5 test_en ring_out g0 d0  row_core
XCRING ring_out 0 cparasitic c=5f
XCG    g0 0 cparasitic c=3.4p
XCD    d0 0 cparasitic c=3.4p

.control
option method=gear reltol=1e-4
save v(xcore.xref.degen)
tran 1n 14u 0 2n

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------
* v(xcore.xref.degen) is I_ref across the rppd, 95 mV at tt, so 30 % of it is 28.5 mV.
let vref = v(xcore.xref.degen)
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
