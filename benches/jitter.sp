Auclane far-tap jitter: an estimate from .noise of each stage at its crossing
* ---------------------------------------------------------------------------
* jitter.sp   Far-tap gate jitter estimate at the longest code
* ---------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so far_rms_ps is an estimate. Each
* starved stage is held at its crossing with its output tied to mid-supply
* through a noiseless sense resistor, which turns .noise into the stage's
* output noise current S. Integrated over the stage's own transition time T,
* that current moves the crossing by sqrt(S T / 2) / I. The tap receiver's
* input noise is taken over the bandwidth 1 / (2 T) of its first stage and
* divided by the line's slope. The squaring inverters, the pre-drivers and the
* receivers' later stages switch in tens of ps and are left out.
.include $ROOT/cir/tap_sizes.sp
.include $ROOT/cir/delay_branch.sp
.include $ROOT/cir/row_segment.sp
.include $ROOT/cir/row_lines.sp

.param rsense = 10
.csparam rsense_cs = 'rsense'
.csparam half_cs   = 'vdd / 2'
Vdd    vdd   0 {vdd}
Vhalf  half  0 {vdd / 2}

* ---- bias chain at W = 63 --------------------------------------------------
XREF   vdd 0 ibank ifloor                              bias_ref
XBANK  vdd 0 ibank w63 w63 w63 w63 w63 w63 icode ifix  code_bank
Rw63   w63 vdd 50
XSLEW  vdd 0 ifloor islew_g islew_gd                   slew_bias

* ---- branch bias, as in the delay generator --------------------------------
XBC    vdd 0 icode vbpc                                branch_bias
XBF    vdd 0 ifix  vbpf                                branch_bias

* ---- noise probes: outputs held at mid-supply --------------------------------
* A low input gives a falling output (NMOS starved), a high one a rising output.
XPCF   vdd 0 lo   pcf  vbpc icode delay_cell
XPCR   vdd 0 hi   pcr  vbpc icode delay_cell
XPFF   vdd 0 lo   pff  vbpf ifix  delay_cell
XPFR   vdd 0 hi   pfr  vbpf ifix  delay_cell
XPDRV  vdd 0 hi   pdrv islew_g    row_driver
Vlo    lo   0 dc 0 ac 1
Vhi    hi   0 dc {vdd} ac 1
RSCF   pcf  half {rsense} noisy=0
RSCR   pcr  half {rsense} noisy=0
RSFF   pff  half {rsense} noisy=0
RSFR   pfr  half {rsense} noisy=0
RSDRV  pdrv half {rsense} noisy=0

* The far tap's receiver, with its input held at the line inverter's switching
* point. The inverter's output gb is left on the receiver's own next stage, and
* .noise refers its noise to the input.
Vrxin  rxin  0 dc 0.55 ac 1
XRX    vdd 0 rxin 0 rxpix tap_rx wp={tap_wp10} wn={tap_wn10} lpmos={tap_lp10} lnmos={tap_ln10}

* ---- transition times: two cells a branch, a driver on the far line ------------
Vstep  stepsrc 0 pulse(0 {vdd} 1n 100p 100p 20n 40n)
Rstep  stepsrc step 50
XTC1   vdd 0 step tc1 vbpc icode delay_cell
XTC2   vdd 0 tc1  tc2 vbpc icode delay_cell
XTF1   vdd 0 step tf1 vbpf ifix  delay_cell
XTF2   vdd 0 tf1  tf2 vbpf ifix  delay_cell
XTDRV  vdd 0 step g0  islew_gd   row_driver
XLINES g0 0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 0 0 0 0 0 0 0 0 0 0 0 row_lines
+ rsq_tm2={rsq_tm2} ca_tm2={ca_tm2} cf_tm2={cf_tm2} k_wire={k_wire} w_line={w_line}
+ l_seg={l_seg} pitch={pitch} c_pixel={c_pixel}
XTAP   vdd 0 g10 0 tpix tap_rx wp={tap_wp10} wn={tap_wn10} lpmos={tap_lp10} lnmos={tap_ln10}
XCPIX  tpix 0 cparasitic c=8f

.control
* one cell a branch sets the width, as in delay_gen
set cells = 1

* switching point of the far tap's line inverter
dc Vrxin 0.2 1.0 0.5m
let vm = -1
meas dc vm when v(xrx.gb) = v(rxin)
if vm lt 0
  echo "jitter: no switching point"
  quit 1
end
set vm = "$&vm"
alter Vrxin dc = $vm

* stage currents
op
let icf = abs(v(pcf) - v(half)) / rsense_cs
let icr = abs(v(pcr) - v(half)) / rsense_cs
let iff = abs(v(pff) - v(half)) / rsense_cs
let ifr = abs(v(pfr) - v(half)) / rsense_cs
let idrv = abs(v(pdrv) - v(half)) / rsense_cs
set icf = "$&icf"
set icr = "$&icr"
set iff = "$&iff"
set ifr = "$&ifr"
set idrv = "$&idrv"

* output noise currents at 1 GHz, above the flicker corner
noise v(pcf, half) Vlo lin 1 1g 1g
let s = (onoise_spectrum / rsense_cs)^2
set scf = "$&s"
noise v(pcr, half) Vhi lin 1 1g 1g
let s = (onoise_spectrum / rsense_cs)^2
set scr = "$&s"
noise v(pff, half) Vlo lin 1 1g 1g
let s = (onoise_spectrum / rsense_cs)^2
set sff = "$&s"
noise v(pfr, half) Vhi lin 1 1g 1g
let s = (onoise_spectrum / rsense_cs)^2
set sfr = "$&s"
noise v(pdrv, half) Vhi lin 1 1g 1g
let s = (onoise_spectrum / rsense_cs)^2
set sdrv = "$&s"
noise v(xrx.gb) Vrxin lin 1 1g 1g
let e = inoise_spectrum
set erx = "$&e"

* transition times. The window leaves room for a starved edge twice as slow as at
* ss_cold, and the 2 ps step limit holds the run time of the longer window.
tran 1p 16n 0 2p
let tstep = -1
let tcm = -1
let tco = -1
let tfm = -1
let tfo = -1
let tfar = -1
let tfar1 = -1
let tfar2 = -1
let trx1 = -1
let trx2 = -1
* The cells' stages are timed at half supply and the line at the receiver's
* switching point. Timed at the receiver's point (320 mV at tt), a cell's output
* rose through it before the cell's mid node fell through it, a negative stage time.
meas tran tstep when v(step) = $&half_cs rise=1
meas tran tcm when v(xtc1.mid) = $&half_cs fall=1
meas tran tco when v(tc1) = $&half_cs rise=1
meas tran tfm when v(xtf1.mid) = $&half_cs fall=1
meas tran tfo when v(tf1) = $&half_cs rise=1
meas tran tfar when v(g10) = $vm rise=1
let v1 = $vm - 0.03
let v2 = $vm + 0.03
meas tran tfar1 when v(g10) = $&v1 rise=1
meas tran tfar2 when v(g10) = $&v2 rise=1
let v3 = 0.8 * v(vdd)[0]
let v4 = 0.2 * v(vdd)[0]
meas tran trx1 when v(xtap.gb) = $&v3 fall=1
meas tran trx2 when v(xtap.gb) = $&v4 fall=1
if tstep lt 0 | tcm lt 0 | tco lt 0 | tfm lt 0 | tfo lt 0 | tfar lt 0 | tfar1 lt 0 | tfar2 lt 0 | trx1 lt 0 | trx2 lt 0
  echo "jitter: a transition was not found"
  quit 1
end
if tcm le tstep | tco le tcm | tfm le tstep | tfo le tfm | tfar le tstep
  echo "jitter: a stage time is not positive"
  quit 1
end

* stage jitter and the far-tap sum
let sr_line = 0.06 / (tfar2 - tfar1)
let t_rx = trx2 - trx1
let j_code = $cells * ($scf * (tcm - tstep) / 2 / $icf^2 + $scr * (tco - tcm) / 2 / $icr^2)
let j_fix = $cells * ($sff * (tfm - tstep) / 2 / $iff^2 + $sfr * (tfo - tfm) / 2 / $ifr^2)
let j_drv = $sdrv * (tfar - tstep) / 2 / $idrv^2
let j_rx = $erx^2 / (2 * t_rx) / sr_line^2
let far_rms_ps = sqrt(j_code + j_fix + 2 * j_drv + 2 * j_rx) * 1e12
let code_ps = sqrt(j_code) * 1e12
let fix_ps = sqrt(j_fix) * 1e12
let driver_ps = sqrt(j_drv) * 1e12
let receiver_ps = sqrt(j_rx) * 1e12
* noise factor S / (2 I^2) of each starved edge, for the model's own transition times
let noise_code_nmos_fs = $scf / 2 / $icf^2 * 1e15
let noise_code_pmos_fs = $scr / 2 / $icr^2 * 1e15
let noise_fix_nmos_fs = $sff / 2 / $iff^2 * 1e15
let noise_fix_pmos_fs = $sfr / 2 / $ifr^2 * 1e15
echo "noise_code_nmos_fs = $&noise_code_nmos_fs"
echo "noise_code_pmos_fs = $&noise_code_pmos_fs"
echo "noise_fix_nmos_fs = $&noise_fix_nmos_fs"
echo "noise_fix_pmos_fs = $&noise_fix_pmos_fs"
echo "jitter_code_branch_ps = $&code_ps"
echo "jitter_fast_branch_ps = $&fix_ps"
echo "jitter_driver_ps = $&driver_ps"
echo "jitter_receiver_ps = $&receiver_ps"
echo "far_rms_ps = $&far_rms_ps"
.endc
.end
