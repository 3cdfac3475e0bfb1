# Auclane

Auclane is a row-gating IP for time-gated SPAD image sensors on IHP SG13G2. It turns one
GATE_IN edge into a gate of 300 ps to 1 ns (code-programmable, 6 bits) that reaches every
pixel of a 13 mm row with the same width and timing. A gate is the time between two rising
edges, GATE and GATE_DELAY. Both leave matched slope-controlled drivers and run on two
shielded 2 um TopMetal2 lines. Each tap receives them through inverters whose switching point
falls along the row, so the far taps fire as early as the near ones despite the line's RC
delay. The core uses sg13_lv devices at 1.2 V and is specified from 1.08 V to 1.32 V and
from -20 C to 85 C.

## 1. Block diagram

Every bias current comes from one reference. The blocks are hand-written SPICE subcircuits in
`cir/`, one a file.

```
           W5..W0                                TEST_EN
              |                                     |
 bias_ref --IBANK--> code_bank --ICODE, IFIX--> delay_gen --RING_OUT
   |                                GATE_IN -->     |  |
   +--IFLOOR--> slew_bias                   GATE_E  |  | GATE_DELAY_E
                  |  ISLEW_G, ISLEW_GD              v  v
                  +-------------------------> row_driver x 2
                                                    |  |
        GATE line   ==[row_segment x 10, 1.3 mm each, VSS shield between]==
        GDLY line   ==[                                                  ]==
                         |tap 1     |tap 2   ...     |tap 10
                       tap_rx     tap_rx           tap_rx
                         |          |                |
                       GPIX1      GPIX2            GPIX10
```

## 2. Results

The table gives the row's figures from the `signoff run signoff/auclane.toml` of `.ci/run` in a
clean clone of commit ec93d9e on 2026-12-21, at each of the five locked corners. The reference,
the code bank and the delay generator are simulated from their drawn layouts (`layout/core.py`),
as Magic extracts them with their parallel fingers merged (section 2.1). The slew bias, the
drivers, the lines and the taps are schematics with estimated wire loads. The limits are the
specification's, and rows marked own are the project's.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Far-tap width, W = 0 (ps) | at most 300 (own, 120 to 250) | 157.6 | 241.6 | 148.0 | 168.5 | 120.5 |
| Far-tap width, W = 63 (ps) | at least 1000 (own, 1200 to 4500) | 2733 | 4068 | 2639 | 2699 | 2043 |
| Leading-edge skew, 10 taps (ps) | at most 100 | 25.5 | 10.4 | 49.5 | 1.4 | 3.2 |
| Width spread, 10 taps, no mismatch (ps) | at most 30 | 0.21 | 0.42 | 0.44 | 0.07 | 0.24 |
| Width spread, 10 taps, mismatch, W = 0 and 63, worst of 4 samples (ps) | own, at most 30 | 10.2 | 16.9 | | | |
| Width spread, 10 taps, mismatch, W = 16, worst of 4 samples (ps) | own, at most 30 | 10.2 | 16.5 | | | |
| Receiver pair's width sigma, 40 pairs a size, worse of 2 samples (ps) | own, at most 4 | 2.55 | 3.48 | 3.99 | 1.62 | 1.76 |
| Receiver's own width offset, two-ramp deck (ps) | own, within 5 | +1.3 | -1.6 | -1.8 | +2.1 | +2.5 |
| Pulses a GATE_IN period at any tap | own, exactly 1 | 1 | 1 | 1 | 1 | 1 |
| Taps gated, fewest of both codes | 10 | 10 | 10 | 10 | 10 | 10 |
| GATE line slope at tap 10 (V/ns) | none | 1.79 | 0.74 | 0.96 | 3.53 | 3.46 |
| Slope at tap 1 against tap 10, each about its switching point (%) | own, at most 3 | 31.8 | 3.6 | 24.2 | 30.0 | 34.5 |
| Reference settling after the ramp (ns) | at most 1000 | 0 | 0 | 0 | 0 | 0 |
| Reference start from the held-off state (ns) | own, at most 1000 | 64.8 | 36.9 | 12.1 | 87.1 | 61.2 |
| Last tap's pulse end before GATE_IN falls, 10 ns high and low (ps) | own, at least 0 | 5273 | 2732 | 4458 | 5816 | 6540 |
| Delay-law ratio at W = 0, within 5 % of tt | own, 0.1510 to 0.1669 | 0.1589 | 0.1694 | 0.1572 | 0.1682 | 0.1568 |
| Delay-law ratio at W = 16, within 5 % of tt | own, 0.2797 to 0.3091 | 0.2941 | 0.3104 | 0.2885 | 0.3099 | 0.2911 |

The row draws 2.38 mW at tt, 1.2 V and 25 MHz gating (limit 4 mW). The slew legs took 0.59 mW of
it in the driver's design run at tt.

The model, the tester procedure and the delay cell have benches of their own. The table below
gives their figures from the same clean-clone run, with the drawn core extracted and the rest
schematic. The widths are compared on the lumped far-tap circuit at W = 0, 16 (the code nearest
300 ps at tt) and 63.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Model width error, worst of three codes (%) | at most 10 | 1.16 | 2.40 | 1.94 | 1.69 | 1.13 |
| Tester prediction error, worst code (%) | at most 15 | 5.1 | 2.6 | 8.1 | 3.2 | 5.7 |
| Delay cell's NMOS- over PMOS-starved delay | own, 1.0 to 1.5 | 1.21 | 1.14 | 1.17 | 1.23 | 1.21 |
| Model jitter estimate at W = 0 / W = 16 (ps) | none | 0.61 / 0.75 | 1.03 / 1.23 | 0.78 / 0.90 | 0.56 / 0.70 | 0.40 / 0.50 |

The receiver passes GATE and GATE_DELAY through the same line inverter and five inverters to a
pass gate: GPIX follows the GATE chain while the GATE_DELAY chain is low and is pulled low while
it is high, so it holds no state and stays low whenever GATE is low. Its own addition to the
width is within 2.5 ps at every corner, so the shortest gate is the generator's own, which the
test ring sees. The bank's base of 11 units and fixed group of 109 units put W = 0 between
120.5 ps (ff_hot) and 241.6 ps (ss_cold), inside the 120 to 250 ps range with under 1 % to spare
at ff_hot (`doc/notes/bank-shortest-gate-band.md`). The largest code step at tt is the last one
(W = 62 to 63), 9.3 % of the width; near W = 0 and W = 16 a step is 4.3 % and 3.8 %.

The line's edge at the taps is three times faster than on the first row (1.79 V/ns at tap 10 at
tt). Each tap's line inverters have 2.5 um^2 of PMOS and 8 um^2 of NMOS gate, alike at every
tap, with the taps set apart by length. In the pair bench, 40 receiver pairs at tap 1's sizes and
40 at tap 10's, each its own mismatch draw, are timed on the slope of their own tap, which the
bench measures first on both drivers and their full lines at the same corner. The pair's width
sigma is 1.3 to 4.0 ps over the ten samples, with 3.99 ps at ss_hot, where the line rises at
0.72 V/ns at tap 1 (`doc/notes/rx-pair-sigma-slow-edge.md`). The whole row's four mismatch
samples give a tap-to-tap spread of 7.1 to 10.2 ps at tt and 13.3 to 16.9 ps at ss_cold, under the
30 ps limit in every sample and under the 20 ps aim at W = 16.

Mismatch at the 300 ps code is run at tt, 1.08 V, with the code nearest 300 ps at each end taken
from the recorded search in `doc/code_300ps.txt` (W = 12, 303.9 ps, at -20 C and W = 23,
297.0 ps, at 85 C, made by `make code300` with the drawn core). In the 40-run mismatch bench the
width at that code stays within -8.5 % to +15.5 % of the mismatch-free run at -20 C (sigma
5.6 %) and within -9.0 % to +10.0 % at 85 C (sigma 4.6 %), against the limit of 25 %, and every
run starts. The design aim of a sigma under 6 % is met at both ends. With mismatch in one block
at a time the drawn delay generator now has the largest share, followed by the row driver and
the reference (`doc/mismatch_shares.rst`).

The far-tap jitter is a .noise estimate at W = 63 and meets the 5 ps stretch goal at four
corners (4.16 ps at tt, 2.78 to 4.41 ps at the others); ss_cold gives 6.59 ps. The skew stays
under the 60 ps design target at every corner, but not at the crossing of ff transistors at
1.08 V with the slow line, which gives 89.1 ps (`doc/crossings.rst`). The threshold split that
sets the skew grew with the faster edge to 121 mV at tt, past the 100 mV ceiling of the
`tap_split` row, which was set for the slower edge and is listed.

Only the pixel at each tap is gated. The other pixels of a segment are 2 fF loads on the row
lines, and a local gate line that carries each tap's gate to its 37 pixels is not built after
two recorded attempts: a pulse of the W = 0 range does not cross a buffer stage strong enough
for the line's 0.35 pF (`doc/notes/rx-output-stage-edges-not-pulses.md`). A third attempt, which
carries the two edges on two local lines and forms the gate in each pixel, kept the receiver's
offset within 4.7 ps at tt, ss_cold and ff_hot on the two-ramp deck and is the next to be built
into the row (`doc/notes/local-line-edges-pixel-gate.md`). The row with every
pixel at the receiver's 50 fF input (rows `pixel_rx_*`) still gates every tap with under 1 ps of
spread, but its skew is 314 ps at tt; it stands as a stress case.

The plot below shows taps 1, 5 and 10 at both end codes at tt, one period after steady state.
It was made by `doc/plot_row.py` from the tt run folder of the row bench in the same clean-clone
run (drawn core extracted, the rest schematic). The model's width against code at three corners
is plotted in the datasheet, `doc/datasheet.rst`, whose section 14 tells an integrator how to
place the row in an own deck.

![Tap outputs at tt](doc/row_tt.png)

The rows that are not met (the slope match, the threshold split's ceiling, the delay-law band at
the cold corners, the jitter stretch goal at ss_cold and the stress case with every pixel at the
receiver's input), and the local gate lines that are not built, are listed with their reasons in
`signoff/pending`, which CI prints. The sign-off's last line is SIGNOFF OPEN while any row is
listed.

### 2.1 Drawn core

One klayout.db script, `layout/core.py`, draws the three core blocks with the kit's PCells and
writes their GDS to `build/gds/` (`make layout`). Each has its own sign-off configuration
(`signoff/bias_ref.toml`, `signoff/code_bank.toml`, `signoff/delay_gen.toml`) with zero DRC
errors, an LVS match and one row on the block alone at the five corners. The figures below come
from the same clean-clone CI run.

| Block | Size (um) | Area (um^2) | DRC errors | LVS | Extracted wiring (fF) | Own row |
|---|---|---|---|---|---|---|
| bias_ref | 74.5 x 37.2 | 2771 | 0 | match | 169.0 | IBANK 6.77 to 15.71 uA (limit 6 to 16 uA) |
| code_bank | 73.4 x 153.9 | 11289 | 0 | match | 780.9 | ICODE(W = 0) / ICODE(W = 63) 6.68 to 6.73 (limit 6.59 to 6.86) |
| delay_gen | 99.8 x 118.7 | 11842 | 0 | match | 630.3 | GATE_E to GATE_DELAY_E at W = 0, 79.5 to 161.1 ps (limit 300 ps) |

Magic writes one device a drawn finger, dummies included, which made every bench on the drawn
core several times slower than on the schematics. `make layout` therefore runs `signoff extract`
on each block and `layout/merge_extracted.py`, which merges the parallel fingers of Magic's
netlist and drops the shorted dummies, keeping every wiring capacitor. The sign-off simulates
these netlists (`build/merged/`), and each passes the block's LVS and pex. In bias_ref and
code_bank each group becomes one device with w and ng summed (438 MOS down to 17 in the bank).
In delay_gen each group stays one finger with m copies, because the kit's model gives a device
of several fingers about a fifth less gate capacitance than the same fingers apart, which
shortened the gate by 15 % (`doc/notes/layout-merged-delay-fingers.md`). With m copies its own
row moved by under 0.4 ps.

bias_ref's 1:4 NMOS pair and its PMOS mirror are common-centroid rows with dummies at both
ends. The bank's 188 mirror units and 7 filling dummies form one 13 by 15 common-centroid array
inside a ring of dummies, with every group's centroid at the array centre. delay_gen is one branch drawn once
and placed twice, mirrored about the block's vertical axis. The pictures are made by
`doc/plot_layout.py` from the GDS.

![bias_ref](doc/layout_bias_ref.png) ![code_bank](doc/layout_code_bank.png)
![delay_gen](doc/layout_delay_gen.png)

## 3. Setting up and running

The project needs ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog, Yosys,
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (for the test controller), Python 3 with
the packages in `requirements.txt`, a Python with the klayout module for the layout script (`PYTHON_EXE`,
default `/opt/eda/bin/python3`), and `signoff`, the sign-off command that judges every bench
against the locked limits. Two commands set up a fresh machine and run the work:

```
make setup row      # the whole row at typical: both end codes, all ten taps
make setup test     # the measurement scripts' tests
```

`make row` is the main job. It says what it runs, simulates the whole row at tt with both end
codes in one ngspice run (about 1.5 CPU-minutes, its log in `build/row.log`), prints the row's
figures as a table, and exits 0 once they are printed. It judges no row: the rows that other
conditions and the mismatch samples judge are left to the sign-off. Every bench target draws the
core first (`make layout`), because the benches simulate its extracted netlists.
`make row CORNER=ss_cold` runs another locked corner, and `make row CODE=15` adds one width
code (0 to 63) to the two end codes. An unknown corner or code stops with an error.
`make code300` reruns the search for the 300 ps codes of the mismatch bench,
`make shares SCRATCH=folder` the mismatch share of each block, and `make crossings` the block
benches at the two crossing conditions. `make model`, `make tester` and `make typical-curve`
run the model bench, the tester bench and the model's typical width-code curve for the tester
(`auclane/typical_curve.csv`). `make logic`, `make flow` and `make ring_cosim` run the test
controller's Icarus benches, its OpenROAD flow and its co-simulation with the transistor ring
at tt.
`make netlist` writes the whole row in one file (`build/netlist/auclane_row.spice`, the drawn
blocks extracted, the rest schematic) for an integrator's own deck, and `make example` runs
`examples/row_tt.sp` on it in plain ngspice and fails unless its far-tap widths are within 1 %
of the datasheet's (datasheet section 14, which gives the ports, parameters, kit set-up and
definitions). CI runs `make example`.
`make signoff` runs the whole sign-off. Its last line is the verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| `cir/` | one block a file, `tap_sizes.sp` with the ten receiver sizes, `row_core.sp` (bias, delay generator and drivers), `row_lines.sp` (both lines), the top level `row.sp`, and `auclane_row.sp`, which includes every block's schematic |
| `examples/` | `row_tt.sp`, the integration section's example deck, with its `.spiceinit` |
| `layout/` | `core.py`, the klayout.db script that draws bias_ref, code_bank and delay_gen, and `merge_extracted.py`, which merges the parallel fingers of their extracted netlists |
| `benches/` | ngspice decks, the row bench's post-processing, the command benches and the crossing conditions |
| `auclane/` | the model, the tester procedure with the model's typical curve, and the measurement scripts that turn waveforms and reports into figures |
| `rtl/`, `tb/`, `flow/` | the test controller in SystemVerilog, its Icarus benches, and its OpenROAD flow settings |
| `tests/` | pytest tests of the measurement scripts, `cases/` with the netlists they read, and `faults/` with the planted faults as patches |
| `signoff/` | the sign-off configuration, the copy of the locked limits, one configuration for each drawn block, and `pending` |
| `doc/` | the datasheet, the design review table, the mismatch shares, the crossing runs, notes on design failures, and the plot scripts |

## 5. Run time

The clean-clone run of `.ci/run` of commit 1aacc9b (18:49 to 19:16 UTC on 2026-12-22, empty
HOME, nothing else simulating) took 26.5 minutes on 8 cores, with 168.0 run-minutes of ngspice in
the sign-off of `signoff/auclane.toml` (1387 s of wall time), about 2 minutes for `make example`
in one ngspice run, and the three block configurations 8 s, 18 s and 27 s. The sign-off figures
read from it (far-tap widths, skew, power, jitter, pair sigma and tester errors) equal those of
the ec93d9e run in the tables above. `.ci/run` prints the time of each configuration and, from
`auclane/run_cost.py`, each bench's run minutes: the wall time of its runs summed. The sign-off
runs eight jobs at a time, one ngspice thread each, except the model and tester benches, which
run three decks at once inside each job. The table gives each bench of that run.

| Bench | Runs | Run minutes | What one run simulates |
|---|---|---|---|
| row | 19 | 40.7 | whole row, two or three codes (five corners at 25 and 50 MHz, four samples at tt and four at ss_cold, 50 fF pixels) |
| rx_pairs | 10 | 36.0 | both drivers on their lines, then 80 receivers on the slopes they gave |
| mismatch | 80 | 29.9 | far-tap circuit on the 10 us ramp, and its twin from the operating point |
| model | 5 | 15.2 | block decks, three far-tap widths and the two rings |
| delay_law | 5 | 15.1 | generator widths and two ring periods, the lines loaded by the ten receivers |
| tester | 5 | 7.7 | two rings to their fifth edge and three far-tap widths |
| jitter | 5 | 5.9 | .noise of each stage and one transient |
| ring_cosim | 1 | 4.4 | ring at W = 55 with the controller, to DIV_OUT's second edge |
| flow | 1 | 2.6 | the controller through the OpenROAD flow |
| slopes, startup, rx_edges, taps, startup_off, cell, cells, segment, logic | 39 | 9.5 | the short benches |
| planted faults | 3 | 1.0 | taps, cell and logic benches on patched copies |

The run minutes depend on the load of the machine: the quiet clean-clone runs of aecd0b7 and
fb9ebce, with the same netlists, took 32.4 minutes (194.9 run-minutes) and 29.9 minutes (182.7),
that of e593926 34.4 minutes (214.2), and the cdc168c run 317.2 run-minutes with three design
helpers simulating. The delay-law bench costs about twice what it did (8.9 run-minutes in a
loaded run) since its lines carry the ten receivers as tap_rx instances instead of a lumped
estimate. On a 2-core machine the sign-off would take about 84 to 107 minutes (run minutes over
two), under CI's 120. The 30-minute aim on 8 cores is met in two of these four runs, so the
run's cost stays listed in `signoff/pending` (`ci_time`).
