# Mirror ratio set by total width came out 6.3 instead of 5

Symptom: a slew-bias mirror drawn as 5 times the width gave a current ratio of 6.3.

Cause: in the kit's PSP model the current per micron rises with the finger width, so devices
with unequal fingers do not scale with total width.

Fix: every ratio in slew_bias and row_driver is set by finger count with equal finger widths.
