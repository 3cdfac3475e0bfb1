# Start-up leg bled over 1 uA

Symptom: the first cut of bias_ref drew 0.84 uA through its start-up leg at tt and 1.3 uA at
ff_cold once running, against a budget of 1 uA.

Cause: XS1 had its gate on VSS, so it stayed fully on after start-up.

Fix: XS1 is gated from gate_n and throttles itself once the loop runs; the bleed is now 0.10 to
0.63 uA over the corners.
