# Long starving devices collapse the stage delay

Symptom: with starving devices of 48u/4u and 128u/4u, then 24u/2u and 64u/2u, the delay law
bench (schematic, development copies) printed widths of 0.6 ps and 2.7 ps at W = 0 at tt,
against about 50 ps with the 0.85 um devices. 32u/2u with 64u/1u gave 23 ps at tt and 7 ps at
ss_hot. Placing the starving device next to the output instead, with the input device at the
rail, made the fast branch alone take 3.2 ns at tt.

Cause: the drain junction of a wide starving device sits on nstack, which rests at the rail
while the input device is off. When the input turns on, the output shares its charge with
nstack and jumps past the next stage's switching point without waiting for the starved current.
With the starving device at the output, the output carries the starving device's channel and
gate capacitance instead.

Fix: the starving devices keep w/l = 16 (NMOS, 0.85 um) and 64 (PMOS, 0.5 um) with four fingers,
and the input devices are placed between them and the output.
