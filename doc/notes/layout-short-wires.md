# Short wire pieces failed the metal minimum areas

Symptom: code_bank had three M2.d errors (Metal2 area under 0.144 um2), and the first drawn
delay_gen had eight each of M2.d, M3.d and M4.d at the MIM capacitors, in the DRC of
`signoff run signoff/NAME.toml --only drc,lvs` on each block.

Cause: a net with one via in a channel whose spine lands on that via got a Metal2 track
only as long as its 0.29 um pad. The capacitor plates' via stacks had the same 0.29 um pads
on Metal2 to Metal4 with nothing joined to them.

Fix: every Metal2 track is at least 0.6 um long, and the stacks under the capacitor plates
have 0.4 um pads on Metal2, Metal3 and Metal4.
