Auclane drivers and lines: tap slopes and slew-leg margin from one input edge
* ---------------------------------------------------------------------------
* driver_slopes.sp   GATE line slopes at taps 1 and 10, driver margins
* ---------------------------------------------------------------------------
.include $ROOT/cir/tap_sizes.sp
.include $ROOT/cir/row_segment.sp
.include $ROOT/cir/row_lines.sp

.csparam vsupply = 'vdd'

* ---- supply and input -------------------------------------------------------
Vdd    vdd   0 {vdd}
Vin    src   0 pulse(0 {vdd} 1n 100p 100p 6n 40n)
Rin_g  src   in_g 50
Rin_d  src   in_d 50

* ---- bias chain -------------------------------------------------------------
* IBANK is left open, because bias_ref's copies sit outside its loop and the
* slew bias takes IFLOOR alone.
XREF   vdd 0 ibank ifloor            bias_ref
XSLEW  vdd 0 ifloor islew_g islew_gd  slew_bias

* ---- drivers, lines and taps ------------------------------------------------
* Each tap drives its pixel's enable switch and 3 fF of wire, as in the row.
XDRVG  vdd 0 in_g g0 islew_g   row_driver
XDRVD  vdd 0 in_d d0 islew_gd  row_driver
XLINES g0 d0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 0 row_lines
+ rsq_tm2={rsq_tm2} ca_tm2={ca_tm2} cf_tm2={cf_tm2} k_wire={k_wire} w_line={w_line}
+ l_seg={l_seg} pitch={pitch} c_pixel={c_pixel}
XTAP1  vdd 0 g1  d1  gpix1  tap_rx wp={tap_wp1} wn={tap_wn1} lpmos={tap_lp1} lnmos={tap_ln1}
XTAP2  vdd 0 g2  d2  gpix2  tap_rx wp={tap_wp2} wn={tap_wn2} lpmos={tap_lp2} lnmos={tap_ln2}
XTAP3  vdd 0 g3  d3  gpix3  tap_rx wp={tap_wp3} wn={tap_wn3} lpmos={tap_lp3} lnmos={tap_ln3}
XTAP4  vdd 0 g4  d4  gpix4  tap_rx wp={tap_wp4} wn={tap_wn4} lpmos={tap_lp4} lnmos={tap_ln4}
XTAP5  vdd 0 g5  d5  gpix5  tap_rx wp={tap_wp5} wn={tap_wn5} lpmos={tap_lp5} lnmos={tap_ln5}
XTAP6  vdd 0 g6  d6  gpix6  tap_rx wp={tap_wp6} wn={tap_wn6} lpmos={tap_lp6} lnmos={tap_ln6}
XTAP7  vdd 0 g7  d7  gpix7  tap_rx wp={tap_wp7} wn={tap_wn7} lpmos={tap_lp7} lnmos={tap_ln7}
XTAP8  vdd 0 g8  d8  gpix8  tap_rx wp={tap_wp8} wn={tap_wn8} lpmos={tap_lp8} lnmos={tap_ln8}
XTAP9  vdd 0 g9  d9  gpix9  tap_rx wp={tap_wp9} wn={tap_wn9} lpmos={tap_lp9} lnmos={tap_ln9}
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

* ---- spare receivers for the switching points ------------------------------
* Off the lines, both inputs of each tied together, swept at DC only
Vsw    swsrc 0 0
Rsw1   swsrc sw1  50
Rsw10  swsrc sw10 50
XSW1   vdd 0 sw1  sw1  spix1  tap_rx wp={tap_wp1} wn={tap_wn1} lpmos={tap_lp1} lnmos={tap_ln1}
XSW10  vdd 0 sw10 sw10 spix10 tap_rx wp={tap_wp10} wn={tap_wn10} lpmos={tap_lp10} lnmos={tap_ln10}

.control
save v(g0) v(g1) v(g10) v(islew_g) v(sw1) v(sw10) v(xsw1.gb) v(xsw10.gb)
save @n.xdrvg.xmsrc.nsg13_lv_pmos[vds] @n.xdrvg.xmsrc.nsg13_lv_pmos[vdss]

* ---- slew legs at the operating point ---------------------------------------
* The margin is Vds less the model's own saturation voltage (PSP vdss), the
* smaller of the two legs.
op
let margin_g  = @n.xslew.xmg.nsg13_lv_nmos[vds]  - @n.xslew.xmg.nsg13_lv_nmos[vdss]
let margin_gd = @n.xslew.xmgd.nsg13_lv_nmos[vds] - @n.xslew.xmgd.nsg13_lv_nmos[vdss]
let leg_margin_mv = 1000 * min(margin_g, margin_gd)
let islew_ua = 1e6 * @n.xslew.xmg.nsg13_lv_nmos[ids]
let vgate_idle = v(islew_g)

* ---- switching points of taps 1 and 10 ----------------------------------------
dc Vsw 0.2 1.0 0.5m
let vm1 = -1
let vm10 = -1
meas dc vm1  when v(xsw1.gb)=v(sw1)
meas dc vm10 when v(xsw10.gb)=v(sw10)
if vm1 le 0 | vm10 le 0
  echo "driver_slopes: no switching point at tap 1 or 10"
  quit 1
end

tran 2p 10n 0 10p

* ---- slopes over +- 30 mV about each tap's own switching point ---------------
* The switching points come from the DC sweep of the two spare receivers. The last
* crossings of the window are taken, because the charge that the source's drain
* dumps at switch-on can lift the near taps past the lower level and back.
foreach tap 1 10
  let vswitch = dc1.vm{$tap}
  let vlow  = vswitch - 0.03
  let vhigh = vswitch + 0.03
  let tlow  = -1
  let thigh = -1
  meas tran tlow  when v(g{$tap})=$&vlow  rise=last
  meas tran thigh when v(g{$tap})=$&vhigh rise=last
  if tlow le 0 | thigh le tlow
    echo "driver_slopes: no rising crossing at tap $tap"
    quit 1
  end
  let slope_tap{$tap} = 0.06 / (thigh - tlow) * 1e-9
  let vswitch{$tap}_mv = 1000 * vswitch
  let tleave{$tap} = thigh
end
let slope_match_pct = 100 * abs(slope_tap1 - slope_tap10) / slope_tap10

* ---- source saturation as tap 1 leaves its window ---------------------------
let src_margin = @n.xdrvg.xmsrc.nsg13_lv_pmos[vds] - @n.xdrvg.xmsrc.nsg13_lv_pmos[vdss]
let src_margin_v = -1
meas tran src_margin_v find src_margin at=$&tleave1
if src_margin_v eq -1
  echo "driver_slopes: no source margin at tap 1"
  quit 1
end
let src_margin_mv = 1000 * src_margin_v

* ---- 20-80 % edge times at the driver and at tap 10 -------------------------
let v20 = 0.2 * vsupply
let v80 = 0.8 * vsupply
foreach node g0 g10
  let t20r = -1
  let t80r = -1
  let t80f = -1
  let t20f = -1
  meas tran t20r when v({$node})=$&v20 rise=last
  meas tran t80r when v({$node})=$&v80 rise=last
  meas tran t80f when v({$node})=$&v80 fall=last
  meas tran t20f when v({$node})=$&v20 fall=last
  if t20r le 0 | t80r le t20r | t80f le t80r | t20f le t80f
    echo "driver_slopes: no full edge on $node"
    quit 1
  end
  let rise_{$node}_ps = (t80r - t20r) * 1e12
  let fall_{$node}_ps = (t20f - t80f) * 1e12
end

* ---- kick on the source gate during the rise --------------------------------
let kick_low = 0
meas tran kick_low min v(islew_g) from=1n to=6n
let gate_kick_mv = 1000 * (op1.vgate_idle - kick_low)
let leg_margin_mv = op1.leg_margin_mv
let islew_ua = op1.islew_ua

* ---- figures ----------------------------------------------------------------
echo "switch_tap1_mv = $&vswitch1_mv"
echo "switch_tap10_mv = $&vswitch10_mv"
echo "slope_tap1_vpns = $&slope_tap1"
echo "slope_tap10_vpns = $&slope_tap10"
echo "slope_far_vpns = $&slope_tap10"
echo "slope_match_pct = $&slope_match_pct"
echo "src_margin_mv = $&src_margin_mv"
echo "rise_out_ps = $&rise_g0_ps"
echo "fall_out_ps = $&fall_g0_ps"
echo "rise_far_ps = $&rise_g10_ps"
echo "fall_far_ps = $&fall_g10_ps"
echo "gate_kick_mv = $&gate_kick_mv"
echo "islew_ua = $&islew_ua"
echo "leg_margin_mv = $&leg_margin_mv"
.endc
.end
