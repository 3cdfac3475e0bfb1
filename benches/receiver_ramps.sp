Auclane tap receivers on linear ramps: delay on the ramp and path offset
* ---------------------------------------------------------------------------
* receiver_ramps.sp   Receivers on ramps at the far tap's slope
* ---------------------------------------------------------------------------
* The bench sets ramp_start, ramp (the rise time, vdd over the far tap's slope),
* gap1 to gap6 and stop. Taps 1 to 10 see GATE alone, which times each receiver
* on the ramp. Six copies of the far tap see GATE and GATE_DELAY a gap apart,
* which gives the path offset at each gap.
.include $ROOT/cir/tap_sizes.sp

.csparam stop_cs = 'stop'

* ---- ramps through 50 ohm ---------------------------------------------------------
Vdd    vdd   0 {vdd}
Vramp  ramp  0 pwl(0 0 {ramp_start} 0 {ramp_start + ramp} {vdd})
Vlow   low   0 0
Vd1    ds1   0 pwl(0 0 {ramp_start + gap1} 0 {ramp_start + gap1 + ramp} {vdd})
Vd2    ds2   0 pwl(0 0 {ramp_start + gap2} 0 {ramp_start + gap2 + ramp} {vdd})
Vd3    ds3   0 pwl(0 0 {ramp_start + gap3} 0 {ramp_start + gap3 + ramp} {vdd})
Vd4    ds4   0 pwl(0 0 {ramp_start + gap4} 0 {ramp_start + gap4 + ramp} {vdd})
Vd5    ds5   0 pwl(0 0 {ramp_start + gap5} 0 {ramp_start + gap5 + ramp} {vdd})
Vd6    ds6   0 pwl(0 0 {ramp_start + gap6} 0 {ramp_start + gap6 + ramp} {vdd})

* ---- taps 1 to 10 on GATE alone -------------------------------------------------------
Rtg1   ramp  tg1  50
Rtg2   ramp  tg2  50
Rtg3   ramp  tg3  50
Rtg4   ramp  tg4  50
Rtg5   ramp  tg5  50
Rtg6   ramp  tg6  50
Rtg7   ramp  tg7  50
Rtg8   ramp  tg8  50
Rtg9   ramp  tg9  50
Rtg10  ramp  tg10 50
Rtd1   low   td1  50
Rtd2   low   td2  50
Rtd3   low   td3  50
Rtd4   low   td4  50
Rtd5   low   td5  50
Rtd6   low   td6  50
Rtd7   low   td7  50
Rtd8   low   td8  50
Rtd9   low   td9  50
Rtd10  low   td10 50
XTAP1  vdd 0 tg1  td1  tpix1  tap_rx wp={tap_wp1}  wn={tap_wn1}  lpmos={tap_lp1}  lnmos={tap_ln1}
XTAP2  vdd 0 tg2  td2  tpix2  tap_rx wp={tap_wp2}  wn={tap_wn2}  lpmos={tap_lp2}  lnmos={tap_ln2}
XTAP3  vdd 0 tg3  td3  tpix3  tap_rx wp={tap_wp3}  wn={tap_wn3}  lpmos={tap_lp3}  lnmos={tap_ln3}
XTAP4  vdd 0 tg4  td4  tpix4  tap_rx wp={tap_wp4}  wn={tap_wn4}  lpmos={tap_lp4}  lnmos={tap_ln4}
XTAP5  vdd 0 tg5  td5  tpix5  tap_rx wp={tap_wp5}  wn={tap_wn5}  lpmos={tap_lp5}  lnmos={tap_ln5}
XTAP6  vdd 0 tg6  td6  tpix6  tap_rx wp={tap_wp6}  wn={tap_wn6}  lpmos={tap_lp6}  lnmos={tap_ln6}
XTAP7  vdd 0 tg7  td7  tpix7  tap_rx wp={tap_wp7}  wn={tap_wn7}  lpmos={tap_lp7}  lnmos={tap_ln7}
XTAP8  vdd 0 tg8  td8  tpix8  tap_rx wp={tap_wp8}  wn={tap_wn8}  lpmos={tap_lp8}  lnmos={tap_ln8}
XTAP9  vdd 0 tg9  td9  tpix9  tap_rx wp={tap_wp9}  wn={tap_wn9}  lpmos={tap_lp9}  lnmos={tap_ln9}
XTAP10 vdd 0 tg10 td10 tpix10 tap_rx wp={tap_wp10} wn={tap_wn10} lpmos={tap_lp10} lnmos={tap_ln10}

* ---- far-tap copies, one a gap ------------------------------------------------------------
Rg1    ramp  g1 50
Rg2    ramp  g2 50
Rg3    ramp  g3 50
Rg4    ramp  g4 50
Rg5    ramp  g5 50
Rg6    ramp  g6 50
Rd1    ds1   d1 50
Rd2    ds2   d2 50
Rd3    ds3   d3 50
Rd4    ds4   d4 50
Rd5    ds5   d5 50
Rd6    ds6   d6 50
XRX1   vdd 0 g1 d1 gpix1  tap_rx wp={tap_wp10} wn={tap_wn10} lpmos={tap_lp10} lnmos={tap_ln10}
XRX2   vdd 0 g2 d2 gpix2  tap_rx wp={tap_wp10} wn={tap_wn10} lpmos={tap_lp10} lnmos={tap_ln10}
XRX3   vdd 0 g3 d3 gpix3  tap_rx wp={tap_wp10} wn={tap_wn10} lpmos={tap_lp10} lnmos={tap_ln10}
XRX4   vdd 0 g4 d4 gpix4  tap_rx wp={tap_wp10} wn={tap_wn10} lpmos={tap_lp10} lnmos={tap_ln10}
XRX5   vdd 0 g5 d5 gpix5  tap_rx wp={tap_wp10} wn={tap_wn10} lpmos={tap_lp10} lnmos={tap_ln10}
XRX6   vdd 0 g6 d6 gpix6  tap_rx wp={tap_wp10} wn={tap_wn10} lpmos={tap_lp10} lnmos={tap_ln10}

* ---- pixel loads --------------------------------------------------------------------------
* Every receiver drives its pixel's enable switch and 3 fF of wire, as in the row.
XTPX1  0 tpix1  0 0  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTPX2  0 tpix2  0 0  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTPX3  0 tpix3  0 0  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTPX4  0 tpix4  0 0  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTPX5  0 tpix5  0 0  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTPX6  0 tpix6  0 0  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTPX7  0 tpix7  0 0  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTPX8  0 tpix8  0 0  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTPX9  0 tpix9  0 0  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTPX10 0 tpix10 0 0  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPIX1  0 gpix1  0 0  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPIX2  0 gpix2  0 0  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPIX3  0 gpix3  0 0  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPIX4  0 gpix4  0 0  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPIX5  0 gpix5  0 0  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPIX6  0 gpix6  0 0  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTCP1  tpix1  0  cparasitic c=3f
XTCP2  tpix2  0  cparasitic c=3f
XTCP3  tpix3  0  cparasitic c=3f
XTCP4  tpix4  0  cparasitic c=3f
XTCP5  tpix5  0  cparasitic c=3f
XTCP6  tpix6  0  cparasitic c=3f
XTCP7  tpix7  0  cparasitic c=3f
XTCP8  tpix8  0  cparasitic c=3f
XTCP9  tpix9  0  cparasitic c=3f
XTCP10 tpix10 0  cparasitic c=3f
XCPX1  gpix1  0  cparasitic c=3f
XCPX2  gpix2  0  cparasitic c=3f
XCPX3  gpix3  0  cparasitic c=3f
XCPX4  gpix4  0  cparasitic c=3f
XCPX5  gpix5  0  cparasitic c=3f
XCPX6  gpix6  0  cparasitic c=3f

.control
set wr_singlescale
set wr_vecnames
save v(tpix1) v(tpix2) v(tpix3) v(tpix4) v(tpix5) v(tpix6) v(tpix7) v(tpix8) v(tpix9) v(tpix10) v(gpix1) v(gpix2) v(gpix3) v(gpix4) v(gpix5) v(gpix6)
tran 1p $&stop_cs 0 5p
wrdata receiver.dat v(tpix1) v(tpix2) v(tpix3) v(tpix4) v(tpix5) v(tpix6) v(tpix7) v(tpix8) v(tpix9) v(tpix10) v(gpix1) v(gpix2) v(gpix3) v(gpix4) v(gpix5) v(gpix6)
.endc
.end
