Auclane delay law: short widths against the test ring's period step
* ---------------------------------------------------------------------------
* delay_law.sp   Delay generator widths and ring periods, one corner
* ---------------------------------------------------------------------------
.include $ROOT/cir/delay_gen.sp
.include $ROOT/cir/row_core.sp
.include $ROOT/cir/row_segment.sp
.include $ROOT/cir/row_lines.sp
.include $ROOT/cir/tap_sizes.sp
.include $ROOT/cir/row.sp
.include $ROOT/benches/code_300.inc

.param wcode    = 0
.param ring     = 0
.csparam code_300_cs = 'code_300'
.csparam vsupply     = 'vdd'

* ---- supply and inputs ------------------------------------------------------
Vdd    vdd   0 {vdd}
Vgate  gsrc  0 pulse(0 {vdd * (1 - ring)} 2n 100p 100p 20n 40n)
Rgate  gsrc  gate_in 50
Vten   tsrc  0 pulse(0 {vdd * ring} 1n 100p 100p 200n 400n)
Rten   tsrc  test_en 50

* ---- width code through 50 ohm --------------------------------------------------
Vw0  w0s 0 {vdd * (floor(wcode / 1) - 2 * floor(wcode / 2))}
Rw0  w0s w0 50
Vw1  w1s 0 {vdd * (floor(wcode / 2) - 2 * floor(wcode / 4))}
Rw1  w1s w1 50
Vw2  w2s 0 {vdd * (floor(wcode / 4) - 2 * floor(wcode / 8))}
Rw2  w2s w2 50
Vw3  w3s 0 {vdd * (floor(wcode / 8) - 2 * floor(wcode / 16))}
Rw3  w3s w3 50
Vw4  w4s 0 {vdd * (floor(wcode / 16) - 2 * floor(wcode / 32))}
Rw4  w4s w4 50
Vw5  w5s 0 {vdd * (floor(wcode / 32) - 2 * floor(wcode / 64))}
Rw5  w5s w5 50

* ---- row ---------------------------------------------------------------------
* RING_OUT feeds the test controller's first flip-flop.
XROW   vdd 0 gate_in w0 w1 w2 w3 w4 w5 test_en ring_out
+ gpix1 gpix2 gpix3 gpix4 gpix5 gpix6 gpix7 gpix8 gpix9 gpix10 row
+ rsq_tm2={rsq_tm2} ca_tm2={ca_tm2} cf_tm2={cf_tm2} k_wire={k_wire} w_line={w_line}
+ l_seg={l_seg} pitch={pitch} c_pixel={c_pixel}
XCRING ring_out 0 cparasitic c=5f

.control
save v(xrow.xcore.gate_e) v(xrow.xcore.gate_delay_e) v(ring_out)
let half = 0.5 * vsupply

* ---- width at W = 0 -------------------------------------------------------------
tran 2p 8n 0 10p
let t_fast = -1
let t_delay = -1
meas tran t_fast when v(xrow.xcore.gate_e) = $&half rise=1
meas tran t_delay when v(xrow.xcore.gate_delay_e) = $&half rise=1
if t_fast lt 0 | t_delay lt 0
  echo "delay_law: no edge at W = 0"
  quit 1
end
let width_short = t_delay - t_fast

* ---- width at the 300 ps code -------------------------------------------------
alterparam wcode = $&code_300_cs
reset
tran 2p 10n 0 10p
let t_fast = -1
let t_delay = -1
meas tran t_fast when v(xrow.xcore.gate_e) = $&half rise=1
meas tran t_delay when v(xrow.xcore.gate_delay_e) = $&half rise=1
if t_fast lt 0 | t_delay lt 0
  echo "delay_law: no edge at the 300 ps code"
  quit 1
end
let width_code = t_delay - t_fast

* ---- ring periods at W = 62 and 63 ---------------------------------------------
* The first two periods carry the bias nodes' recovery from the ring's start, so
* the period is taken between the third and fourth rising edges.
alterparam ring = 1
alterparam wcode = 62
reset
tran 5p 95n 0 20p
let t_a = -1
let t_b = -1
meas tran t_a when v(ring_out) = $&half rise=3
meas tran t_b when v(ring_out) = $&half rise=4
if t_a lt 0 | t_b lt 0
  echo "delay_law: the ring did not run at W = 62"
  quit 1
end
let ring_62 = t_b - t_a

alterparam wcode = 63
reset
tran 5p 95n 0 20p
let t_a = -1
let t_b = -1
meas tran t_a when v(ring_out) = $&half rise=3
meas tran t_b when v(ring_out) = $&half rise=4
if t_a lt 0 | t_b lt 0
  echo "delay_law: the ring did not run at W = 63"
  quit 1
end
let ring_63 = t_b - t_a

* ---- figures -----------------------------------------------------------------------
let width_short = tran1.width_short
let width_code = tran2.width_code
let ring_62 = tran3.ring_62
let ring_diff = ring_63 - ring_62
if ring_diff le 0
  echo "delay_law: the ring period does not grow from W = 62 to 63"
  quit 1
end
let width_short_ps = width_short * 1e12
let width_code_ps = width_code * 1e12
let ring_w62_ns = ring_62 * 1e9
let ring_w63_ns = ring_63 * 1e9
let ring_diff_ps = ring_diff * 1e12
let ratio_short = width_short / ring_diff
let ratio_300 = width_code / ring_diff
echo "code_300 = $&code_300_cs"
echo "width_short_ps = $&width_short_ps"
echo "width_code_ps = $&width_code_ps"
echo "ring_w62_ns = $&ring_w62_ns"
echo "ring_w63_ns = $&ring_w63_ns"
echo "ring_diff_ps = $&ring_diff_ps"
echo "ratio_short = $&ratio_short"
echo "ratio_300 = $&ratio_300"
.endc
.end
