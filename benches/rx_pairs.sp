Auclane tap receivers: width sigma of 40 pairs at tap 1's sizes and 40 at tap 10's
* ---------------------------------------------------------------------------
* rx_pairs.sp   Receiver pair width sigma under mismatch, on each tap's slope
* ---------------------------------------------------------------------------
.include $ROOT/cir/tap_sizes.sp
.include $ROOT/cir/row_segment.sp

.param ramp1  = 0.8n
.param ramp10 = 0.8n
.param start  = 3n
.param gap    = 300p
.csparam vdd_cs   = 'vdd'
.csparam start_cs = 'start'

* ---- one receiver site --------------------------------------------------------
* Each site is its own instance, so every receiver draws its own mismatch.
.subckt pair_site vdd gsrc dsrc p wp=6u wn=6u lenp=0.5u lenn=0.5u
Rg     gsrc  g   50
Rd     dsrc  d   50
XRX    vdd 0 g d p tap_rx wp={wp} wn={wn} lpmos={lenp} lnmos={lenn}
XPIX   0 p 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCP    p 0 cparasitic c=3f
.ends pair_site

Vdd    vdd   0 {vdd}

* ---- reference line -------------------------------------------------------------
* Both drivers on their full ladders with a receiver at every tap, fired at 1 ns and settled by 3 ns,
* give the line's slope at taps 1 and 10 at this corner and sample. The pairs'
* ramps then take those slopes, so each size is timed on its own tap's edge.
Vin    src   0 pulse(0 {vdd} 1n 100p 100p 30n 60n)
Rin_g  src   in_g 50
Rin_d  src   in_d 50
XREF   vdd 0 ibank ifloor            bias_ref
XSLEW  vdd 0 ifloor islew_g islew_gd  slew_bias
XDRVG  vdd 0 in_g l0 islew_g   row_driver
XDRVD  vdd 0 in_d m0 islew_gd  row_driver
XSEG1  l0 l1  m0 m1  0  row_segment
XSEG2  l1 l2  m1 m2  0  row_segment
XSEG3  l2 l3  m2 m3  0  row_segment
XSEG4  l3 l4  m3 m4  0  row_segment
XSEG5  l4 l5  m4 m5  0  row_segment
XSEG6  l5 l6  m5 m6  0  row_segment
XSEG7  l6 l7  m6 m7  0  row_segment
XSEG8  l7 l8  m7 m8  0  row_segment
XSEG9  l8 l9  m8 m9  0  row_segment
XSEG10 l9 l10 m9 m10 0  row_segment
XTAP1   vdd 0 l1 m1 q1 tap_rx wp={tap_wp1} wn={tap_wn1} lpmos={tap_lp1} lnmos={tap_ln1}
XTAP2   vdd 0 l2 m2 q2 tap_rx wp={tap_wp2} wn={tap_wn2} lpmos={tap_lp2} lnmos={tap_ln2}
XTAP3   vdd 0 l3 m3 q3 tap_rx wp={tap_wp3} wn={tap_wn3} lpmos={tap_lp3} lnmos={tap_ln3}
XTAP4   vdd 0 l4 m4 q4 tap_rx wp={tap_wp4} wn={tap_wn4} lpmos={tap_lp4} lnmos={tap_ln4}
XTAP5   vdd 0 l5 m5 q5 tap_rx wp={tap_wp5} wn={tap_wn5} lpmos={tap_lp5} lnmos={tap_ln5}
XTAP6   vdd 0 l6 m6 q6 tap_rx wp={tap_wp6} wn={tap_wn6} lpmos={tap_lp6} lnmos={tap_ln6}
XTAP7   vdd 0 l7 m7 q7 tap_rx wp={tap_wp7} wn={tap_wn7} lpmos={tap_lp7} lnmos={tap_ln7}
XTAP8   vdd 0 l8 m8 q8 tap_rx wp={tap_wp8} wn={tap_wn8} lpmos={tap_lp8} lnmos={tap_ln8}
XTAP9   vdd 0 l9 m9 q9 tap_rx wp={tap_wp9} wn={tap_wn9} lpmos={tap_lp9} lnmos={tap_ln9}
XTAP10  vdd 0 l10 m10 q10 tap_rx wp={tap_wp10} wn={tap_wn10} lpmos={tap_lp10} lnmos={tap_ln10}
XQPIX1   0 q1 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQCP1   q1 0 cparasitic c=3f
XQPIX2   0 q2 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQCP2   q2 0 cparasitic c=3f
XQPIX3   0 q3 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQCP3   q3 0 cparasitic c=3f
XQPIX4   0 q4 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQCP4   q4 0 cparasitic c=3f
XQPIX5   0 q5 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQCP5   q5 0 cparasitic c=3f
XQPIX6   0 q6 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQCP6   q6 0 cparasitic c=3f
XQPIX7   0 q7 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQCP7   q7 0 cparasitic c=3f
XQPIX8   0 q8 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQCP8   q8 0 cparasitic c=3f
XQPIX9   0 q9 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQCP9   q9 0 cparasitic c=3f
XQPIX10  0 q10 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQCP10  q10 0 cparasitic c=3f

* ---- switching points -------------------------------------------------------------
* Two spare receivers off the lines, both inputs tied, swept at DC only
Vsw    swsrc 0 0
Rsw1   swsrc sw1  50
Rsw10  swsrc sw10 50
XSW1   vdd 0 sw1  sw1  spix1  tap_rx wp={tap_wp1}  wn={tap_wn1}  lpmos={tap_lp1}  lnmos={tap_ln1}
XSW10  vdd 0 sw10 sw10 spix10 tap_rx wp={tap_wp10} wn={tap_wn10} lpmos={tap_lp10} lnmos={tap_ln10}

* ---- pairs' ramps, 300 ps apart -----------------------------------------------------
Vg1    gs1   0 pwl(0 0 {start} 0 {start + ramp1} {vdd})
Vd1    ds1   0 pwl(0 0 {start + gap} 0 {start + gap + ramp1} {vdd})
Vg10   gs10  0 pwl(0 0 {start} 0 {start + ramp10} {vdd})
Vd10   ds10  0 pwl(0 0 {start + gap} 0 {start + gap + ramp10} {vdd})

* ---- receivers: 1 to 40 at tap 1's sizes, 41 to 80 at tap 10's ------------------------
XS1   vdd gs1 ds1 p1 pair_site wp={tap_wp1} wn={tap_wn1} lenp={tap_lp1} lenn={tap_ln1}
XS2   vdd gs1 ds1 p2 pair_site wp={tap_wp1} wn={tap_wn1} lenp={tap_lp1} lenn={tap_ln1}
XS3   vdd gs1 ds1 p3 pair_site wp={tap_wp1} wn={tap_wn1} lenp={tap_lp1} lenn={tap_ln1}
XS4   vdd gs1 ds1 p4 pair_site wp={tap_wp1} wn={tap_wn1} lenp={tap_lp1} lenn={tap_ln1}
XS5   vdd gs1 ds1 p5 pair_site wp={tap_wp1} wn={tap_wn1} lenp={tap_lp1} lenn={tap_ln1}
XS6   vdd gs1 ds1 p6 pair_site wp={tap_wp1} wn={tap_wn1} lenp={tap_lp1} lenn={tap_ln1}
XS7   vdd gs1 ds1 p7 pair_site wp={tap_wp1} wn={tap_wn1} lenp={tap_lp1} lenn={tap_ln1}
XS8   vdd gs1 ds1 p8 pair_site wp={tap_wp1} wn={tap_wn1} lenp={tap_lp1} lenn={tap_ln1}
XS9   vdd gs1 ds1 p9 pair_site wp={tap_wp1} wn={tap_wn1} lenp={tap_lp1} lenn={tap_ln1}
XS10  vdd gs1 ds1 p10 pair_site wp={tap_wp1} wn={tap_wn1} lenp={tap_lp1} lenn={tap_ln1}
XS11  vdd gs1 ds1 p11 pair_site wp={tap_wp1} wn={tap_wn1} lenp={tap_lp1} lenn={tap_ln1}
XS12  vdd gs1 ds1 p12 pair_site wp={tap_wp1} wn={tap_wn1} lenp={tap_lp1} lenn={tap_ln1}
XS13  vdd gs1 ds1 p13 pair_site wp={tap_wp1} wn={tap_wn1} lenp={tap_lp1} lenn={tap_ln1}
XS14  vdd gs1 ds1 p14 pair_site wp={tap_wp1} wn={tap_wn1} lenp={tap_lp1} lenn={tap_ln1}
XS15  vdd gs1 ds1 p15 pair_site wp={tap_wp1} wn={tap_wn1} lenp={tap_lp1} lenn={tap_ln1}
XS16  vdd gs1 ds1 p16 pair_site wp={tap_wp1} wn={tap_wn1} lenp={tap_lp1} lenn={tap_ln1}
XS17  vdd gs1 ds1 p17 pair_site wp={tap_wp1} wn={tap_wn1} lenp={tap_lp1} lenn={tap_ln1}
XS18  vdd gs1 ds1 p18 pair_site wp={tap_wp1} wn={tap_wn1} lenp={tap_lp1} lenn={tap_ln1}
XS19  vdd gs1 ds1 p19 pair_site wp={tap_wp1} wn={tap_wn1} lenp={tap_lp1} lenn={tap_ln1}
XS20  vdd gs1 ds1 p20 pair_site wp={tap_wp1} wn={tap_wn1} lenp={tap_lp1} lenn={tap_ln1}
XS21  vdd gs1 ds1 p21 pair_site wp={tap_wp1} wn={tap_wn1} lenp={tap_lp1} lenn={tap_ln1}
XS22  vdd gs1 ds1 p22 pair_site wp={tap_wp1} wn={tap_wn1} lenp={tap_lp1} lenn={tap_ln1}
XS23  vdd gs1 ds1 p23 pair_site wp={tap_wp1} wn={tap_wn1} lenp={tap_lp1} lenn={tap_ln1}
XS24  vdd gs1 ds1 p24 pair_site wp={tap_wp1} wn={tap_wn1} lenp={tap_lp1} lenn={tap_ln1}
XS25  vdd gs1 ds1 p25 pair_site wp={tap_wp1} wn={tap_wn1} lenp={tap_lp1} lenn={tap_ln1}
XS26  vdd gs1 ds1 p26 pair_site wp={tap_wp1} wn={tap_wn1} lenp={tap_lp1} lenn={tap_ln1}
XS27  vdd gs1 ds1 p27 pair_site wp={tap_wp1} wn={tap_wn1} lenp={tap_lp1} lenn={tap_ln1}
XS28  vdd gs1 ds1 p28 pair_site wp={tap_wp1} wn={tap_wn1} lenp={tap_lp1} lenn={tap_ln1}
XS29  vdd gs1 ds1 p29 pair_site wp={tap_wp1} wn={tap_wn1} lenp={tap_lp1} lenn={tap_ln1}
XS30  vdd gs1 ds1 p30 pair_site wp={tap_wp1} wn={tap_wn1} lenp={tap_lp1} lenn={tap_ln1}
XS31  vdd gs1 ds1 p31 pair_site wp={tap_wp1} wn={tap_wn1} lenp={tap_lp1} lenn={tap_ln1}
XS32  vdd gs1 ds1 p32 pair_site wp={tap_wp1} wn={tap_wn1} lenp={tap_lp1} lenn={tap_ln1}
XS33  vdd gs1 ds1 p33 pair_site wp={tap_wp1} wn={tap_wn1} lenp={tap_lp1} lenn={tap_ln1}
XS34  vdd gs1 ds1 p34 pair_site wp={tap_wp1} wn={tap_wn1} lenp={tap_lp1} lenn={tap_ln1}
XS35  vdd gs1 ds1 p35 pair_site wp={tap_wp1} wn={tap_wn1} lenp={tap_lp1} lenn={tap_ln1}
XS36  vdd gs1 ds1 p36 pair_site wp={tap_wp1} wn={tap_wn1} lenp={tap_lp1} lenn={tap_ln1}
XS37  vdd gs1 ds1 p37 pair_site wp={tap_wp1} wn={tap_wn1} lenp={tap_lp1} lenn={tap_ln1}
XS38  vdd gs1 ds1 p38 pair_site wp={tap_wp1} wn={tap_wn1} lenp={tap_lp1} lenn={tap_ln1}
XS39  vdd gs1 ds1 p39 pair_site wp={tap_wp1} wn={tap_wn1} lenp={tap_lp1} lenn={tap_ln1}
XS40  vdd gs1 ds1 p40 pair_site wp={tap_wp1} wn={tap_wn1} lenp={tap_lp1} lenn={tap_ln1}
XS41  vdd gs10 ds10 p41 pair_site wp={tap_wp10} wn={tap_wn10} lenp={tap_lp10} lenn={tap_ln10}
XS42  vdd gs10 ds10 p42 pair_site wp={tap_wp10} wn={tap_wn10} lenp={tap_lp10} lenn={tap_ln10}
XS43  vdd gs10 ds10 p43 pair_site wp={tap_wp10} wn={tap_wn10} lenp={tap_lp10} lenn={tap_ln10}
XS44  vdd gs10 ds10 p44 pair_site wp={tap_wp10} wn={tap_wn10} lenp={tap_lp10} lenn={tap_ln10}
XS45  vdd gs10 ds10 p45 pair_site wp={tap_wp10} wn={tap_wn10} lenp={tap_lp10} lenn={tap_ln10}
XS46  vdd gs10 ds10 p46 pair_site wp={tap_wp10} wn={tap_wn10} lenp={tap_lp10} lenn={tap_ln10}
XS47  vdd gs10 ds10 p47 pair_site wp={tap_wp10} wn={tap_wn10} lenp={tap_lp10} lenn={tap_ln10}
XS48  vdd gs10 ds10 p48 pair_site wp={tap_wp10} wn={tap_wn10} lenp={tap_lp10} lenn={tap_ln10}
XS49  vdd gs10 ds10 p49 pair_site wp={tap_wp10} wn={tap_wn10} lenp={tap_lp10} lenn={tap_ln10}
XS50  vdd gs10 ds10 p50 pair_site wp={tap_wp10} wn={tap_wn10} lenp={tap_lp10} lenn={tap_ln10}
XS51  vdd gs10 ds10 p51 pair_site wp={tap_wp10} wn={tap_wn10} lenp={tap_lp10} lenn={tap_ln10}
XS52  vdd gs10 ds10 p52 pair_site wp={tap_wp10} wn={tap_wn10} lenp={tap_lp10} lenn={tap_ln10}
XS53  vdd gs10 ds10 p53 pair_site wp={tap_wp10} wn={tap_wn10} lenp={tap_lp10} lenn={tap_ln10}
XS54  vdd gs10 ds10 p54 pair_site wp={tap_wp10} wn={tap_wn10} lenp={tap_lp10} lenn={tap_ln10}
XS55  vdd gs10 ds10 p55 pair_site wp={tap_wp10} wn={tap_wn10} lenp={tap_lp10} lenn={tap_ln10}
XS56  vdd gs10 ds10 p56 pair_site wp={tap_wp10} wn={tap_wn10} lenp={tap_lp10} lenn={tap_ln10}
XS57  vdd gs10 ds10 p57 pair_site wp={tap_wp10} wn={tap_wn10} lenp={tap_lp10} lenn={tap_ln10}
XS58  vdd gs10 ds10 p58 pair_site wp={tap_wp10} wn={tap_wn10} lenp={tap_lp10} lenn={tap_ln10}
XS59  vdd gs10 ds10 p59 pair_site wp={tap_wp10} wn={tap_wn10} lenp={tap_lp10} lenn={tap_ln10}
XS60  vdd gs10 ds10 p60 pair_site wp={tap_wp10} wn={tap_wn10} lenp={tap_lp10} lenn={tap_ln10}
XS61  vdd gs10 ds10 p61 pair_site wp={tap_wp10} wn={tap_wn10} lenp={tap_lp10} lenn={tap_ln10}
XS62  vdd gs10 ds10 p62 pair_site wp={tap_wp10} wn={tap_wn10} lenp={tap_lp10} lenn={tap_ln10}
XS63  vdd gs10 ds10 p63 pair_site wp={tap_wp10} wn={tap_wn10} lenp={tap_lp10} lenn={tap_ln10}
XS64  vdd gs10 ds10 p64 pair_site wp={tap_wp10} wn={tap_wn10} lenp={tap_lp10} lenn={tap_ln10}
XS65  vdd gs10 ds10 p65 pair_site wp={tap_wp10} wn={tap_wn10} lenp={tap_lp10} lenn={tap_ln10}
XS66  vdd gs10 ds10 p66 pair_site wp={tap_wp10} wn={tap_wn10} lenp={tap_lp10} lenn={tap_ln10}
XS67  vdd gs10 ds10 p67 pair_site wp={tap_wp10} wn={tap_wn10} lenp={tap_lp10} lenn={tap_ln10}
XS68  vdd gs10 ds10 p68 pair_site wp={tap_wp10} wn={tap_wn10} lenp={tap_lp10} lenn={tap_ln10}
XS69  vdd gs10 ds10 p69 pair_site wp={tap_wp10} wn={tap_wn10} lenp={tap_lp10} lenn={tap_ln10}
XS70  vdd gs10 ds10 p70 pair_site wp={tap_wp10} wn={tap_wn10} lenp={tap_lp10} lenn={tap_ln10}
XS71  vdd gs10 ds10 p71 pair_site wp={tap_wp10} wn={tap_wn10} lenp={tap_lp10} lenn={tap_ln10}
XS72  vdd gs10 ds10 p72 pair_site wp={tap_wp10} wn={tap_wn10} lenp={tap_lp10} lenn={tap_ln10}
XS73  vdd gs10 ds10 p73 pair_site wp={tap_wp10} wn={tap_wn10} lenp={tap_lp10} lenn={tap_ln10}
XS74  vdd gs10 ds10 p74 pair_site wp={tap_wp10} wn={tap_wn10} lenp={tap_lp10} lenn={tap_ln10}
XS75  vdd gs10 ds10 p75 pair_site wp={tap_wp10} wn={tap_wn10} lenp={tap_lp10} lenn={tap_ln10}
XS76  vdd gs10 ds10 p76 pair_site wp={tap_wp10} wn={tap_wn10} lenp={tap_lp10} lenn={tap_ln10}
XS77  vdd gs10 ds10 p77 pair_site wp={tap_wp10} wn={tap_wn10} lenp={tap_lp10} lenn={tap_ln10}
XS78  vdd gs10 ds10 p78 pair_site wp={tap_wp10} wn={tap_wn10} lenp={tap_lp10} lenn={tap_ln10}
XS79  vdd gs10 ds10 p79 pair_site wp={tap_wp10} wn={tap_wn10} lenp={tap_lp10} lenn={tap_ln10}
XS80  vdd gs10 ds10 p80 pair_site wp={tap_wp10} wn={tap_wn10} lenp={tap_lp10} lenn={tap_ln10}

.control
save v(l1) v(l10) v(sw1) v(sw10) v(xsw1.gb) v(xsw10.gb) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10) v(p11) v(p12) v(p13) v(p14) v(p15) v(p16) v(p17) v(p18) v(p19) v(p20) v(p21) v(p22) v(p23) v(p24) v(p25) v(p26) v(p27) v(p28) v(p29) v(p30) v(p31) v(p32) v(p33) v(p34) v(p35) v(p36) v(p37) v(p38) v(p39) v(p40) v(p41) v(p42) v(p43) v(p44) v(p45) v(p46) v(p47) v(p48) v(p49) v(p50) v(p51) v(p52) v(p53) v(p54) v(p55) v(p56) v(p57) v(p58) v(p59) v(p60) v(p61) v(p62) v(p63) v(p64) v(p65) v(p66) v(p67) v(p68) v(p69) v(p70) v(p71) v(p72) v(p73) v(p74) v(p75) v(p76) v(p77) v(p78) v(p79) v(p80)

* ---- slope at taps 1 and 10 about their switching points ----------------------------
dc Vsw 0.2 1.0 0.5m
let vm1 = -1
let vm10 = -1
meas dc vm1  when v(xsw1.gb)=v(sw1)
meas dc vm10 when v(xsw10.gb)=v(sw10)
if vm1 le 0 | vm10 le 0
  echo "rx_pairs: no switching point at tap 1 or 10"
  quit 1
end

tran 2p $&start_cs 0 20p
foreach tap 1 10
  let vlow  = dc1.vm{$tap} - 0.03
  let vhigh = dc1.vm{$tap} + 0.03
  let tlow  = -1
  let thigh = -1
  meas tran tlow  when v(l{$tap})=$&vlow  rise=last
  meas tran thigh when v(l{$tap})=$&vhigh rise=last
  if tlow le 0 | thigh le tlow
    echo "rx_pairs: no rising edge at tap $tap of the reference line"
    quit 1
  end
  let slope{$tap} = 0.06 / (thigh - tlow)
end
let ramp_tap1 = vdd_cs / slope1
let ramp_tap10 = vdd_cs / slope10
let slope1_vpns = slope1 * 1e-9
let slope10_vpns = slope10 * 1e-9
echo "rx_slope1_vpns = $&slope1_vpns"
echo "rx_slope10_vpns = $&slope10_vpns"

* ---- the pairs on those slopes -------------------------------------------------------
alterparam ramp1 = $&ramp_tap1
alterparam ramp10 = $&ramp_tap10
reset
let stop = start_cs + 300p + 2 * ramp_tap1 + 0.5n
tran 2p $&stop 0 10p

let half = vdd_cs / 2
let widths = vector(80) * 0
let pulsed = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 71 72 73 74 75 76 77 78 79 80
  let tup = -1
  let tdown = -1
  let top = -1
  meas tran tup   when v(p{$k})=$&half rise=1
  meas tran tdown when v(p{$k})=$&half fall=1
  meas tran top   max v(p{$k})
  if tup le 0 | tdown le tup | top le 0
    echo "rx_pairs: no pulse at receiver $k"
    quit 1
  end
  if top gt 0.9 * vdd_cs
    let pulsed = pulsed + 1
  end
  let widths[$k - 1] = (tdown - tup) * 1e12
end
let near = widths[0,39]
let far = widths[40,79]
let mean1 = mean(near)
let mean10 = mean(far)
let sigma1 = sqrt(mean((near - mean1)^2))
let sigma10 = sqrt(mean((far - mean10)^2))
let sigma = sigma1
if sigma10 gt sigma1
  let sigma = sigma10
end
echo "rx_mean1_ps = $&mean1"
echo "rx_mean10_ps = $&mean10"
echo "rx_sigma1_ps = $&sigma1"
echo "rx_sigma10_ps = $&sigma10"
echo "rx_sigma_ps = $&sigma"
echo "rx_pulsed = $&pulsed"
.endc
.end

