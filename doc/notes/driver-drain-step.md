# Tap 1 crossed on a step at 1.5 V/ns

Symptom: with the driver's diode, source, switch and hold capacitor scaled 2.7 times at
l = 1.4u, the GATE line at tt rose 0.67 V/ns at tap 1 and 1.24 V/ns at tap 10 over +-30 mV about
half supply, a mismatch of 46 % (slopes bench, schematic). The near end jumped from 0 to 0.64 V
within 100 ps of the switch closing, and tap 1 to 0.58 V, so tap 1's window fell on the knee
after the step.

Cause: MSRC's drain node S sits at VDD between edges, with the source in deep triode. When the
switch closes, the charge on S (the source's drain junction and overlap, and the channel charge
it gives up on leaving triode) is dumped into the first segments of the line. Scaled with the
current, that charge grew 2.7 times against an unchanged line. The same channel charge kicked
the source's gate down by 67 mV.

Fix: the source and its diode are l = 0.7u with 2u fingers, half the gate area of the scaled
1.4u source at the same current. At tt the near end now steps to 0.47 V and tap 1 to about
0.43 V, below tap 1's window, and the kick is 43 mV. Because the smaller kick gives less extra
current, the source is 28 diode fingers rather than 20 for 1.5 V/ns at tt.
