* ---------------------------------------------------------------------------
* delay_cell.sp   Current-starved double inverter, both edges starved
* ---------------------------------------------------------------------------

.subckt delay_cell VDD VSS IN OUT VBP VBN

* ---- first stage -----------------------------------------------------------
* w/l = 64 keeps VBP 0.3 V above ground at 212 uA (ss_cold). Four fingers
* halve the drain junction, whose charge dumps onto the output
XMPS1  pstack1        VBP            VDD            VDD  sg13_lv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
* 4u/2u carry 212 uA at small overdrive, so the starving devices set the
* current over the whole code range
XMPI1  mid            IN             pstack1        VDD  sg13_lv_pmos w=4u l=0.13u      as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNI1  mid            IN             nstack1        VSS  sg13_lv_nmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
* l = 0.85u sets the bow of the law at low current: shorter bends it
* down at ss_cold and longer bends it up at tt (w/l = 16, as the diode)
XMNS1  nstack1        VBN            VSS            VSS  sg13_lv_nmos w=13.6u l=0.85u ng=4 as=3.604p ad=2.584p ps=22.52u pd=15.12u
* Wire estimate only. The next stage's gates are the whole load, because an
* added capacitor made the law bow more

* ---- second stage ----------------------------------------------------------
XMPS2  pstack2        VBP            VDD            VDD  sg13_lv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XMPI2  OUT            mid            pstack2        VDD  sg13_lv_pmos w=4u l=0.13u      as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNI2  OUT            mid            nstack2        VSS  sg13_lv_nmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNS2  nstack2        VBN            VSS            VSS  sg13_lv_nmos w=13.6u l=0.85u ng=4 as=3.604p ad=2.584p ps=22.52u pd=15.12u

.ends delay_cell
