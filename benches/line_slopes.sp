Auclane drivers and lines: far-tap slopes and line lag from one input edge
* ---------------------------------------------------------------------------
* line_slopes.sp   Both drivers on their full ladders, fired together
* ---------------------------------------------------------------------------
* Both drivers start together from one 50 ohm source, each on its own ten
* segments with a receiver at every tap, so the far-tap slopes give the slope
* match. IBANK is left open, because bias_ref's outputs are copies outside its
* loop and the slew bias takes IFLOOR alone.
.include $ROOT/cir/tap_sizes.sp
.include $ROOT/cir/row_segment.sp
.include $ROOT/cir/row_lines.sp

* ---- supply and input -----------------------------------------------------------
Vdd    vdd   0 {vdd}
Vin    src   0 pulse(0 {vdd} 1n 100p 100p 20n 40n)
Rin_g  src   in_g 50
Rin_d  src   in_d 50

* ---- bias chain -----------------------------------------------------------------
XREF   vdd 0 ibank ifloor            bias_ref
XSLEW  vdd 0 ifloor islew_g islew_gd  slew_bias

* ---- drivers, lines and taps --------------------------------------------------------
* Each tap drives its pixel's enable switch and 3 fF of wire, as in the row.
XDRVG  vdd 0 in_g g0 islew_g   row_driver
XDRVD  vdd 0 in_d d0 islew_gd  row_driver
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
XPIX1  0 gpix1  0 0  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPIX2  0 gpix2  0 0  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPIX3  0 gpix3  0 0  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPIX4  0 gpix4  0 0  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPIX5  0 gpix5  0 0  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPIX6  0 gpix6  0 0  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPIX7  0 gpix7  0 0  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPIX8  0 gpix8  0 0  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPIX9  0 gpix9  0 0  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPIX10 0 gpix10 0 0  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCPX1  gpix1  0  cparasitic c=3f
XCPX2  gpix2  0  cparasitic c=3f
XCPX3  gpix3  0  cparasitic c=3f
XCPX4  gpix4  0  cparasitic c=3f
XCPX5  gpix5  0  cparasitic c=3f
XCPX6  gpix6  0  cparasitic c=3f
XCPX7  gpix7  0  cparasitic c=3f
XCPX8  gpix8  0  cparasitic c=3f
XCPX9  gpix9  0  cparasitic c=3f
XCPX10 gpix10 0  cparasitic c=3f

.control
set wr_singlescale
set wr_vecnames
save v(g0) v(g1) v(g10) v(d10)
tran 2p 9n 0 10p
wrdata line.dat v(g0) v(g1) v(g10) v(d10)
.endc
.end
