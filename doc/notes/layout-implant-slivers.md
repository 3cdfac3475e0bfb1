# Implant slivers between PMOS units failed pSD.b

Symptom: the first drawn bias_ref had 13 pSD.b errors (pSD space under 0.31 um) in the
PMOS mirror row, one between every pair of units, in the DRC of `signoff run
signoff/bias_ref.toml --only drc,lvs`.

Cause: each PMOS PCell draws its own pSD 0.18 um beyond its Activ, and units are placed
0.6 um apart, so neighbouring implants stood 0.24 um apart.

Fix: layout/core.py draws one pSD over each run of PMOS units in a row, 0.3 um beyond the
outer Activ, and breaks it only at the row's NWell ties.
