# Gate bar touching Activ failed Gat.d and Cnt.f

Symptom: the first drawn code_bank had 168 Gat.d and 184 Cnt.f errors in the switch rows,
while bias_ref, with its 4 um gates, passed. Both counts come from the DRC of
`signoff run signoff/code_bank.toml --only drc,lvs`.

Cause: the poly bar that ties a unit's fingers was drawn from the Activ edge. Under 0.13 um
fingers it is wider than the finger, so it lay on the Activ edge between fingers and the
source and drain contacts came within 0.11 um of it.

Fix: the bar starts at the PCell's 0.18 um gate extension past Activ, so only the fingers
themselves cross the Activ edge.
