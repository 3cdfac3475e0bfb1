* ---------------------------------------------------------------------------
* tap_rx.sp   Threshold-skewed tap receiver and edge-combining gate
* ---------------------------------------------------------------------------
* WP and WN size both line inverters alike, so GATE and GATE_DELAY see the
* same switching point. The ten pairs along the row are in tap_sizes.sp.

.subckt tap_rx VDD VSS G GD GPIX wp=3u wn=1u

* ---- line inverters --------------------------------------------------------
* l = 0.25u gives about 1.1 um^2 of gate a pair, for threshold matching
XPG  gb   G    VDD  VDD  sg13_lv_pmos w={wp} l=0.25u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XNG  gb   G    VSS  VSS  sg13_lv_nmos w={wn} l=0.25u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XPD  gdb  GD   VDD  VDD  sg13_lv_pmos w={wp} l=0.25u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XND  gdb  GD   VSS  VSS  sg13_lv_nmos w={wn} l=0.25u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XCW1 gb   VSS  cparasitic c=1f
XCW2 gdb  VSS  cparasitic c=1f

* ---- sharpening stages -------------------------------------------------------
* The line inverters see a 0.6 V/ns ramp, so their outputs move slowly. One
* more inverter on GATE and two on GATE_DELAY give each edge full gain, and an
* always-on transmission gate stands in for the missing inverter on GATE so
* both paths reach the NAND through three stages.
XPG2 g2   gb   VDD  VDD  sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XNG2 g2   gb   VSS  VSS  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XPT  g2t  VSS  g2   VDD  sg13_lv_pmos w=4u   l=0.13u as=1.36p  ad=1.36p  ps=8.68u pd=8.68u
XNT  g2t  VDD  g2   VSS  sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XPD2 gd2  gdb  VDD  VDD  sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XND2 gd2  gdb  VSS  VSS  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XPD3 gd3  gd2  VDD  VDD  sg13_lv_pmos w=4u   l=0.13u as=1.36p  ad=1.36p  ps=8.68u pd=8.68u
XND3 gd3  gd2  VSS  VSS  sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XCW3 g2   VSS  cparasitic c=1f
XCW4 gd2  VSS  cparasitic c=1f
XCW5 g2t  VSS  cparasitic c=1f
XCW6 gd3  VSS  cparasitic c=1f

* ---- GPIX = G and not GD ---------------------------------------------------
XPA1 gpixb g2t  VDD  VDD  sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.4p   ps=4.68u pd=2.4u
XPA2 gpixb gd3  VDD  VDD  sg13_lv_pmos w=2u   l=0.13u as=0.4p   ad=0.68p  ps=2.4u  pd=4.68u
XNA1 gpixb g2t  na   VSS  sg13_lv_nmos w=2u   l=0.13u as=0.4p   ad=0.68p  ps=2.4u  pd=4.68u
XNA2 na    gd3  VSS  VSS  sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.4p   ps=4.68u pd=2.4u
XPO  GPIX  gpixb VDD VDD  sg13_lv_pmos w=4u   l=0.13u as=1.36p  ad=1.36p  ps=8.68u pd=8.68u
XNO  GPIX  gpixb VSS VSS  sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XCW7 gpixb VSS  cparasitic c=1f
XCW8 GPIX  VSS  cparasitic c=2f

.ends tap_rx
