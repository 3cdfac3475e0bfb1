* ---------------------------------------------------------------------------
* delay_cell.sp   Current-starved double inverter, both edges starved
* ---------------------------------------------------------------------------

.subckt delay_cell VDD VSS IN OUT VBP VBN

* ---- first stage -----------------------------------------------------------
* w/l = 64 keeps VBP 0.3 V above ground at 212 uA (ss_cold). Four fingers
* halve the drain junction, whose charge dumps onto the output
XMPS1  pstack1        VBP            VDD            VDD  sg13_lv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
* The next stage switches when the input device that turns off can no longer
* carry the starved current, and that point moves with the device's overdrive.
* 24u/12u keep the overdrive small at IFIX, and their gates are most of the
* stage load, so the charge to the switching point hardly moves with current
XMPI1  mid            IN             pstack1        VDD  sg13_lv_pmos w=24u l=0.13u ng=6 as=6.08p ad=4.56p ps=35.04u pd=26.28u
XMNI1  mid            IN             nstack1        VSS  sg13_lv_nmos w=12u l=0.13u ng=3 as=3.04p ad=3.04p ps=17.52u pd=17.52u
* w/l = 16 as the diode. A longer or wider device adds drain junction on
* nstack, whose charge dumps onto the output when the input turns on
XMNS1  nstack1        VBN            VSS            VSS  sg13_lv_nmos w=13.6u l=0.85u ng=4 as=3.604p ad=2.584p ps=22.52u pd=15.12u

* ---- second stage ----------------------------------------------------------
XMPS2  pstack2        VBP            VDD            VDD  sg13_lv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XMPI2  OUT            mid            pstack2        VDD  sg13_lv_pmos w=24u l=0.13u ng=6 as=6.08p ad=4.56p ps=35.04u pd=26.28u
XMNI2  OUT            mid            nstack2        VSS  sg13_lv_nmos w=12u l=0.13u ng=3 as=3.04p ad=3.04p ps=17.52u pd=17.52u
XMNS2  nstack2        VBN            VSS            VSS  sg13_lv_nmos w=13.6u l=0.85u ng=4 as=3.604p ad=2.584p ps=22.52u pd=15.12u

.ends delay_cell
