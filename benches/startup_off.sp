startup from the off state
* ---------------------------------------------------------------------------
* startup_off.sp   Reference start from a forced zero-current state
* ---------------------------------------------------------------------------
.include $ROOT/cir/delay_gen.sp
.include $ROOT/cir/row_core.sp

Vsupply  vdd   0  {vdd}
Vcode    code  0  0
Rw0      code  w0  50
Rw1      code  w1  50
Rw2      code  w2  50
Rw3      code  w3  50
Rw4      code  w4  50
Rw5      code  w5  50
Rgate    code  gate_in  50
Rten     code  test_en  50

XCORE  vdd 0 gate_in w0 w1 w2 w3 w4 w5 test_en ring_out g0 d0  row_core
XCRING ring_out 0 cparasitic c=5f
XCG    g0 0 cparasitic c=3.4p
XCD    d0 0 cparasitic c=3.4p

* ---- loop held off -----------------------------------------------------------
* The operating point is solved with the mirror gates at their rails, so the
* transient starts in the zero-current state and only the start-up leg can
* leave it.
.ic v(xcore.xref.gate_n)=0 v(xcore.xref.gate_p)={vdd}

.control
option method=gear reltol=1e-4
save v(xcore.xref.degen)
tran 0.2n 4u 0 1n

* ---- time to within 10 % of the final current -------------------------------
* The start-up leg pumps gate_n past its final value, and degen follows it as a
* source follower, so the last exit from the 10 % band is taken, not the first
* crossing of 90 %.
let vref = v(xcore.xref.degen)
let vinitial_mv = vref[0] * 1000
let vfinal = vref[length(vref) - 1]
echo "off_initial_mv = $&vinitial_mv"
* 28.5 mV on degen is 30 % of I_ref at tt, the level that counts as started
if vref[0] ge 0.0285
  echo "startup_off: the loop was not held off at the start"
  quit 1
end
if vfinal le 0.0285
  echo "off_started = 0"
else
  echo "off_started = 1"
  let band = 0.1 * vfinal
  let deviation = abs(vref - vfinal)
  let tstart = -1
  meas tran tstart when deviation=$&band cross=last
  if tstart gt 0
    let start_ns = tstart * 1e9
    echo "start_ns = $&start_ns"
  else
    echo "startup_off: no exit from the 10 % band"
  end
end
.endc

.end
