* ---------------------------------------------------------------------------
* row_driver.sp   Row line driver, current-limited rise, fast fall
* ---------------------------------------------------------------------------

.subckt row_driver VDD VSS IN OUT ISLEW

* ---------------------------------------------------------------------------
* Pre-driver
* ---------------------------------------------------------------------------
XP1   N1 IN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ light load on the delay generator
XN1   N1 IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2   N2 N1 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u     $ taper of 3
XN2   N2 N1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XP3   N3 N2 VDD VDD sg13_lv_pmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u   $ drives 160u of output gates
XN3   N3 N2 VSS VSS sg13_lv_nmos w=9u l=0.13u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u

* ---------------------------------------------------------------------------
* Current source bias
* ---------------------------------------------------------------------------
* ISLEW is sunk by slew_bias. The cap holds the gate while the source
* drain swings at each edge. Without it the gate is kicked down by about
* 0.1 V, which raises the slope by a third.
XMDI  ISLEW ISLEW VDD VDD sg13_lv_pmos w=21u l=1.4u ng=7 as=4.44p ad=4.44p ps=26.96u pd=26.96u $ 29.4 um^2 at 1.4 times the overdrive of l = 0.7u, half the current mismatch
XCD   ISLEW VDD cap_cmim w=60u l=60u                                                          $ 5.4 pF, kick about 40 mV at tt

* ---------------------------------------------------------------------------
* Output stage
* ---------------------------------------------------------------------------
XMSRC S   ISLEW VDD VDD sg13_lv_pmos w=420u l=1.4u ng=140 as=80.7p ad=79.8p ps=479.8u pd=473.2u $ 140 fingers of the MDI finger, 20 x ISLEW
XMSW  OUT N3    S   VDD sg13_lv_pmos w=120u l=0.13u ng=24 as=24.3p ad=22.8p ps=139.72u pd=129.12u $ keeps MSRC saturated to mid-swing at ss_cold
XMNO  OUT N3    VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u    $ 80-20 fall near 0.2 of the rise

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
XCWN1 N1    VSS cparasitic c=2f
XCWN2 N2    VSS cparasitic c=4f
XCWN3 N3    VSS cparasitic c=15f
XCWS  S     VSS cparasitic c=20f
XCWI  ISLEW VSS cparasitic c=5f

.ends row_driver
