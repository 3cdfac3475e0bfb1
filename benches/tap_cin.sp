Auclane tap receivers: input capacitance on each line
* ---------------------------------------------------------------------------
* tap_cin.sp   Input capacitance of the first and last tap
* ---------------------------------------------------------------------------
.include $ROOT/cir/tap_sizes.sp

Vdd    vdd 0 {vdd}
Vg1    g1  0 dc 0 ac 1
Vgd1   gd1 0 dc 0 ac 1
Vg10   g10  0 dc 0 ac 1
Vgd10  gd10 0 dc 0 ac 1
X1   vdd 0 g1  gd1  p1  tap_rx wp={tap_wp1}  wn={tap_wn1}  lpmos={tap_lp1}  lnmos={tap_ln1}
X10  vdd 0 g10 gd10 p10 tap_rx wp={tap_wp10} wn={tap_wn10} lpmos={tap_lp10} lnmos={tap_ln10}

* each tap drives its pixel's enable switch, as in the row
XPIX1  0 p1  0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPIX10 0 p10 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
* Lines low, as between gates. C = Im(Y) / (2 pi f) at 100 MHz.
ac lin 1 100meg 100meg
let worst = 0
foreach source vg1 vgd1 vg10 vgd10
  let cin_ff = -imag({$source}#branch) / (2 * pi * 100e6) * 1e15
  echo "cin_$source""_ff = $&cin_ff"
  if cin_ff gt worst
    let worst = cin_ff
  end
end
echo "tap_cin_ff = $&worst"
.endc
.end
