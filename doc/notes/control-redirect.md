# Comparison in a .control block read as a redirect

Symptom: a settling measure in the start-up deck made no vector, which would have printed
`settle_ns = 0` with nothing measured.

Cause: ngspice reads `>` in a .control line as an output redirect.

Fix: every comparison in the decks uses gt, ge, lt, le and eq, and each measure is preset to -1
so that a failed one is seen.
