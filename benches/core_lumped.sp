Auclane row core with lumped lines: generator widths, test ring and divider
* ---------------------------------------------------------------------------
* core_lumped.sp   Row core with each line lumped, for command benches
* ---------------------------------------------------------------------------
* The bench sets code, ring, controller, enable_at, max_step, stop, edges and
* first_edge ahead of the deck. The run halts at rising edge number edges of
* GATE_DELAY_E (gates), RING_OUT (ring) or DIV_OUT (controller), and stop only
* bounds it.
.include $ROOT/cir/row_core.sp
.include $ROOT/benches/test_ctrl_cosim.sp

.csparam ring_cs       = 'ring'
.csparam controller_cs = 'controller'
.csparam max_step_cs   = 'max_step'
.csparam stop_cs       = 'stop'
.csparam edges_cs      = 'edges'
.csparam first_edge_cs = 'first_edge'
.csparam vsupply       = 'vdd'

* ---- supply and pins ----------------------------------------------------------
Vdd    vdd   0 {vdd}
Vgate  gsrc  0 pulse(0 {vdd * (1 - ring)} 2n 100p 100p {0.5 / fgate - 100p} {1 / fgate})
Rgate  gsrc  gate_in 50
Vten   tsrc  0 pwl(0 0 {enable_at} 0 {enable_at + 100p} {vdd * ring})
Rten   tsrc  test_en 50

* ---- width code through 50 ohm ----------------------------------------------------
Vw0    w0s   0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
Rw0    w0s   w0 50
Vw1    w1s   0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Rw1    w1s   w1 50
Vw2    w2s   0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Rw2    w2s   w2 50
Vw3    w3s   0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Rw3    w3s   w3 50
Vw4    w4s   0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
Rw4    w4s   w4 50
Vw5    w5s   0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
Rw5    w5s   w5 50

* ---- row core and loads -----------------------------------------------------------
* Each driver carries its whole line and ten tap inputs (54 fF each, between the
* 51.8 and 55.6 fF of the tap_cin bench)
* as one capacitor, because the drivers hold both lines low in ring mode. With the
* controller, its ring_en closes the ring and its clock input loads RING_OUT.
.param c_row = '10 * (k_wire * (ca_tm2 * w_line * 1e6 + 2 * cf_tm2) * l_seg * 1e6 + (floor(l_seg / pitch) - 1) * c_pixel) + 10 * 54f'
XCLG   line_g   0 cparasitic c='c_row'
XCLD   line_d   0 cparasitic c='c_row'
.if (controller == 1)
Vrst   rsrc  0 pwl(0 {vdd} 2n {vdd} 2.1n 0 5n 0 5.1n {vdd})
Rrst   rsrc  rst_n 50
XCORE  vdd 0 gate_in w0 w1 w2 w3 w4 w5 ring_en ring_out line_g line_d  row_core
XCTRL  0 ring_out rst_n test_en ring_en div_out done  test_ctrl_cosim
.else
XCORE  vdd 0 gate_in w0 w1 w2 w3 w4 w5 test_en ring_out line_g line_d  row_core
XCRING ring_out 0 cparasitic c=5f
.endif

.control
let half = 0.5 * vsupply
let last = edges_cs + 0
let first = first_edge_cs + 0
let rises = 0
if controller_cs > 0
  save v(ring_out) v(div_out) v(ring_en) v(done)
  set watch = div_out
else
  if ring_cs > 0
    save v(ring_out)
    set watch = ring_out
  else
    save v(xcore.gate_e) v(xcore.gate_delay_e)
    set watch = xcore.gate_delay_e
  end
end

* ---- run to the last edge needed ------------------------------------------------
* Each stop is a breakpoint, and resume goes on with the same transient. A resume
* after the run has reached its stop time would start it again, so every resume
* is guarded.
stop when v($watch) < $&half
tran 5p $&stop_cs 0 $&max_step_cs
while rises < last
  if vecmax(time) ge 0.999999 * stop_cs
    break
  end
  delete all
  stop when v($watch) > $&half
  resume
  if vecmax(time) ge 0.999999 * stop_cs
    break
  end
  let rises = rises + 1
  if rises < last
    delete all
    stop when v($watch) < $&half
    resume
  end
end
delete all

* ---- divider waveforms --------------------------------------------------------------
if controller_cs > 0
  set wr_singlescale
  set wr_vecnames
  wrdata core_lumped.dat v(ring_out) v(div_out) v(ring_en) v(done)
end

* ---- ring period ----------------------------------------------------------------------
if controller_cs = 0 & ring_cs > 0
  let t_first = -1
  let t_last = -1
  meas tran t_first when v(ring_out) = $&half rise=$&first
  meas tran t_last when v(ring_out) = $&half rise=$&last
  if t_first lt 0 | t_last lt 0
    echo "core_lumped: the ring did not run"
    quit 1
  end
  let period_ps = (t_last - t_first) / (last - first) * 1e12
  echo "ring_period_ps = $&period_ps"
end

* ---- generator width ------------------------------------------------------------------
* The width is that of gate number edges, because the first gate from the operating
* point is about 30 ps shorter at W = 63 than every later one at 25 MHz (tt).
if ring_cs = 0
  let t_fast = -1
  let t_delay = -1
  meas tran t_fast when v(xcore.gate_e) = $&half rise=$&last
  meas tran t_delay when v(xcore.gate_delay_e) = $&half rise=$&last
  if t_fast lt 0 | t_delay lt 0
    echo "core_lumped: no gate"
    quit 1
  end
  let width_ps = (t_delay - t_fast) * 1e12
  echo "generator_width_ps = $&width_ps"
end
rusage time
.endc
.end
