* ---------------------------------------------------------------------------
* row_driver.sp   Row line driver, current-limited rise, fast fall
* ---------------------------------------------------------------------------

.subckt row_driver VDD VSS IN OUT ISLEW

* ---------------------------------------------------------------------------
* Pre-driver
* ---------------------------------------------------------------------------
XP1   N1 IN VDD VDD sg13_lv_pmos w=2u  l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ light load on the delay generator
XN1   N1 IN VSS VSS sg13_lv_nmos w=1u  l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XP2   N2 N1 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2  as=4.08p  ad=2.28p  ps=25.36u pd=12.76u  $ taper of 6
XN2   N2 N1 VSS VSS sg13_lv_nmos w=6u  l=0.13u ng=1  as=2.04p  ad=2.04p  ps=12.68u pd=12.68u
XP3   N3 N2 VDD VDD sg13_lv_pmos w=76u l=0.13u ng=16 as=15.87p ad=14.44p ps=92.18u pd=82.08u  $ drives 700u of output gates
XN3   N3 N2 VSS VSS sg13_lv_nmos w=38u l=0.13u ng=8  as=8.65p  ad=7.22p  ps=51.14u pd=41.04u

* ---------------------------------------------------------------------------
* Current source bias
* ---------------------------------------------------------------------------
* ISLEW is sunk by slew_bias. At each rising edge MSRC leaves deep triode, and
* the channel charge it gives up kicks the shared gate down, which raises the
* current. The hold capacitor keeps the kick near 43 mV at tt. It is split in
* two because one MIM device may not exceed 5625 um^2.
XMDI  ISLEW ISLEW VDD VDD sg13_lv_pmos w=38u l=0.7u ng=19 as=7.52p ad=7.52p ps=47.52u pd=47.52u  $ 19 fingers of 2u/0.7u, 26.6 um^2 for the current match
XCD1  ISLEW VDD cap_cmim w=70u l=70u                                                          $ 7.35 pF
XCD2  ISLEW VDD cap_cmim w=70u l=70u                                                          $ 7.35 pF

* ---------------------------------------------------------------------------
* Output stage
* ---------------------------------------------------------------------------
* MSRC is l = 0.7u, not 1.4u. At 1.4u the charge that S dumps into the line
* when MSW closes stepped the near end to mid-swing, so tap 1 crossed on the
* step. MSW has its own n-well tied to S. With the well at VDD its body effect
* left it near threshold at ss_cold, and its drop collapsed during the taps'
* crossings.
XMSRC S   ISLEW VDD VDD sg13_lv_pmos w=1064u l=0.7u ng=532 as=202.8p ad=202.2p ps=1270.8u pd=1266.2u $ 532 fingers, 28 x ISLEW for 1.5 V/ns at tt
XMSW  OUT N3    S   S   sg13_lv_pmos w=620u  l=0.13u ng=124 as=119.3p ad=117.8p ps=677.72u pd=667.12u $ keeps MSRC saturated past tap 1's crossing at ss_cold and ss_hot
XMNO  OUT N3    VSS VSS sg13_lv_nmos w=80u   l=0.13u ng=16  as=16.7p  ad=15.2p  ps=96.68u  pd=86.08u  $ 80-20 fall near 0.2 of the rise

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
XCWN1 N1    VSS cparasitic c=2f
XCWN2 N2    VSS cparasitic c=4f
XCWN3 N3    VSS cparasitic c=30f
XCWS  S     VSS cparasitic c=40f
XCWW  S     VSS cparasitic c=150f    $ MSW's n-well to substrate
XCWI  ISLEW VSS cparasitic c=10f

.ends row_driver
