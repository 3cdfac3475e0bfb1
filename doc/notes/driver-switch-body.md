# Line slope fell through the taps' crossings at the slow corners

Symptom: with the 0.7u source and a 480u switch whose n-well was at VDD, tap 1's slope was 3.9 %
above tap 10's at tt and 4.7 % at ss_hot (slopes bench, schematic).

Cause: the switch MSW passes the line current with its gate at VSS, so its gate drive is the
voltage of S, about 0.66 V at ss_cold and close to its threshold. As S rises with the line the
switch's drop collapses (from 160 mV to 50 mV across the taps' crossings at ss_cold), so S
speeds up, and its capacitance of about 1.2 pF takes a growing share of the source current.
Between tap 1's and tap 10's crossings at ss_cold the current reaching the line fell by about
12 % while the source's own current fell by 2 %.

Fix: MSW has its own n-well tied to S, which removes its body effect. The mismatch fell to
2.0 % at tt and 2.7 % at ss_hot. ss_cold still gives 4.6 % against the 3 % limit and is not
mended. Part of every corner's figure is the receivers' own: with an ideal current source in
place of the GATE driver (development deck), the same line, taps and pixel loads give 2.0 %
at ss_cold, 3.9 % at tt and 4.8 % at ff_cold and ff_hot at the slopes that the driver makes,
and 0.06 % at tt with the taps replaced by fixed 50 fF capacitors. The input capacitance of the
taps' line inverters rises as they switch, so the line slows during the crossings.
