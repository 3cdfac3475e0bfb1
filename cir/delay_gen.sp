* ---------------------------------------------------------------------------
* delay_gen.sp   Gate-width generator from two starved delay lines
* ---------------------------------------------------------------------------

.subckt delay_gen VDD VSS GATE_IN ICODE IFIX TEST_EN GATE_E GATE_DELAY_E RING_OUT

* ---- input and test-enable buffers -----------------------------------------
* 2:1 PMOS to NMOS throughout the logic, for a mid-rail threshold. The second
* input inverter drives the two launch NANDs
XPIN1  gate_in_n      GATE_IN        VDD            VDD  sg13_lv_pmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNIN1  gate_in_n      GATE_IN        VSS            VSS  sg13_lv_nmos w=1u l=0.13u      as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPIN2  gate_buf       gate_in_n      VDD            VDD  sg13_lv_pmos w=4u l=0.13u      as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNIN2  gate_buf       gate_in_n      VSS            VSS  sg13_lv_nmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPTE1  test_en_n      TEST_EN        VDD            VDD  sg13_lv_pmos w=1u l=0.13u      as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNTE1  test_en_n      TEST_EN        VSS            VSS  sg13_lv_nmos w=0.5u l=0.13u      as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPTE2  test_en_buf    test_en_n      VDD            VDD  sg13_lv_pmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNTE2  test_en_buf    test_en_n      VSS            VSS  sg13_lv_nmos w=1u l=0.13u      as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- fast branch bias ------------------------------------------------------
* diode, mirror and PMOS diode equal the cells' starving devices (1:1)
XNDF   IFIX           IFIX           VSS            VSS  sg13_lv_nmos w=13.6u l=0.85u ng=4 as=3.604p ad=2.584p ps=22.52u pd=15.12u
XNMF   vbp_fast       IFIX           VSS            VSS  sg13_lv_nmos w=13.6u l=0.85u ng=4 as=3.604p ad=2.584p ps=22.52u pd=15.12u
XPDF   vbp_fast       vbp_fast       VDD            VDD  sg13_lv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
* 600 fF on each bias node holds it against the kicks of the starving
* devices' drains, which would otherwise speed the next cell
XCNF   IFIX           VSS            cap_cmim w=20u l=20u
XCPF   VDD            vbp_fast       cap_cmim w=20u l=20u

* ---- fast branch launch ----------------------------------------------------
* The fast branch has the same three NANDs as the delayed one, with its ring
* input tied low, so the launch path adds no offset to the width. The start
* NANDs are 8u because a slow edge into the cell's large input devices moved
* the delay law with the supply
XPAGF  launch_fast    test_en_n      VDD            VDD  sg13_lv_pmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPBGF  launch_fast    gate_buf       VDD            VDD  sg13_lv_pmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNAGF  launch_fast    test_en_n      launch_fast_x  VSS  sg13_lv_nmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNBGF  launch_fast_x  gate_buf       VSS            VSS  sg13_lv_nmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPALF  loop_fast      VSS            VDD            VDD  sg13_lv_pmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPBLF  loop_fast      ring_fast      VDD            VDD  sg13_lv_pmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNALF  loop_fast      VSS            loop_fast_x    VSS  sg13_lv_nmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNBLF  loop_fast_x    ring_fast      VSS            VSS  sg13_lv_nmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPASF  fast0          loop_fast      VDD            VDD  sg13_lv_pmos w=8u l=0.13u ng=2 as=3.04p ad=1.52p ps=17.52u pd=8.76u
XPBSF  fast0          launch_fast    VDD            VDD  sg13_lv_pmos w=8u l=0.13u ng=2 as=3.04p ad=1.52p ps=17.52u pd=8.76u
XNASF  fast0          loop_fast      start_fast_x   VSS  sg13_lv_nmos w=8u l=0.13u ng=2 as=3.04p ad=1.52p ps=17.52u pd=8.76u
XNBSF  start_fast_x   launch_fast    VSS            VSS  sg13_lv_nmos w=8u l=0.13u ng=2 as=3.04p ad=1.52p ps=17.52u pd=8.76u

* ---- fast branch cells -----------------------------------------------------
* One cell sets the width. The second cell sits only in the ring's return path
* and mirrors the delayed branch's, for equal loads and bias kicks
XF1    VDD VSS fast0      fast1      vbp_fast IFIX delay_cell
XFR    VDD VSS back_fast  ring_fast  vbp_fast IFIX delay_cell

* ---- fast branch output ----------------------------------------------------
* 2u/1u sense inverters load the cell output lightly
* Three inverters square up the slow starved edge, so GATE_E and GATE_DELAY_E
* leave with the same edges. The NOR holds the output low in ring mode
XPSAF  sense_fast     fast1          VDD            VDD  sg13_lv_pmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNSAF  sense_fast     fast1          VSS            VSS  sg13_lv_nmos w=1u l=0.13u      as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPSBF  square_fast    sense_fast     VDD            VDD  sg13_lv_pmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNSBF  square_fast    sense_fast     VSS            VSS  sg13_lv_nmos w=1u l=0.13u      as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPBKF  back_fast      square_fast    VDD            VDD  sg13_lv_pmos w=4u l=0.13u      as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNBKF  back_fast      square_fast    VSS            VSS  sg13_lv_nmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPAOF  fast_out_x     back_fast      VDD            VDD  sg13_lv_pmos w=4u l=0.13u      as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPBOF  GATE_E         test_en_buf    fast_out_x     VDD  sg13_lv_pmos w=4u l=0.13u      as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNAOF  GATE_E         back_fast      VSS            VSS  sg13_lv_nmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNBOF  GATE_E         test_en_buf    VSS            VSS  sg13_lv_nmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
* dummy of the ring output buffer, for equal load on back_fast
XPRF   ring_dummy     back_fast      VDD            VDD  sg13_lv_pmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNRF   ring_dummy     back_fast      VSS            VSS  sg13_lv_nmos w=1u l=0.13u      as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- delay branch bias -----------------------------------------------------
XNDD   ICODE          ICODE          VSS            VSS  sg13_lv_nmos w=13.6u l=0.85u ng=4 as=3.604p ad=2.584p ps=22.52u pd=15.12u
XNMD   vbp_delay      ICODE          VSS            VSS  sg13_lv_nmos w=13.6u l=0.85u ng=4 as=3.604p ad=2.584p ps=22.52u pd=15.12u
XPDD   vbp_delay      vbp_delay      VDD            VDD  sg13_lv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XCND   ICODE          VSS            cap_cmim w=20u l=20u
XCPD   VDD            vbp_delay      cap_cmim w=20u l=20u

* ---- delay branch launch ---------------------------------------------------
XPAGD  launch_delay   test_en_n      VDD            VDD  sg13_lv_pmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPBGD  launch_delay   gate_buf       VDD            VDD  sg13_lv_pmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNAGD  launch_delay   test_en_n      launch_delay_x VSS  sg13_lv_nmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNBGD  launch_delay_x gate_buf       VSS            VSS  sg13_lv_nmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPALD  loop_delay     test_en_buf    VDD            VDD  sg13_lv_pmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPBLD  loop_delay     ring_back      VDD            VDD  sg13_lv_pmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNALD  loop_delay     test_en_buf    loop_delay_x   VSS  sg13_lv_nmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNBLD  loop_delay_x   ring_back      VSS            VSS  sg13_lv_nmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPASD  delay0         loop_delay     VDD            VDD  sg13_lv_pmos w=8u l=0.13u ng=2 as=3.04p ad=1.52p ps=17.52u pd=8.76u
XPBSD  delay0         launch_delay   VDD            VDD  sg13_lv_pmos w=8u l=0.13u ng=2 as=3.04p ad=1.52p ps=17.52u pd=8.76u
XNASD  delay0         loop_delay     start_delay_x  VSS  sg13_lv_nmos w=8u l=0.13u ng=2 as=3.04p ad=1.52p ps=17.52u pd=8.76u
XNBSD  start_delay_x  launch_delay   VSS            VSS  sg13_lv_nmos w=8u l=0.13u ng=2 as=3.04p ad=1.52p ps=17.52u pd=8.76u

* ---- delay branch cells ----------------------------------------------------
* A ring of the width cell alone reverses each stage before its output reaches
* the rail, so the period stops following the cell's law. The return cell
* gives every node a whole cell delay to settle, and the ring period is
* 2 (2 t_cell + t_loop)
XD1    VDD VSS delay0      delay1     vbp_delay ICODE delay_cell
XDR    VDD VSS back_delay  ring_back  vbp_delay ICODE delay_cell

* ---- delay branch output ---------------------------------------------------
XPSAD  sense_delay    delay1         VDD            VDD  sg13_lv_pmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNSAD  sense_delay    delay1         VSS            VSS  sg13_lv_nmos w=1u l=0.13u      as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPSBD  square_delay   sense_delay    VDD            VDD  sg13_lv_pmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNSBD  square_delay   sense_delay    VSS            VSS  sg13_lv_nmos w=1u l=0.13u      as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPBKD  back_delay     square_delay   VDD            VDD  sg13_lv_pmos w=4u l=0.13u      as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNBKD  back_delay     square_delay   VSS            VSS  sg13_lv_nmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPAOD  delay_out_x    back_delay     VDD            VDD  sg13_lv_pmos w=4u l=0.13u      as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPBOD  GATE_DELAY_E   test_en_buf    delay_out_x    VDD  sg13_lv_pmos w=4u l=0.13u      as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNAOD  GATE_DELAY_E   back_delay     VSS            VSS  sg13_lv_nmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNBOD  GATE_DELAY_E   test_en_buf    VSS            VSS  sg13_lv_nmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPRD   RING_OUT       back_delay     VDD            VDD  sg13_lv_pmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNRD   RING_OUT       back_delay     VSS            VSS  sg13_lv_nmos w=1u l=0.13u      as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends delay_gen
