# Bank of 188 units had no odd centroid grid

Symptom: with 11 base units and 109 fixed units the bank holds 188 mirror units, and
`centroid_array` in `layout/core.py` stopped with "needs an odd grid exactly as large as the
units". A single dummy unit to make 189 (9 by 21) stopped it with "XF dealt 104 of 106".

Cause: an odd by odd grid holds an odd number of units, and every group with an odd count
needs the centre cell or a triangle of three cells about it. The centre belongs to the one
unit of bit 0, so a lone dummy has no centred place. Three or five dummies give 191 or 193
units, which are prime.

Fix: seven dummy units inside the array, dealt out as a group of their own, make a 15 by 13
array with every group's centroid at its centre. The dummies are drawn like the ring around
the array, with gate, drain and source on VDD.
