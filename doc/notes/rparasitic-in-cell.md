# Sign-off refuses the kit's Rparasitic in a listed cell

Symptom: with row_segment listed as a cell, `signoff sim` stopped with "the schematic of
row_segment has no .subckt Rparasitic".

Cause: the sign-off tool's cell reader does not take the kit's Rparasitic wire element as a kit
device, although the corner headers load it.

Fix: row_segment stays in cir/ but is included by the decks with `.include $ROOT/cir/...`,
like the levels above the leaf cells. It is listed as a tool item in signoff/pending.
