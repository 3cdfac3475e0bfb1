* ---------------------------------------------------------------------------
* tap_rx.sp   Threshold-skewed tap receiver and edge-combining gate
* ---------------------------------------------------------------------------

.subckt tap_rx VDD VSS G GD GPIX wp=5u wn=7.96u lpmos=0.5u lnmos=1.005u

* ---- line inverters ----------------------------------------------------------
* The NMOS pulls gb down on the rising line and sets both the delay on the ramp and
* most of the pair's mismatch. The PMOS moves the DC switching point with little
* effect on that delay. tap_sizes.sp gives each tap's four values.
XPG  gb  G   VDD VDD sg13_lv_pmos w={wp} l={lpmos} as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}  $ per tap, sets the switching point
XNG  gb  G   VSS VSS sg13_lv_nmos w={wn} l={lnmos} as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}  $ per tap, sets the delay on the ramp
XPD  gdb GD  VDD VDD sg13_lv_pmos w={wp} l={lpmos} as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}  $ as XPG
XND  gdb GD  VSS VSS sg13_lv_nmos w={wn} l={lnmos} as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}  $ as XNG

* ---- sharpening chains ---------------------------------------------------------
* Two identical chains of five inverters, so that g6 and gd6 rise at the same depth.
* Stages 2 and 3 switch on slow edges and keep their PMOS at 0.26u or longer, because
* the kit's 2 nm length mismatch moves a 0.13u PMOS's current by about 2.5 % (0.7 % at
* 0.26u). The NMOS current hardly depends on length near 0.22u.
XPG2 g2   gb  VDD VDD sg13_lv_pmos w=10u l=0.4u  as=3.4p  ad=3.4p  ps=20.68u pd=20.68u  $ switches on the slow gb edge, area for matching
XNG2 g2   gb  VSS VSS sg13_lv_nmos w=3u  l=0.22u as=1.02p ad=1.02p ps=6.68u  pd=6.68u   $ opposing device, keeps gb light
XPG3 g3   g2  VDD VDD sg13_lv_pmos w=6u  l=0.26u as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ opposing device
XNG3 g3   g2  VSS VSS sg13_lv_nmos w=8u  l=0.3u  as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ pulls g3 down, area for matching
XPG4 g4   g3  VDD VDD sg13_lv_pmos w=12u l=0.18u as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ sharp rise into stage 5
XNG4 g4   g3  VSS VSS sg13_lv_nmos w=4u  l=0.22u as=1.36p ad=1.36p ps=8.68u  pd=8.68u   $ opposing device
XPG5 g5   g4  VDD VDD sg13_lv_pmos w=4u  l=0.18u as=1.36p ad=1.36p ps=8.68u  pd=8.68u   $ light load on g4
XNG5 g5   g4  VSS VSS sg13_lv_nmos w=4u  l=0.18u as=1.36p ad=1.36p ps=8.68u  pd=8.68u   $ sharp fall into stage 6
XPG6 g6   g5  VDD VDD sg13_lv_pmos w=6u  l=0.18u as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ drives GPIX through the pass gate
XNG6 g6   g5  VSS VSS sg13_lv_nmos w=3u  l=0.18u as=1.02p ad=1.02p ps=6.68u  pd=6.68u   $ opposing device

XPD2 gd2  gdb VDD VDD sg13_lv_pmos w=10u l=0.4u  as=3.4p  ad=3.4p  ps=20.68u pd=20.68u  $ as XPG2
XND2 gd2  gdb VSS VSS sg13_lv_nmos w=3u  l=0.22u as=1.02p ad=1.02p ps=6.68u  pd=6.68u   $ as XNG2
XPD3 gd3  gd2 VDD VDD sg13_lv_pmos w=6u  l=0.26u as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ as XPG3
XND3 gd3  gd2 VSS VSS sg13_lv_nmos w=8u  l=0.3u  as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ as XNG3
XPD4 gd4  gd3 VDD VDD sg13_lv_pmos w=12u l=0.18u as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ as XPG4
XND4 gd4  gd3 VSS VSS sg13_lv_nmos w=4u  l=0.22u as=1.36p ad=1.36p ps=8.68u  pd=8.68u   $ as XNG4
XPD5 gd5  gd4 VDD VDD sg13_lv_pmos w=4u  l=0.18u as=1.36p ad=1.36p ps=8.68u  pd=8.68u   $ as XPG5
XND5 gd5  gd4 VSS VSS sg13_lv_nmos w=4u  l=0.18u as=1.36p ad=1.36p ps=8.68u  pd=8.68u   $ as XNG5
XPD6 gd6  gd5 VDD VDD sg13_lv_pmos w=6u  l=0.18u as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ as XPG6
XND6 gd6  gd5 VSS VSS sg13_lv_nmos w=3u  l=0.18u as=1.02p ad=1.02p ps=6.68u  pd=6.68u   $ as XNG6

* ---- GPIX = G and not GD --------------------------------------------------------
* GPIX follows g6 through the pass gate while gd6 is low, and the pull-down holds it
* low while gd6 is high. The G edge is g6 rising through the pass gate and the GD edge
* is gd6 rising, which turns the pull-down on and the pass PMOS off, both six stages
* from the lines. GPIX is low whenever G is low, with no stored state, so GATE_IN's
* fall gives no second pulse.
XPT  GPIX gd6 g6  VDD sg13_lv_pmos w=4u  l=0.18u as=1.36p ad=1.36p ps=8.68u  pd=8.68u   $ passes g6's rise
XNT  GPIX gd5 g6  VSS sg13_lv_nmos w=2u  l=0.18u as=0.68p ad=0.68p ps=4.68u  pd=4.68u   $ ties GPIX to g6 while GD is low
XNP  GPIX gd6 VSS VSS sg13_lv_nmos w=3u  l=0.18u as=1.02p ad=1.02p ps=6.68u  pd=6.68u   $ balances the pass gate's rise, t_rx near 0
XNM  VSS  g5  VSS VSS sg13_lv_nmos w=2u  l=0.18u as=0.68p ad=0.68p ps=4.68u  pd=4.68u   $ loads g5 as XNT loads gd5

* ---- wiring ----------------------------------------------------------------------
XCW1   gb   VSS cparasitic c=1f
XCW2   g2   VSS cparasitic c=1f
XCW3   g3   VSS cparasitic c=1f
XCW4   g4   VSS cparasitic c=1f
XCW5   g5   VSS cparasitic c=1f
XCW6   g6   VSS cparasitic c=1f
XCW7   gdb  VSS cparasitic c=1f
XCW8   gd2  VSS cparasitic c=1f
XCW9   gd3  VSS cparasitic c=1f
XCW10  gd4  VSS cparasitic c=1f
XCW11  gd5  VSS cparasitic c=1f
XCW12  gd6  VSS cparasitic c=1f
XCW13  GPIX VSS cparasitic c=2f

.ends tap_rx
