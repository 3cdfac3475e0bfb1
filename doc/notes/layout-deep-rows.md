# Deep delay_gen rows failed the latch-up tie distance

Symptom: the first drawn delay_gen had 16 LU.a errors (P+ Activ more than 20 um from an
NWell tie) in the delay cells' PMOS row, in the DRC of `signoff run signoff/delay_gen.toml
--only drc,lvs`.

Cause: the row's only tie was the tap bar under its source and drain channel. The channel
holds 17 tracks, and the starving PMOS fingers are 8 um tall, so their upper ends were more
than 20 um from the bar.

Fix: the delay_gen rows carry tie columns inside the row, at both ends and after every
fourth unit. The ties break the row's pSD, which stays 0.3 um clear of them.
