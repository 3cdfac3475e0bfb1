* ---------------------------------------------------------------------------
* delay_branch.sp   Bias leg, start NAND and sense inverter of a branch
* ---------------------------------------------------------------------------
* delay_gen.sp places each of these once in both branches. The cell benches
* include this file to drive and bias a delay_cell as the generator does.

* ---- bias leg ----------------------------------------------------------------
* diode, mirror and PMOS diode equal the cells' starving devices (1:1)
.subckt branch_bias VDD VSS IIN VBP
XND    IIN   IIN   VSS  VSS  sg13_lv_nmos w=13.6u l=0.85u ng=4 as=3.604p ad=2.584p ps=22.52u pd=15.12u
XNM    VBP   IIN   VSS  VSS  sg13_lv_nmos w=13.6u l=0.85u ng=4 as=3.604p ad=2.584p ps=22.52u pd=15.12u
XPD    VBP   VBP   VDD  VDD  sg13_lv_pmos w=32u   l=0.5u  ng=4 as=8.48p  ad=6.08p  ps=50.12u pd=33.52u
* 600 fF on each bias node holds it against the kicks of the starving
* devices' drains, which would otherwise speed the next cell
XCN    IIN   VSS   cap_cmim w=20u l=20u
XCP    VDD   VBP   cap_cmim w=20u l=20u
.ends branch_bias

* ---- start NAND ----------------------------------------------------------------
* 8u because a slow edge into the cell's large input devices moved the delay law
* with the supply. LOOP drives the upper NMOS, LAUNCH the lower one.
.subckt branch_start VDD VSS LOOP LAUNCH OUT
XPA    OUT   LOOP    VDD   VDD  sg13_lv_pmos w=8u l=0.13u ng=2 as=3.04p ad=1.52p ps=17.52u pd=8.76u
XPB    OUT   LAUNCH  VDD   VDD  sg13_lv_pmos w=8u l=0.13u ng=2 as=3.04p ad=1.52p ps=17.52u pd=8.76u
XNA    OUT   LOOP    stack VSS  sg13_lv_nmos w=8u l=0.13u ng=2 as=3.04p ad=1.52p ps=17.52u pd=8.76u
XNB    stack LAUNCH  VSS   VSS  sg13_lv_nmos w=8u l=0.13u ng=2 as=3.04p ad=1.52p ps=17.52u pd=8.76u
.ends branch_start

* ---- sense inverter ------------------------------------------------------------
* 2u/1u loads the cell output lightly
.subckt branch_sense VDD VSS IN OUT
XP     OUT   IN   VDD  VDD  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN     OUT   IN   VSS  VSS  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends branch_sense
