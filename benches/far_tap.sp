Auclane far-tap circuit: row core, ten line segments and the far tap
* ---------------------------------------------------------------------------
* far_tap.sp   Lumped far-tap circuit for the command benches
* ---------------------------------------------------------------------------
* The command benches (benches/far_tap.py) set these before including it:
*   wcode       width code, 0 to 63
*   ramp        1: the supply ramps up from zero, 0: it stands at vdd from the operating point
*   ramp_start  ramp_time  gate_start  tstop  max_step   in seconds
.include $ROOT/cir/tap_sizes.sp
.include $ROOT/cir/row_segment.sp
.include $ROOT/cir/row_lines.sp
.include $ROOT/cir/row_core.sp

.csparam tstop_cs    = 'tstop'
.csparam max_step_cs = 'max_step'
.csparam check_at    = 'gate_start'

* ---- supply and inputs --------------------------------------------------------
Vdd    vdd   0 pwl(0 {vdd * (1 - ramp)} {ramp_start} {vdd * (1 - ramp)} {ramp_start + ramp_time} {vdd})
Vgate  gsrc  0 pulse(0 {vdd} {gate_start} 100p 100p {0.5 / fgate - 100p} {1 / fgate})
Rgate  gsrc  gate_in 50
Rten   test_en 0 50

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

* ---- core and lines -----------------------------------------------------------
XCORE  vdd 0 gate_in w0 w1 w2 w3 w4 w5 test_en ring_out g0 d0  row_core
XCRING ring_out 0 cparasitic c=5f
XLINES g0 d0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 0 row_lines
+ rsq_tm2={rsq_tm2} ca_tm2={ca_tm2} cf_tm2={cf_tm2} k_wire={k_wire} w_line={w_line}
+ l_seg={l_seg} pitch={pitch} c_pixel={c_pixel}

* ---- near taps --------------------------------------------------------------------
* Taps 1 to 9 load each line with the receiver's input at tt with the lines low: the
* tap_cin bench gives 51.8 fF at tap 1 and 55.6 fF at tap 10, and the taps between take
* the line inverter's NMOS width between those two (the overlap grows with width).
XCG1   g1 0 cparasitic c=51.8f
XCG2   g2 0 cparasitic c=52.4f
XCG3   g3 0 cparasitic c=53.0f
XCG4   g4 0 cparasitic c=53.5f
XCG5   g5 0 cparasitic c=54.1f
XCG6   g6 0 cparasitic c=54.6f
XCG7   g7 0 cparasitic c=55.0f
XCG8   g8 0 cparasitic c=55.3f
XCG9   g9 0 cparasitic c=55.6f
XCD1   d1 0 cparasitic c=51.8f
XCD2   d2 0 cparasitic c=52.4f
XCD3   d3 0 cparasitic c=53.0f
XCD4   d4 0 cparasitic c=53.5f
XCD5   d5 0 cparasitic c=54.1f
XCD6   d6 0 cparasitic c=54.6f
XCD7   d7 0 cparasitic c=55.0f
XCD8   d8 0 cparasitic c=55.3f
XCD9   d9 0 cparasitic c=55.6f

* ---- far tap and its pixel -----------------------------------------------------------
XTAP   vdd 0 g10 d10 gpix tap_rx wp={tap_wp10} wn={tap_wn10} lpmos={tap_lp10} lnmos={tap_ln10}
XPIX   0 gpix 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCPIX  gpix 0 cparasitic c=3f

.control
set wr_singlescale
set wr_vecnames
save v(gate_in) v(gpix) v(xcore.xref.degen)
tran 5p $&tstop_cs 0 $&max_step_cs
let vref = -1
meas tran vref find v(xcore.xref.degen) at=$&check_at
echo "iref_volts = $&vref"
wrdata far_tap.dat v(gate_in) v(gpix)
.endc
.end
