* ---------------------------------------------------------------------------
* delay_gen.sp   Gate-width generator from two starved delay lines
* ---------------------------------------------------------------------------
* The bias legs, start NANDs and sense inverters are in delay_branch.sp.
.include delay_branch.sp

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
XBF    VDD VSS IFIX vbp_fast                  branch_bias

* ---- fast branch launch ----------------------------------------------------
* The fast branch has the same three NANDs as the delayed one, with its ring
* input tied low, so the launch path adds no offset to the width
XPAGF  launch_fast    test_en_n      VDD            VDD  sg13_lv_pmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPBGF  launch_fast    gate_buf       VDD            VDD  sg13_lv_pmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNAGF  launch_fast    test_en_n      launch_fast_x  VSS  sg13_lv_nmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNBGF  launch_fast_x  gate_buf       VSS            VSS  sg13_lv_nmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPALF  loop_fast      VSS            VDD            VDD  sg13_lv_pmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPBLF  loop_fast      ring_fast      VDD            VDD  sg13_lv_pmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNALF  loop_fast      VSS            loop_fast_x    VSS  sg13_lv_nmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNBLF  loop_fast_x    ring_fast      VSS            VSS  sg13_lv_nmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTF   VDD VSS loop_fast launch_fast fast0    branch_start

* ---- fast branch cells -----------------------------------------------------
* One cell sets the width. The second cell sits only in the ring's return path
* and mirrors the delayed branch's, for equal loads and bias kicks
XF1    VDD VSS fast0      fast1      vbp_fast IFIX delay_cell
XFR    VDD VSS back_fast  ring_fast  vbp_fast IFIX delay_cell

* ---- fast branch output ----------------------------------------------------
* Three inverters square up the slow starved edge, so GATE_E and GATE_DELAY_E
* leave with the same edges. The NOR holds the output low in ring mode
XSNF   VDD VSS fast1 sense_fast               branch_sense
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
XBD    VDD VSS ICODE vbp_delay                branch_bias

* ---- delay branch launch ---------------------------------------------------
XPAGD  launch_delay   test_en_n      VDD            VDD  sg13_lv_pmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPBGD  launch_delay   gate_buf       VDD            VDD  sg13_lv_pmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNAGD  launch_delay   test_en_n      launch_delay_x VSS  sg13_lv_nmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNBGD  launch_delay_x gate_buf       VSS            VSS  sg13_lv_nmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPALD  loop_delay     test_en_buf    VDD            VDD  sg13_lv_pmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPBLD  loop_delay     ring_back      VDD            VDD  sg13_lv_pmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNALD  loop_delay     test_en_buf    loop_delay_x   VSS  sg13_lv_nmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNBLD  loop_delay_x   ring_back      VSS            VSS  sg13_lv_nmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSTD   VDD VSS loop_delay launch_delay delay0 branch_start

* ---- delay branch cells ----------------------------------------------------
* A ring of the width cell alone reverses each stage before its output reaches
* the rail, so the period stops following the cell's law. The return cell
* gives every node a whole cell delay to settle, and the ring period is
* 2 (2 t_cell + t_loop)
XD1    VDD VSS delay0      delay1     vbp_delay ICODE delay_cell
XDR    VDD VSS back_delay  ring_back  vbp_delay ICODE delay_cell

* ---- delay branch output ---------------------------------------------------
XSND   VDD VSS delay1 sense_delay             branch_sense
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
