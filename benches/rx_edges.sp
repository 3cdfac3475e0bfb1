Auclane tap receiver: width offset and pulse count on full gating cycles
* ---------------------------------------------------------------------------
* rx_edges.sp   Receiver width offset and pulses a cycle, no mismatch
* ---------------------------------------------------------------------------
.include $ROOT/cir/tap_sizes.sp

.param rx_slope = 1.5e9
.param rx_ramp  = {vdd / rx_slope}
.param period   = 40n
.param start    = 2n
.param gap1     = 120p
.param gap2     = 300p
.csparam period_cs = 'period'
.csparam vdd_cs    = 'vdd'

* ---- lines through 50 ohm ------------------------------------------------------
* GATE falls at the half period and GATE_DELAY the same gap later, as the
* generator's two starved edges do.
Vdd    vdd   0 {vdd}
Vg     gs    0 pulse(0 {vdd} {start}        {rx_ramp} {rx_ramp} {period / 2 - rx_ramp} {period})
Vd1    ds1   0 pulse(0 {vdd} {start + gap1} {rx_ramp} {rx_ramp} {period / 2 - rx_ramp} {period})
Vd2    ds2   0 pulse(0 {vdd} {start + gap2} {rx_ramp} {rx_ramp} {period / 2 - rx_ramp} {period})
Rg1    gs    g1   50
Rg2    gs    g2   50
Rg3    gs    g3   50
Rg4    gs    g4   50
Rd1    ds1   d1   50
Rd2    ds2   d2   50
Rd3    ds1   d3   50
Rd4    ds2   d4   50

* ---- taps 1 and 10, each on both gaps --------------------------------------------
X1     vdd 0 g1 d1 p1 tap_rx wp={tap_wp1}  wn={tap_wn1}  lpmos={tap_lp1}  lnmos={tap_ln1}
X2     vdd 0 g2 d2 p2 tap_rx wp={tap_wp1}  wn={tap_wn1}  lpmos={tap_lp1}  lnmos={tap_ln1}
X3     vdd 0 g3 d3 p3 tap_rx wp={tap_wp10} wn={tap_wn10} lpmos={tap_lp10} lnmos={tap_ln10}
X4     vdd 0 g4 d4 p4 tap_rx wp={tap_wp10} wn={tap_wn10} lpmos={tap_lp10} lnmos={tap_ln10}

* ---- pixel loads -------------------------------------------------------------------
XPIX1  0 p1 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPIX2  0 p2 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPIX3  0 p3 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPIX4  0 p4 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCP1   p1 0 cparasitic c=3f
XCP2   p2 0 cparasitic c=3f
XCP3   p3 0 cparasitic c=3f
XCP4   p4 0 cparasitic c=3f

.control
save v(g1) v(g2) v(g3) v(g4) v(d1) v(d2) v(d3) v(d4) v(p1) v(p2) v(p3) v(p4)
let stop = 2 * period_cs
tran 1p $&stop 0 10p
let half = vdd_cs / 2
let from = period_cs
let to = 2 * period_cs
let offset = 0
let pulses_min = 1e3
let pulses_max = -1

foreach k 1 2 3 4

* offset and delay on the second cycle
  let tg = -1
  let td = -1
  let tup = -1
  let tdown = -1
  meas tran tg    when v(g{$k}) = $&half rise=1 from=$&from
  meas tran td    when v(d{$k}) = $&half rise=1 from=$&from
  meas tran tup   when v(p{$k}) = $&half rise=1 from=$&from
  meas tran tdown when v(p{$k}) = $&half fall=1 from=$&from
  if tg lt 0 or td lt 0 or tup lt 0 or tdown lt 0
    echo "rx_edges: no pulse on the second cycle at receiver $k"
    quit 1
  end
  let trx = (tdown - tup) - (td - tg)
  let trx_ps = trx * 1e12
  let delay_ps = (tup - tg) * 1e12
  echo "rx{$k}_offset_ps = $&trx_ps"
  echo "rx{$k}_delay_ps = $&delay_ps"
  if abs(trx) gt abs(offset)
    let offset = trx
  end

* rising crossings over the whole second cycle
  let above = v(p{$k}) gt half
  let count = length(above)
  let rising = above[1,count - 1] - above[0,count - 2]
  let window = (time[1,count - 1] ge from) * (time[1,count - 1] lt to)
  let pulses = floor(mean((rising gt 0) * window) * (count - 1) + 0.5)
  if pulses lt pulses_min
    let pulses_min = pulses
  end
  if pulses gt pulses_max
    let pulses_max = pulses
  end
end

let offset_ps = offset * 1e12
let offset_abs_ps = abs(offset_ps)
echo "rx_offset_ps = $&offset_ps"
echo "rx_offset_abs_ps = $&offset_abs_ps"
echo "rx_pulses_min = $&pulses_min"
echo "rx_pulses_max = $&pulses_max"
.endc
.end
