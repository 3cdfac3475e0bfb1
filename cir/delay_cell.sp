* ---------------------------------------------------------------------------
* delay_cell.sp   Current-starved double inverter, both edges starved
* ---------------------------------------------------------------------------

.subckt delay_cell VDD VSS IN OUT VBP VBN

* ---- first stage -----------------------------------------------------------
* w/l = 64 keeps VBP 0.3 V above ground at 212 uA (ss_cold). Four fingers
* halve the drain junction, whose charge dumps onto the output
XMPS1  pstack1        VBP            VDD            VDD  sg13_lv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
* The next stage switches when the input device that turns off can no longer
* carry the starved current, and that point moves with the device's overdrive
* at the current. 16u/8u keep the overdrive small at IFIX and their gates are
* most of the stage load, so the switching charge hardly changes with current
XMPI1  mid            IN             pstack1        VDD  sg13_lv_pmos w=16u l=0.13u ng=4 as=4.56p ad=3.04p ps=26.28u pd=17.52u
XMNI1  mid            IN             nstack1        VSS  sg13_lv_nmos w=8u l=0.13u ng=2  as=3.04p ad=1.52p ps=17.52u pd=8.76u
* l = 0.85u sets the bow of the law at low current: shorter bends it
* down at ss_cold and longer bends it up at tt (w/l = 16, as the diode)
XMNS1  nstack1        VBN            VSS            VSS  sg13_lv_nmos w=13.6u l=0.85u ng=4 as=3.604p ad=2.584p ps=22.52u pd=15.12u
* Wire estimate only. The next stage's gates are the whole load, because an
* added capacitor made the law bow more
XCW1   mid            VSS            cparasitic c=2f

* ---- second stage ----------------------------------------------------------
XMPS2  pstack2        VBP            VDD            VDD  sg13_lv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XMPI2  OUT            mid            pstack2        VDD  sg13_lv_pmos w=16u l=0.13u ng=4 as=4.56p ad=3.04p ps=26.28u pd=17.52u
XMNI2  OUT            mid            nstack2        VSS  sg13_lv_nmos w=8u l=0.13u ng=2  as=3.04p ad=1.52p ps=17.52u pd=8.76u
XMNS2  nstack2        VBN            VSS            VSS  sg13_lv_nmos w=13.6u l=0.85u ng=4 as=3.604p ad=2.584p ps=22.52u pd=15.12u
XCW2   OUT            VSS            cparasitic c=2f

.ends delay_cell
