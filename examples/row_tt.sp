Auclane example: the row at tt, far tap's width at W = 0, the 300 ps code and W = 63
* ---------------------------------------------------------------------------
* row_tt.sp   Row at tt, far tap's width at three codes
* ---------------------------------------------------------------------------
* Run from this folder, so that ngspice reads the .spiceinit beside it.

* ---- kit at tt ------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.option method=gear reltol=1e-4 rshunt=1e12
.temp 27

* ---- row from make netlist ------------------------------------------------
.include ../build/netlist/auclane_row.spice

.param vdd       = 1.2
.param fgate     = 25e6
.param code_300  = 16
.param wcode     = 0
.csparam period  = '1 / fgate'
.csparam vsupply = 'vdd'
.csparam code    = 'code_300'

* ---- supply and inputs ----------------------------------------------------
Vdd    vdd   0 {vdd}
Vgate  gsrc  0 pulse(0 {vdd} 5n 100p 100p {0.5 / fgate - 100p} {1 / fgate})
Rgate  gsrc  gate_in 50
Vten   tsrc  0 0
Rten   tsrc  test_en 50

* ---- width code through 50 ohm --------------------------------------------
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

* ---- row, typical line ----------------------------------------------------
XROW vdd 0 gate_in w0 w1 w2 w3 w4 w5 test_en ring_out
+ gpix1 gpix2 gpix3 gpix4 gpix5 gpix6 gpix7 gpix8 gpix9 gpix10 row

* ---- loads ----------------------------------------------------------------
* RING_OUT feeds the test controller's first flip-flop, and each tap drives its
* pixel's enable switch and 3 fF of wire.
XCRING ring_out 0 cparasitic c=5f
XPIX1  0 gpix1  0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPIX2  0 gpix2  0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPIX3  0 gpix3  0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPIX4  0 gpix4  0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPIX5  0 gpix5  0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPIX6  0 gpix6  0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPIX7  0 gpix7  0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPIX8  0 gpix8  0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPIX9  0 gpix9  0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPIX10 0 gpix10 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCPIX1  gpix1  0 cparasitic c=3f
XCPIX2  gpix2  0 cparasitic c=3f
XCPIX3  gpix3  0 cparasitic c=3f
XCPIX4  gpix4  0 cparasitic c=3f
XCPIX5  gpix5  0 cparasitic c=3f
XCPIX6  gpix6  0 cparasitic c=3f
XCPIX7  gpix7  0 cparasitic c=3f
XCPIX8  gpix8  0 cparasitic c=3f
XCPIX9  gpix9  0 cparasitic c=3f
XCPIX10 gpix10 0 cparasitic c=3f

* ---- far tap in the second gating period ----------------------------------
* A pulse counts only if it reaches 90 % of the supply between its two half-supply
* crossings. A failed measure stops the deck, so no stale width is printed.
.control
let tstop = 5n + 2 * period + 1n
let tfrom = 5n + period
let tto = 5n + 2 * period
let half = vsupply / 2
echo "code = $&code"
save v(gate_in) v(gpix10)

foreach pass 1 2 3
  if $pass eq 1
    set tag = w0
    alterparam wcode = 0
  end
  if $pass eq 2
    set tag = code
    alterparam wcode = $&code
  end
  if $pass eq 3
    set tag = w63
    alterparam wcode = 63
  end
  reset
  tran 2p $&tstop 0 50p

  let lead = -1
  let trail = -1
  let peak = -1
  meas tran lead when v(gpix10)=$&half rise=1 from=$&tfrom to=$&tto
  if lead gt 0
    meas tran trail when v(gpix10)=$&half fall=1 from=$&lead to=$&tto
  end
  if trail gt lead
    meas tran peak max v(gpix10) from=$&lead to=$&trail
  end
  if peak lt 0.9 * vsupply
    echo "row_tt: no full-swing pulse at the far tap ($tag)"
    quit 1
  end
  let width = (trail - lead) * 1e12
  echo "width_{$tag}_ps = $&width"
end
.endc
.end
