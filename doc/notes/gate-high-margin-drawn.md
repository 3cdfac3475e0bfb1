# Widest gate outlasts a 10 ns GATE_IN at ss_cold

Symptom: in the clean-clone sign-off run with the drawn core, the row `gate_high_margin` gave
-129 ps at ss_cold with GATE_IN high for 10 ns (50 MHz): the far tap's W = 63 pulse ended after
GATE_IN fell. Every tap still gated, and the other four corners kept 2.5 to 5.5 ns of margin.

Cause: the redesigned delay generator made the W = 63 gate 5009 ps at ss_cold on the schematic
(396 ps of margin), and the extracted wiring of the drawn delay_gen, 7 to 25 fF on each delay
node against the 2 fF estimates, lengthened it to 5578 ps at 50 MHz.

Fix: none yet. A higher base count in the bank (k0) would shorten the widest gate, but it moves
the delay law, the 300 ps codes and the drawn array, so the row is listed in signoff/pending
and the datasheet's input timing states the exception.
