* ---------------------------------------------------------------------------
* test_ctrl_cosim.sp   test_ctrl in ngspice through d_cosim
* ---------------------------------------------------------------------------
* The bench compiles rtl/test_ctrl.sv into test_ctrl.vvp in the folder where ngspice
* runs. sim_args names it from there, because ngspice lowers the case of every netlist
* line, sim_args too, and Icarus then finds no file and the outputs never move.
* Both bridges take their levels from the deck's vdd.

.subckt test_ctrl_cosim VSS CLK_RING RST_N TEST_EN RING_EN DIV_OUT DONE

* ---- input pins --------------------------------------------------------
* Both thresholds sit at half the supply, so that no input passes through x. An x
* on CLK_RING would count as a rising edge twice.
XCCLK  CLK_RING VSS cparasitic c=5f
Ain    [CLK_RING RST_N TEST_EN] [d_clk d_rst_n d_test_en] ctrl_in
.model ctrl_in adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=10p fall_delay=10p)

* ---- logic -------------------------------------------------------------
* XSPICE defaults every bridge and the d_cosim output to 1 ns. 150 ps stands for a
* kit flip-flop's clock-to-output. d_cosim keeps its input and output order from the
* module's port list, and ngspice loads ivlng.so, ivlng.vpi and libvvp.so from its
* own library folder.
Alogic [d_clk d_rst_n d_test_en] [d_ring_en d_div_out d_done] ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["test_ctrl.vvp"] delay=150p

* ---- output pins -------------------------------------------------------
Aout   [d_ring_en d_div_out d_done] [ring_en_s div_out_s done_s] ctrl_out
.model ctrl_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5 * vdd} t_rise=100p t_fall=100p)
Rring  ring_en_s RING_EN 50
Rdiv   div_out_s DIV_OUT 50
Rdone  done_s    DONE    50

.ends test_ctrl_cosim
