# Slow delayed edge into the output buffer

Symptom: with one 1u/2u inverter after the delay cells, GATE_DELAY_E fell in 101 ps at 16 uA
against 58 ps on GATE_E.

Cause: the starved edge drove a lightly sized buffer directly.

Fix: three squaring inverters before the output NOR in both branches; the edges now match
within 2 %.
