* ---------------------------------------------------------------------------
* tap_rx.sp   Threshold-skewed tap receiver and edge-combining gate
* ---------------------------------------------------------------------------
* WP and WN size both line inverters alike, so GATE and GATE_DELAY see the
* same switching point. The ten pairs along the row are in tap_sizes.sp.

.subckt tap_rx VDD VSS G GD GPIX wp=3u wn=1u

* ---- line inverters --------------------------------------------------------
* l = 0.5u gives about 4.5 um^2 of gate a pair, for threshold matching
XPG  gb   G    VDD  VDD  sg13_lv_pmos w={wp} l=0.5u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XNG  gb   G    VSS  VSS  sg13_lv_nmos w={wn} l=0.5u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XPD  gdb  GD   VDD  VDD  sg13_lv_pmos w={wp} l=0.5u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XND  gdb  GD   VSS  VSS  sg13_lv_nmos w={wn} l=0.5u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XCW1 gb   VSS  cparasitic c=1f
XCW2 gdb  VSS  cparasitic c=1f

* ---- sharpening stages -------------------------------------------------------
* The line inverters see a ramp of 0.25 to 1.1 V/ns, so their outputs move
* slowly. Three more inverters on GATE and four on GATE_DELAY give each edge
* full gain before the NAND. GATE_DELAY's extra inverter lengthens every
* tap's pulse alike by one gate delay, which keeps the 80 ps shortest code a
* full-swing pulse at the slow corners.
XPG2 g2    gb    VDD  VDD  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XNG2 g2    gb    VSS  VSS  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XPG3 g3    g2    VDD  VDD  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XNG3 g3    g2    VSS  VSS  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XPG4 g4    g3    VDD  VDD  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u   $ drives the NAND
XNG4 g4    g3    VSS  VSS  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XPD2 gd2   gdb   VDD  VDD  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XND2 gd2   gdb   VSS  VSS  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XPD3 gd3   gd2   VDD  VDD  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XND3 gd3   gd2   VSS  VSS  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XPD4 gd4   gd3   VDD  VDD  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XND4 gd4   gd3   VSS  VSS  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XPD5 gd5   gd4   VDD  VDD  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u   $ drives the NAND
XND5 gd5   gd4   VSS  VSS  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XCW3 g2    VSS   cparasitic c=1f
XCW4 g3    VSS   cparasitic c=1f
XCW5 g4    VSS   cparasitic c=1f
XCW6 gd2   VSS   cparasitic c=1f
XCW7 gd3   VSS   cparasitic c=1f
XCW8 gd4   VSS   cparasitic c=1f
XCW9 gd5   VSS   cparasitic c=1f

* ---- GPIX = G and not GD ---------------------------------------------------
XPA1 gpixb g4    VDD  VDD  sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u  pd=6.68u
XPA2 gpixb gd5   VDD  VDD  sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u  pd=6.68u
XNA1 gpixb g4    na   VSS  sg13_lv_nmos w=4u l=0.13u as=0.76p ad=1.36p ps=4.38u  pd=8.68u   $ series pair, fast falling gpixb
XNA2 na    gd5   VSS  VSS  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=0.76p ps=8.68u  pd=4.38u
XPO  GPIX  gpixb VDD  VDD  sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ pixel load about 8 fF
XNO  GPIX  gpixb VSS  VSS  sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u  pd=6.68u
XCWA gpixb VSS   cparasitic c=1f
XCWB GPIX  VSS   cparasitic c=2f

.ends tap_rx
