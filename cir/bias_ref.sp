* ---------------------------------------------------------------------------
* bias_ref.sp   Beta-multiplier current reference with start-up
* ---------------------------------------------------------------------------

.subckt bias_ref VDD VSS IBANK IFLOOR

* ---------------------------------------------------------------------------
* Core loop
* ---------------------------------------------------------------------------
* The rppd sits in the source of the K = 4 side and sets I_ref = 10 uA at tt.
* v(degen) is the reference voltage that the start-up bench reads.
XM1    gate_n  gate_n  VSS     VSS  sg13_lv_nmos w=8u  l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u   $ 1x side, long l against DIBL in the copies
XM2    gate_p  gate_n  degen   VSS  sg13_lv_nmos w=32u l=4u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u  $ K = 4, four XM1 fingers
XR1    degen   VSS     VSS          rppd         w=1u  l=37u                                            $ 37 sq trimmed for 10 uA at tt
XM3    gate_p  gate_p  VDD     VDD  sg13_lv_pmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  $ wide for low Vsg at ss_cold
XM4    gate_n  gate_p  VDD     VDD  sg13_lv_pmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  $ equal to XM3, 1:1 mirror

* ---------------------------------------------------------------------------
* Start-up leg
* ---------------------------------------------------------------------------
* With the loop off, gate_n is low, so XS1 pulls kick high and XS3 draws current from gate_p
* into gate_n. Once running, XS2 holds kick near VSS and XS1, gated by gate_n, bleeds only
* 0.1 to 0.65 uA over the corners.
XS1    kick    gate_n  VDD     VDD  sg13_lv_pmos w=0.5u l=20u    as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ weak, long l keeps the bleed under 1 uA
XS2    kick    gate_n  VSS     VSS  sg13_lv_nmos w=1u   l=2u     as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ sinks several times the bleed once running
XS3    gate_p  kick    gate_n  VSS  sg13_lv_nmos w=1u   l=0.5u   as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ kick device, off with kick at VSS

* ---------------------------------------------------------------------------
* Output copies
* ---------------------------------------------------------------------------
* The copies sit outside the loop so that no load hangs on its nodes.
XM5    IBANK   gate_n  VSS     VSS  sg13_lv_nmos w=8u  l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u   $ equal to XM1, sinks 10 uA
XM6    IFLOOR  gate_p  VDD     VDD  sg13_lv_pmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  $ equal to XM3, sources 10 uA

.ends bias_ref
