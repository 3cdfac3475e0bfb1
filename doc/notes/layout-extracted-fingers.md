# Benches on the drawn core ran slowly with one device a finger

Symptom: every bench that simulates the drawn core took several times as long as on the
schematics. `signoff sim` of the delay_law bench at tt took 309.9 CPU-s with Magic's
netlists of bias_ref, code_bank and delay_gen, and the whole sign-off run about 95 minutes.

Cause: Magic writes one device for each drawn finger, dummies included. Its netlist of
code_bank holds 381 MOS against 17 in the schematic, bias_ref 31 against 9 and delay_gen 224
against 94, and ngspice evaluates the kit's PSP model once for each.

Fix: `make layout` runs `signoff extract` on the three blocks and then
`layout/merge_extracted.py`, which merges the parallel fingers of Magic's netlist into one
device a group (w, ng and the junction areas and perimeters summed) and drops the shorted
dummies. The wiring capacitors are kept, so pex finds the same capacitance as in Magic's
netlist. The merged netlists in `build/merged` are the blocks' `extracted`. In delay_gen each
group is written as one finger with m copies (layout-merged-delay-fingers.md). The table gives the devices of
each block and the CPU time of its `signoff run` (DRC, LVS, pex and its own row at five
corners).

| Block | MOS in Magic's netlist | MOS merged | Dummies dropped | CPU-s, Magic's | CPU-s, merged |
|---|---|---|---|---|---|
| bias_ref | 31 | 9 | 4 | 44.7 | 40.7 |
| code_bank | 381 | 17 | 56 | 105.1 | 53.8 |

IBANK and the bank's code ratio are the same merged to the fourth digit at every corner. At
tt the delay_law bench took 134.8 CPU-s against 309.9 with its widths within 0.02 ps, and
the cell bench 9.8 CPU-s against 36.6 with an edge ratio of 1.2155 against 1.2159.

## 1. delay_gen merged with w and ng summed

In delay_gen's own gate_delay bench at tt (`signoff sim signoff/delay_gen.toml gate_delay
--corner tt`), the merged netlist gave a gate 15 % shorter than Magic's, and within 3 % of
the schematic. The same groups written as one finger with m copies (w, as, ad, ps and pd of
one finger, m the number of fingers) gave Magic's gate within 0.1 ps and passed the match
with the schematic, and it is the form that make layout writes for delay_gen. The table
gives the gate at both end codes.

| delay_gen netlist | Gate at W = 0 (ps) | Gate at W = 63 (ps) |
|---|---|---|
| Magic's, one device a finger | 105.0 | 3678 |
| merged, w and ng summed | 89.1 | 3096 |
| merged, w summed with ng = 1 | 111.8 | 3980 |
| merged, one finger with m copies | 104.9 | 3678 |
| schematic | 91.9 | 3268 |

The kit's parameters divide the outer fringe capacitance (cfrw) by ng, which is a likely
part of the difference, but it was not isolated. With w and ng summed, `signoff run
signoff/delay_gen.toml` passed and took 161.2 CPU-s against 341.5.
