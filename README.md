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

The table gives the row's figures on the schematic (transistors, kit models, estimated wire
loads) from the `signoff run signoff/auclane.toml` of `.ci/run` in a clean clone on
2026-12-20, at each of the five locked corners. Nothing is drawn yet, so no figure comes from
an extracted layout. The limits are the specification's.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Far-tap width, W = 0 (ps) | at most 300 | 104 | 194 | 117 | 94 | 55 |
| Far-tap width, W = 63 (ps) | at least 1000 | 2561 | 4190 | 2396 | 2816 | 2076 |
| Leading-edge skew, 10 taps (ps) | at most 100 | 7.1 | 81.1 | 8.6 | 22.3 | 4.0 |
| Width spread, 10 taps (ps) | at most 30 | 0.20 | 0.41 | 0.41 | 0.41 | 0.17 |
| Taps gated, fewest of both codes | 10 | 10 | 10 | 10 | 10 | 10 |
| Reference settling after the ramp (ns) | at most 1000 | 0 | 0 | 0 | 0 | 0 |
| Last tap's pulse end before GATE_IN falls, 10 ns high and low (ps) | at least 0 | 5151 | 1111 | 4013 | 5621 | 6480 |
| Taps gated at 10 ns high and low, both codes | 10 | 10 | 10 | 10 | 10 | 10 |

The row draws 1.52 mW at tt, 1.2 V and 25 MHz gating (limit 4 mW). In the 40-run mismatch
bench at 1.08 V the width at the 300 ps code (W = 30, 307 ps at tt in `make row CODE=30`) stays within -19.0 % to
+11.2 % of the mismatch-free run at -20 C (sigma 7.5 %) and within -19.4 % to +18.1 % at 85 C
(sigma 9.4 %), against the limit of 25 %. Every run starts. At 50 MHz the widths hold at both
slow corners (194 ps and 2418 ps at worst). A 1.3 mm line segment measures 7.15 ohm and
340 fF at tt, and the residual coupling through the shield is 1.1 % of the line capacitance.
The far-tap jitter at W = 63, an estimate from .noise of each stage at its crossing, is
4.3 ps rms at tt, 2.8 to 5.0 ps at four corners and 7.7 ps at ss_cold, where it misses the
5 ps stretch goal; the delayed branch's starved cells dominate. All of these come from the schematic.

The plot below shows taps 1, 5 and 10 at both end codes at tt, one period after steady state.
It is made by `doc/plot_row.py` from the tt run folder of the same sign-off run, and the three
taps lie on top of each other.

![Tap outputs at tt](doc/row_tt.png)

The rows that are not met or not built yet (tester procedure, model, test logic and its flow,
the drawn core and the planted faults) are listed with their reasons in
`signoff/pending`, which CI prints.

## 3. Setting up and running

The project needs ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with the packages in
`requirements.txt`, and `signoff`, the sign-off command that judges every bench against the
locked limits. Two commands set up a fresh machine and run the work:

```
make setup row      # the whole row at typical: both end codes, all ten taps
make setup test     # the measurement scripts' tests
```

`make row CORNER=ss_cold` runs another locked corner, and `make row CODE=30` adds one width
code (0 to 63) to the two end codes. An unknown corner or code stops with an error.
`make signoff` runs the whole sign-off. Its last line is the verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| `cir/` | one block a file, `tap_sizes.sp` with the ten receiver sizes, and the top level `row.sp` |
| `benches/` | ngspice decks, the row bench's post-processing and the mismatch command bench |
| `auclane/` | measurement scripts that turn waveforms into figures |
| `tests/` | pytest tests of the measurement scripts |
| `signoff/` | the sign-off configuration, the copy of the locked limits, and `pending` |
| `doc/` | the datasheet, the design review table, notes on design failures, and the plot script |

## 5. Run time

One whole-row run of the row bench at tt (both end codes, two gating periods each) took 285
CPU-seconds, 2.4 CPU-minutes a code, measured with `/usr/bin/time` on the deck that signoff
wrote. That is above the 2 CPU-minutes a run at which the plan moves the tester's W = 0 and
W = 63 runs to the lumped far-tap circuit. The sign-off's spec check took 14 minutes on
8 cores in the clean-clone run that made the table (21 minutes in an earlier run that shared
the machine), most of it the 80 mismatch samples and ten whole-row runs.
