# Mismatch switched off still moved the width

Symptom: a copy of the far-tap circuit with mm_ok = 0 on every kit device, run through the
mismatch bench with the kit's mismatch sections (tt, 1.08 V, two samples), gave the same width in
both samples but not the twin's: +0.08 % at -20 C and +1.04 % at 85 C.

Cause: the kit's rppd in its mismatch section turns on the resistor model's manual mismatch and
sets the number of standard deviations to gauss(1, 1, ...), which is 1 with mm_ok = 0 and 1 plus a
unit normal draw otherwise. Every rppd therefore sits one mismatch sigma above its nominal value,
+0.1 % for the 1 um by 76 um slope resistor (6438.8 against 6432.5 ohm in an operating-point run
of one rppd at tt). The MOS devices with mm_ok = 0 match the plain sections exactly. Rerunning the
sample deck with the plain resistor section gave the twin's width exactly (299.40 ps at 85 C).
The width is sensitive to both resistors at 85 C: 0.1 % longer rppd in bias_ref made the far-tap
width 0.44 % longer, and in slew_bias 0.19 % longer (single runs of the far-tap twin deck).

Fix: none in the circuit. Every mismatch sample carries this offset in its mean, so the share
runs report the mean beside sigma, and sigma is the figure compared between blocks.
