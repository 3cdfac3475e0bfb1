Auclane row: whole row at the gating rate, width codes 0 and 63
* ---------------------------------------------------------------------------
* row.sp   Whole-row bench, ten taps, both end codes
* ---------------------------------------------------------------------------
.include $ROOT/cir/tap_sizes.sp
.include $ROOT/cir/row_segment.sp
.include $ROOT/cir/row_lines.sp
.include $ROOT/cir/delay_gen.sp
.include $ROOT/cir/row_core.sp
.include $ROOT/cir/row.sp

.param wcode = 0
.param t_high = '0.5 / fgate'
.param code_extra = -1
.csparam extra_code = 'code_extra'
.csparam period  = '1 / fgate'
.csparam vsupply = 'vdd'
.csparam pixel_load = 'c_pixel'

* ---- supply and inputs --------------------------------------------------------
Vdd    vdd   0 {vdd}
Vgate  gsrc  0 pulse(0 {vdd} 5n 100p 100p {t_high - 100p} {1 / fgate})
Rgate  gsrc  gate_in 50
Vten   tsrc  0 0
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
XROW vdd 0 gate_in w0 w1 w2 w3 w4 w5 test_en ring_out
+ gpix1 gpix2 gpix3 gpix4 gpix5 gpix6 gpix7 gpix8 gpix9 gpix10 row
+ rsq_tm2={rsq_tm2} ca_tm2={ca_tm2} cf_tm2={cf_tm2} k_wire={k_wire} w_line={w_line}
+ l_seg={l_seg} pitch={pitch} c_pixel={c_pixel}

* ---- loads -------------------------------------------------------------------
* RING_OUT feeds the test controller's first flip-flop
XCRING ring_out 0 cparasitic c=5f
* each tap drives the gate of its pixel's SPAD enable switch and 20 um of wire
XPIX1  0 gpix1 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPIX2  0 gpix2 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPIX3  0 gpix3 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPIX4  0 gpix4 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPIX5  0 gpix5 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPIX6  0 gpix6 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPIX7  0 gpix7 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPIX8  0 gpix8 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPIX9  0 gpix9 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPIX10 0 gpix10 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCPIX1  gpix1 0 cparasitic c=3f
XCPIX2  gpix2 0 cparasitic c=3f
XCPIX3  gpix3 0 cparasitic c=3f
XCPIX4  gpix4 0 cparasitic c=3f
XCPIX5  gpix5 0 cparasitic c=3f
XCPIX6  gpix6 0 cparasitic c=3f
XCPIX7  gpix7 0 cparasitic c=3f
XCPIX8  gpix8 0 cparasitic c=3f
XCPIX9  gpix9 0 cparasitic c=3f
XCPIX10 gpix10 0 cparasitic c=3f

* ---- two gating periods a code, and code_extra where set ------------------
.control
set wr_singlescale
set wr_vecnames
let tstop = 5n + 2 * period + 1n
let tfrom = 5n + period
let tto = 5n + 2 * period
save v(gate_in) v(gpix1) v(gpix2) v(gpix3) v(gpix4) v(gpix5) v(gpix6) v(gpix7) v(gpix8) v(gpix9) v(gpix10) vdd#branch

* A 50 ps step limit took 2.5 times less CPU than 10 ps and moved the widths by under
* 3 ps and the skew by 0.6 ps at tt, because the edges set the step and the idle lines
* do not.

tran 2p $&tstop 0 50p
wrdata row_w0.dat v(gate_in) v(gpix1) v(gpix2) v(gpix3) v(gpix4) v(gpix5) v(gpix6) v(gpix7) v(gpix8) v(gpix9) v(gpix10)
let iavg0 = 0
meas tran iavg0 avg vdd#branch from=$&tfrom to=$&tto
let power_w0 = -iavg0 * vsupply * 1e3

alterparam wcode = 63
reset
tran 2p $&tstop 0 50p
wrdata row_w63.dat v(gate_in) v(gpix1) v(gpix2) v(gpix3) v(gpix4) v(gpix5) v(gpix6) v(gpix7) v(gpix8) v(gpix9) v(gpix10)
let iavg63 = 0
meas tran iavg63 avg vdd#branch from=$&tfrom to=$&tto
let power_w63 = -iavg63 * vsupply * 1e3
let power_w0 = tran1.power_w0

if power_w0 le 0 | power_w63 le 0
  echo "row: no supply current measured"
  quit 1
end
let pixel_load_ff = pixel_load * 1e15
echo "pixel_load_ff = $&pixel_load_ff"

if power_w0 gt power_w63
  let power = power_w0
else
  let power = power_w63
end
echo "power_mw = $&power"

if extra_code ge 0
  alterparam wcode = $&extra_code
  reset
  tran 2p $&tstop 0 50p
  wrdata row_wx.dat v(gate_in) v(gpix1) v(gpix2) v(gpix3) v(gpix4) v(gpix5) v(gpix6) v(gpix7) v(gpix8) v(gpix9) v(gpix10)
end
.endc
.end
