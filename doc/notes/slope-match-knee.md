# Tap 1 switches on the knee of the driver's charge step

Symptom: with the reworked receivers the slopes bench gave 1.26 V/ns at tap 1 against
1.85 V/ns at tap 10 at tt, 32 % apart, where the same driver had been within 1.3 % over
+-30 mV about half supply (schematic, both figures on the GATE line).

Cause: the slope is now taken about each tap's own DC switching point, 455 mV at tap 1 and
335 mV at tap 10 at tt. When the switch closes, the charge on the source's drain node steps
the near end of the line to about 0.45 V (doc/notes/driver-drain-step.md), so tap 1's window
lies on the knee after the step, where the line is still turning from the step onto its ramp.
The far end sees the step filtered by the line and is on its ramp at 335 mV.

Fix: none yet. The row's skew, which the slope match serves, is 19.5 ps at tt, 5.8 ps at
ss_cold and 3.6 ps at ff_hot. A smaller charge on the drain node, or tap 1's threshold moved
clear of the step, would restore the match; the row stays listed.
