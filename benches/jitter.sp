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
.include $ROOT/cir/row_segment.sp

.param rsense = 10
.csparam rsense_cs = 'rsense'
Vdd    vdd   0 {vdd}
Vhalf  half  0 {vdd / 2}

* ---- bias chain at W = 63 --------------------------------------------------
XREF   vdd 0 ibank ifloor                              bias_ref
XBANK  vdd 0 ibank w63 w63 w63 w63 w63 w63 icode ifix  code_bank
Rw63   w63 vdd 50
XSLEW  vdd 0 ifloor islew_g islew_gd                   slew_bias

* ---- branch bias, replica of the delay generator's ---------------------------
XNDC   icode  icode  0    0    sg13_lv_nmos w=13.6u l=0.85u ng=4 as=3.604p ad=2.584p ps=22.52u pd=15.12u
XNMC   vbpc   icode  0    0    sg13_lv_nmos w=13.6u l=0.85u ng=4 as=3.604p ad=2.584p ps=22.52u pd=15.12u
XPDC   vbpc   vbpc   vdd  vdd  sg13_lv_pmos w=32u   l=0.5u  ng=4 as=8.48p  ad=6.08p  ps=50.12u pd=33.52u
XCNC   icode  0      cap_cmim w=20u l=20u
XCPC   vdd    vbpc   cap_cmim w=20u l=20u
XNDF   ifix   ifix   0    0    sg13_lv_nmos w=13.6u l=0.85u ng=4 as=3.604p ad=2.584p ps=22.52u pd=15.12u
XNMF   vbpf   ifix   0    0    sg13_lv_nmos w=13.6u l=0.85u ng=4 as=3.604p ad=2.584p ps=22.52u pd=15.12u
XPDF   vbpf   vbpf   vdd  vdd  sg13_lv_pmos w=32u   l=0.5u  ng=4 as=8.48p  ad=6.08p  ps=50.12u pd=33.52u
XCNF   ifix   0      cap_cmim w=20u l=20u
XCPF   vdd    vbpf   cap_cmim w=20u l=20u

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

* The far tap's line inverter, as drawn in tap_rx: one copy finds the switching
* point, the other is held there for .noise.
Vrxin  rxin  0 dc 0.55 ac 1
Vrxout rxout 0 0.55
XPRF   rxfree rxin vdd vdd sg13_lv_pmos w={tap_wp10} l=0.25u as={tap_wp10*0.34u} ad={tap_wp10*0.34u} ps={2*(tap_wp10+0.34u)} pd={2*(tap_wp10+0.34u)}
XNRF   rxfree rxin 0   0   sg13_lv_nmos w={tap_wn10} l=0.25u as={tap_wn10*0.34u} ad={tap_wn10*0.34u} ps={2*(tap_wn10+0.34u)} pd={2*(tap_wn10+0.34u)}
XPRH   prx    rxin vdd vdd sg13_lv_pmos w={tap_wp10} l=0.25u as={tap_wp10*0.34u} ad={tap_wp10*0.34u} ps={2*(tap_wp10+0.34u)} pd={2*(tap_wp10+0.34u)}
XNRH   prx    rxin 0   0   sg13_lv_nmos w={tap_wn10} l=0.25u as={tap_wn10*0.34u} ad={tap_wn10*0.34u} ps={2*(tap_wn10+0.34u)} pd={2*(tap_wn10+0.34u)}
RSRX   prx    rxout {rsense} noisy=0

* ---- transition times: two cells a branch, a driver on the far line ------------
Vstep  stepsrc 0 pulse(0 {vdd} 1n 100p 100p 20n 40n)
Rstep  stepsrc step 50
XTC1   vdd 0 step tc1 vbpc icode delay_cell
XTC2   vdd 0 tc1  tc2 vbpc icode delay_cell
XTF1   vdd 0 step tf1 vbpf ifix  delay_cell
XTF2   vdd 0 tf1  tf2 vbpf ifix  delay_cell
XTDRV  vdd 0 step g0  islew_gd   row_driver
XSEG1  g0 g1  0 0 0 row_segment
XSEG2  g1 g2  0 0 0 row_segment
XSEG3  g2 g3  0 0 0 row_segment
XSEG4  g3 g4  0 0 0 row_segment
XSEG5  g4 g5  0 0 0 row_segment
XSEG6  g5 g6  0 0 0 row_segment
XSEG7  g6 g7  0 0 0 row_segment
XSEG8  g7 g8  0 0 0 row_segment
XSEG9  g8 g9  0 0 0 row_segment
XSEG10 g9 g10 0 0 0 row_segment
XTAP   vdd 0 g10 0 tpix tap_rx wp={tap_wp10} wn={tap_wn10} lpmos={tap_lp10} lnmos={tap_ln10}
XCPIX  tpix 0 cparasitic c=8f

.control
* one cell a branch sets the width, as in delay_gen
set cells = 1

* switching point of the far tap's line inverter
dc Vrxin 0.2 1.0 0.5m
let vm = -1
meas dc vm when v(rxfree) = v(rxin)
if vm lt 0
  echo "jitter: no switching point"
  quit 1
end
set vm = "$&vm"
alter Vrxin dc = $vm
alter Vrxout dc = $vm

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
noise v(prx, rxout) Vrxin lin 1 1g 1g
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
meas tran tstep when v(step) = $vm rise=1
meas tran tcm when v(xtc1.mid) = $vm fall=1
meas tran tco when v(tc1) = $vm rise=1
meas tran tfm when v(xtf1.mid) = $vm fall=1
meas tran tfo when v(tf1) = $vm rise=1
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
