Auclane delay law: short widths against the test ring's period step
* ---------------------------------------------------------------------------
* delay_law.sp   Delay generator widths and ring periods, one corner
* ---------------------------------------------------------------------------
.include $ROOT/cir/delay_gen.sp
.include $ROOT/cir/row_core.sp
.include $ROOT/cir/row_segment.sp
.include $ROOT/cir/row_lines.sp
.include $ROOT/cir/tap_sizes.sp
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

* ---- row core, lines and taps -----------------------------------------------------
* RING_OUT feeds the test controller's first flip-flop.
XCORE  vdd 0 gate_in w0 w1 w2 w3 w4 w5 test_en ring_out g0 d0  row_core
XLINES g0 d0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 0 row_lines
+ rsq_tm2={rsq_tm2} ca_tm2={ca_tm2} cf_tm2={cf_tm2} k_wire={k_wire} w_line={w_line}
+ l_seg={l_seg} pitch={pitch} c_pixel={c_pixel}
XTAP1  vdd 0 g1  d1  gpix1  tap_rx wp={tap_wp1}  wn={tap_wn1}  lpmos={tap_lp1}  lnmos={tap_ln1}
XTAP2  vdd 0 g2  d2  gpix2  tap_rx wp={tap_wp2}  wn={tap_wn2}  lpmos={tap_lp2}  lnmos={tap_ln2}
XTAP3  vdd 0 g3  d3  gpix3  tap_rx wp={tap_wp3}  wn={tap_wn3}  lpmos={tap_lp3}  lnmos={tap_ln3}
XTAP4  vdd 0 g4  d4  gpix4  tap_rx wp={tap_wp4}  wn={tap_wn4}  lpmos={tap_lp4}  lnmos={tap_ln4}
XTAP5  vdd 0 g5  d5  gpix5  tap_rx wp={tap_wp5}  wn={tap_wn5}  lpmos={tap_lp5}  lnmos={tap_ln5}
XTAP6  vdd 0 g6  d6  gpix6  tap_rx wp={tap_wp6}  wn={tap_wn6}  lpmos={tap_lp6}  lnmos={tap_ln6}
XTAP7  vdd 0 g7  d7  gpix7  tap_rx wp={tap_wp7}  wn={tap_wn7}  lpmos={tap_lp7}  lnmos={tap_ln7}
XTAP8  vdd 0 g8  d8  gpix8  tap_rx wp={tap_wp8}  wn={tap_wn8}  lpmos={tap_lp8}  lnmos={tap_ln8}
XTAP9  vdd 0 g9  d9  gpix9  tap_rx wp={tap_wp9}  wn={tap_wn9}  lpmos={tap_lp9}  lnmos={tap_ln9}
XTAP10 vdd 0 g10 d10 gpix10 tap_rx wp={tap_wp10} wn={tap_wn10} lpmos={tap_lp10} lnmos={tap_ln10}
XCRING ring_out 0 cparasitic c=5f

.control
save v(xcore.gate_e) v(xcore.gate_delay_e) v(ring_out)
let half = 0.5 * vsupply

* ---- width at W = 0 -------------------------------------------------------------
tran 2p 8n 0 10p
let t_fast = -1
let t_delay = -1
meas tran t_fast when v(xcore.gate_e) = $&half rise=1
meas tran t_delay when v(xcore.gate_delay_e) = $&half rise=1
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
meas tran t_fast when v(xcore.gate_e) = $&half rise=1
meas tran t_delay when v(xcore.gate_delay_e) = $&half rise=1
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
