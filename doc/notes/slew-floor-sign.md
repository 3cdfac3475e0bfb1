# Slew bias floor current subtracted instead of added

Symptom: raising IFLOOR lowered the slew legs' current.

Cause: the floor mirror's drain sat on the NMOS summing node, so it took current away.

Fix: the floor is summed at the PMOS diode node.
