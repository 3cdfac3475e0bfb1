# The delay law bench timed W = 17 as its 300 ps code

Symptom: the delay law bench took W = 17 as the code nearest 300 ps, a literal in the deck.
At tt it gave a generator width of 307.5 ps there, and 296.6 ps at W = 16 (`signoff sim
signoff/auclane.toml delay_law`, drawn core extracted, the rest schematic).
The model and tester benches compare widths at W = 16, the code nearest 300 ps at tt.

Cause: the literal was set for an earlier bank and was not changed when the bank's base rose
to 11 units and its fixed group to 109.

Fix: the deck includes `benches/code_300.inc`, which `python3 benches/far_tap.py` writes from
CODE_300 in `benches/far_tap.py`, the code that the other benches use, and it prints the code
it timed. A test fails when the include and CODE_300 differ. At W = 16, ratio_300 is 0.29439
at tt and 0.31042 at ss_cold, against 0.30534 and 0.32161 at W = 17. The row's band was
set as 5 % about the W = 17 value at tt, so it must be set again about the W = 16 value.
About 0.29439, ss_cold lies 5.4 % high, near the 5.3 % of the W = 17 figures.
