Auclane tap receivers: switching point of each of the ten taps
* ---------------------------------------------------------------------------
* tap_threshold.sp   DC switching points of the ten tap receivers
* ---------------------------------------------------------------------------
.include $ROOT/cir/tap_sizes.sp

Vdd    vdd 0 {vdd}
Vin    g   0 0
Vgd    gd  0 0
X1  vdd 0 g gd p1  tap_rx wp={tap_wp1}  wn={tap_wn1}  lpmos={tap_lp1}  lnmos={tap_ln1}
X2  vdd 0 g gd p2  tap_rx wp={tap_wp2}  wn={tap_wn2}  lpmos={tap_lp2}  lnmos={tap_ln2}
X3  vdd 0 g gd p3  tap_rx wp={tap_wp3}  wn={tap_wn3}  lpmos={tap_lp3}  lnmos={tap_ln3}
X4  vdd 0 g gd p4  tap_rx wp={tap_wp4}  wn={tap_wn4}  lpmos={tap_lp4}  lnmos={tap_ln4}
X5  vdd 0 g gd p5  tap_rx wp={tap_wp5}  wn={tap_wn5}  lpmos={tap_lp5}  lnmos={tap_ln5}
X6  vdd 0 g gd p6  tap_rx wp={tap_wp6}  wn={tap_wn6}  lpmos={tap_lp6}  lnmos={tap_ln6}
X7  vdd 0 g gd p7  tap_rx wp={tap_wp7}  wn={tap_wn7}  lpmos={tap_lp7}  lnmos={tap_ln7}
X8  vdd 0 g gd p8  tap_rx wp={tap_wp8}  wn={tap_wn8}  lpmos={tap_lp8}  lnmos={tap_ln8}
X9  vdd 0 g gd p9  tap_rx wp={tap_wp9}  wn={tap_wn9}  lpmos={tap_lp9}  lnmos={tap_ln9}
X10 vdd 0 g gd p10 tap_rx wp={tap_wp10} wn={tap_wn10} lpmos={tap_lp10} lnmos={tap_ln10}

.control
dc Vin 0.2 1.0 0.25m
let order = 1
let previous = 1e9
foreach k 1 2 3 4 5 6 7 8 9 10
  let vm = -1
  meas dc vm when v(x{$k}.gb) = v(g)
  if vm lt 0
    echo "tap_threshold: no switching point at tap $k"
    quit 1
  end
  let vm_mv = vm * 1000
  echo "tap_vm$k""_mv = $&vm_mv"
  if previous gt 1e8
    let first = vm_mv
  end
  if vm_mv ge previous
    let order = 0
  end
  let previous = vm_mv
end
let split = first - previous
echo "tap_split_mv = $&split"
echo "tap_order = $&order"
.endc
.end
