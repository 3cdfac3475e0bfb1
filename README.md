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
clean clone of commit 24a46a2 on 2026-12-21, at each of the five locked corners. The reference,
the code bank and the delay generator are simulated from their drawn layouts (`layout/core.py`),
as Magic extracts them with their parallel fingers merged (section 2.1). The slew bias, the
drivers, the lines and the taps are schematics with estimated wire loads. The limits are the
specification's, and rows marked own are the project's.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Far-tap width, W = 0 (ps) | at most 300 | 166.6 | 254.2 | 193.4 | 149.0 | 120.4 |
| Far-tap width, W = 63 (ps) | at least 1000 | 3740 | 5647 | 3671 | 3614 | 2745 |
| Leading-edge skew, 10 taps (ps) | at most 100 | 14.0 | 74.8 | 16.3 | 23.2 | 19.1 |
| Width spread, 10 taps, no mismatch (ps) | at most 30 | 0.47 | 1.30 | 1.03 | 0.49 | 0.37 |
| Width spread, 10 taps, mismatch, W = 0 and 63, worst of 4 samples (ps) | own, at most 30 | 17.7 | | | | |
| Width spread, 10 taps, mismatch, W = 15, worst of 4 samples (ps) | own, at most 30 | 17.8 | | | | |
| Taps gated, fewest of both codes | 10 | 10 | 10 | 10 | 10 | 10 |
| Reference settling after the ramp (ns) | at most 1000 | 0 | 0 | 0 | 0 | 0 |
| Reference start from the held-off state (ns) | own, at most 1000 | 64.8 | 36.9 | 12.1 | 87.1 | 61.1 |
| Last tap's pulse end before GATE_IN falls, 10 ns high and low (ps) | own, at least 0 | 3681 | -124 | 2462 | 4470 | 5499 |
| Delay-law ratio at W = 0, within 5 % of tt | own, 0.0569 to 0.0629 | 0.0599 | 0.0628 | 0.0596 | 0.0630 | 0.0606 |
| Delay-law ratio at W = 17, within 5 % of tt | own, 0.1435 to 0.1586 | 0.1511 | 0.1565 | 0.1478 | 0.1595 | 0.1532 |

The row draws 1.58 mW at tt, 1.2 V and 25 MHz gating (limit 4 mW).

The model, the tester procedure and the delay cell have benches of their own. The table below
gives their figures from the same clean-clone run, with the drawn core extracted and the rest
schematic. The widths are compared on the lumped far-tap circuit at W = 0, 15 (the code nearest
300 ps at tt) and 63.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Model width error, worst of three codes (%) | at most 10 | -0.68 | -1.05 | +1.11 | +1.44 | -1.05 |
| Tester prediction error, worst code (%) | at most 15 | +3.1 | -3.9 | -13.9 | +12.9 | +7.1 |
| Delay cell's NMOS- over PMOS-starved delay | own, 1.0 to 1.5 | 1.22 | 1.15 | 1.19 | 1.25 | 1.22 |
| Model jitter estimate at W = 0 / W = 15 (ps) | none | 0.84 / 0.95 | 1.63 / 1.77 | 1.37 / 1.44 | 0.68 / 0.81 | 0.55 / 0.63 |

The tester's margin is small at ss_hot and ff_cold. Their rings run within 0.2 % of each other
while their W = 0 widths differ by 30 %, because about 59 ps of the shortest width is unstarved
gate delay in the drivers and the tap (`doc/tester.rst`). The model is described in
`doc/model.rst`.

The test controller `rtl/test_ctrl.sv` divides the ring by 64. Its self-checking Icarus bench
makes 129 checks with no failure, and no output is unknown after reset. Through the kit's stock
OpenROAD flow with a 10 ns clock and a 5 % derate it routes with no violation, with 6.88 ns of
setup slack (slow corner) and 0.076 ns of hold slack (fast corner). In one co-simulation at tt
with the transistor ring at W = 55, the shortest code whose ring period (10.33 ns) is not below
the flow's clock, DIV_OUT had a period of 661.4 ns, 64.0 ring periods.

Mismatch at the 300 ps code is run at tt, 1.08 V, with the code nearest 300 ps at each end taken
from the recorded search in `doc/code_300ps.txt` (W = 10, 298.0 ps, at -20 C and W = 19,
303.5 ps, at 85 C, made by `make code300` with the drawn core). In the 40-run mismatch bench the
width at that code stays within -12.1 % to +19.4 % of the mismatch-free run at -20 C (sigma
6.8 %) and within -12.0 % to +14.6 % at 85 C (sigma 5.5 %), against the limit of 25 %, and every
run starts. The design aim of a sigma under 6 % is met at 85 C only. The share of each block is
in `doc/mismatch_shares.rst`. The receivers' line inverters were given four times their gate
area for it, which raised the receiver's input to 49.7 fF at tt (`tap_cin` bench), and the
far-tap circuit loads its nine near taps with that figure.

Four mismatch samples of the whole row at tt gated every tap at W = 15 (rows
`mc_gated_taps_300ps`). The tap-to-tap width spread was 15.9 to 17.7 ps at the end codes and
15.2 to 17.8 ps at W = 15, under the 30 ps limit in every sample. The seeds are those of the
earlier runs, but the core's netlist now holds fewer devices, so the samples are not expected
to be the same dies as the earlier ones, whose end-code spreads were 17.0 to 30.9 ps. With every
pixel loading the lines like a receiver (c_pixel = 50 fF) the row at tt still gates every tap,
with 48.1 ps of skew and 0.76 ps of width spread (rows `pixel_rx_gated_taps`, `pixel_rx_skew`
and `pixel_rx_width_match`).

The delay generator has one strong-input delay cell a branch and a second cell in the ring's
return path, so that the widths at W = 0 and at W = 17 keep their ratio to the test ring's period
step over the corners (`delay_law` bench). The ratio still leaves its 5 % band at ff_cold. The
far-tap jitter is a .noise estimate at W = 63 and misses the 5 ps stretch goal (5.6 ps at tt,
3.7 to 9.1 ps over the corners, worst at ss_cold). The skew stays under the 100 ps limit at every
corner but misses the 60 ps design target at ss_cold. The same benches at the two crossing
conditions are in `doc/crossings.rst`.

The plot below shows taps 1, 5 and 10 at both end codes at tt, one period after steady state.
It was made by `doc/plot_row.py` from the tt run folder of the row bench in the same clean-clone
run (drawn core extracted, the rest schematic). The model's width against code at three corners
is plotted in the datasheet, `doc/datasheet.rst`.

![Tap outputs at tt](doc/row_tt.png)

The rows that are not met (the GATE_IN high margin at ss_cold, the jitter stretch goal and the
own rows named above) are listed with their reasons in `signoff/pending`, which CI prints. The
sign-off's last line is SIGNOFF OPEN while any row is listed.

### 2.1 Drawn core

One klayout.db script, `layout/core.py`, draws the three core blocks with the kit's PCells and
writes their GDS to `build/gds/` (`make layout`). Each has its own sign-off configuration
(`signoff/bias_ref.toml`, `signoff/code_bank.toml`, `signoff/delay_gen.toml`) with zero DRC
errors, an LVS match and one row on the block alone at the five corners. The figures below come
from the same clean-clone CI run.

| Block | Size (um) | Area (um^2) | DRC errors | LVS | Extracted wiring (fF) | Own row |
|---|---|---|---|---|---|---|
| bias_ref | 74.5 x 37.2 | 2771 | 0 | match | 169.0 | IBANK 6.77 to 15.71 uA (limit 6 to 16 uA) |
| code_bank | 56.2 x 171.7 | 9658 | 0 | match | 682.1 | ICODE(W = 0) / ICODE(W = 63) 8.79 to 8.87 (limit 8.70 to 9.05) |
| delay_gen | 99.8 x 118.7 | 11842 | 0 | match | 630.3 | GATE_E to GATE_DELAY_E at W = 0, 79.5 to 161.1 ps (limit 300 ps) |

Magic writes one device a drawn finger, dummies included, which made every bench on the drawn
core several times slower than on the schematics. `make layout` therefore runs `signoff extract`
on each block and `layout/merge_extracted.py`, which merges the parallel fingers of Magic's
netlist and drops the shorted dummies, keeping every wiring capacitor. The sign-off simulates
these netlists (`build/merged/`), and each passes the block's LVS and pex. In bias_ref and
code_bank each group becomes one device with w and ng summed (381 MOS down to 17 in the bank).
In delay_gen each group stays one finger with m copies, because the kit's model gives a device
of several fingers about a fifth less gate capacitance than the same fingers apart, which
shortened the gate by 15 % (`doc/notes/layout-merged-delay-fingers.md`). With m copies its own
row moved by under 0.4 ps.

bias_ref's 1:4 NMOS pair and its PMOS mirror are common-centroid rows with dummies at both
ends. The bank's 165 mirror units form one 11 by 15 common-centroid array inside a ring of
dummies, with every group's centroid at the array centre. delay_gen is one branch drawn once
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
`make signoff` runs the whole sign-off. Its last line is the verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| `cir/` | one block a file, `tap_sizes.sp` with the ten receiver sizes, `row_core.sp` (bias, delay generator and drivers) and the top level `row.sp` |
| `layout/` | `core.py`, the klayout.db script that draws bias_ref, code_bank and delay_gen, and `merge_extracted.py`, which merges the parallel fingers of their extracted netlists |
| `benches/` | ngspice decks, the row bench's post-processing, the command benches and the crossing conditions |
| `auclane/` | the model, the tester procedure with the model's typical curve, and the measurement scripts that turn waveforms and reports into figures |
| `rtl/`, `tb/`, `flow/` | the test controller in SystemVerilog, its Icarus benches, and its OpenROAD flow settings |
| `tests/` | pytest tests of the measurement scripts, `cases/` with the netlists they read, and `faults/` with the planted faults as patches |
| `signoff/` | the sign-off configuration, the copy of the locked limits, one configuration for each drawn block, and `pending` |
| `doc/` | the datasheet, the design review table, the mismatch shares, the crossing runs, notes on design failures, and the plot scripts |

## 5. Run time

The clean-clone run of `.ci/run` that made the tables (commit 24a46a2, 11:52 to 12:09 UTC on
2026-12-21) took 17 minutes on 8 cores, with 103 CPU-minutes in all. The sign-off of
`signoff/auclane.toml` took 912 s of wall time and 99 CPU-minutes, its three planted faults
included, and the three block configurations 11 s, 27 s and 35 s. The earlier clean-clone run of
commit 0e38d32 took about 95 minutes. `.ci/run` prints the time of each configuration and,
from `auclane/run_cost.py`, each bench's run minutes: the wall time of its runs summed. The
sign-off runs eight jobs at a time, one ngspice thread each, except the model and tester benches,
which run three decks at once inside each job. The table gives each bench of that run.

| Bench | Runs | Run minutes | What one run simulates |
|---|---|---|---|
| mismatch | 80 | 25.6 | far-tap circuit on the 10 us ramp, and its twin from the operating point |
| row | 15 | 25.1 | whole row, two or three codes (five corners at 25 and 50 MHz, four samples, 50 fF pixels) |
| model | 5 | 15.9 | block decks, three far-tap widths and the two rings |
| jitter | 5 | 5.8 | .noise of each stage and one transient |
| delay_law | 5 | 5.8 | generator widths and two ring periods |
| tester | 5 | 7.5 | two rings to their fifth edge and three far-tap widths |
| ring_cosim | 1 | 4.5 | ring at W = 55 with the controller, to DIV_OUT's second edge |
| flow | 1 | 2.8 | the controller through the OpenROAD flow |
| startup, startup_off, taps, cell, segment, logic | 26 | 5.4 | the short benches |
| planted faults | 3 | 1.3 | taps, cell and logic benches on patched copies |

The time came down through three changes, each checked on the figures. The first is the merged
extracted netlists: one mismatch-free far-tap run at 1.08 V and -20 C took 17 s of wall time
with the reference and the bank merged against 36 s on Magic's netlists, with the same width to
0.01 ps. With delay_gen's copies as well the same run at W = 10 took 7 s, 2 ps shorter. The
second is runs that stop once their figure is measured: the mismatch twin from its operating
point, the rings at their last timed edge and the co-simulation at W = 55. The third is a 50 ps
step limit in the row bench, which took 2.5 times less CPU than 10 ps at tt and moved the widths
by under 3 ps and the mismatch-free spread by up to 1 ps.
