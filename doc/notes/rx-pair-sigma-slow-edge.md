# Tap 1's pairs missed 4 ps at ss_hot

Symptom: the pair deck gave 4.19 ps at tap 1's sizes at ss_hot in one of its two samples
(3.53 ps in the other), against at most 4 ps. Tap 10's pairs and every other corner met.

Cause: at ss_hot the line rises only 0.72 V/ns about tap 1's switching point, so the line
inverter's threshold difference within a pair weighs about twice what it does at tt. Tap 1's
NMOS had 5 um^2 of gate, and its threshold sigma set most of the pair's figure.

Fix: every line inverter's NMOS at 8 um^2 of gate, kept by length as before (0.63u at tap 10 to
1.005u at tap 1), the PMOS lengths refitted for the same 120 mV split at tt. The pair deck then
gave 3.25 to 3.99 ps at ss_hot and 3.36 to 3.48 ps at ss_cold (two samples each, schematic),
with t_rx within 2.6 ps and one pulse a cycle at the five corners. The input load grew from
48.7 fF to 51.8 to 55.6 fF a line at tt, which the far-tap circuit now carries. This is the
second recorded attempt; ss_hot keeps little margin, since 40 draws estimate a sigma to about
11 %.
