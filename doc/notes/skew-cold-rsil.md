# Cold corners over-compensated the line

Symptom: the far taps fired 81 ps early at ss_cold and 22 ps early at ff_cold, while tt, ss_hot
and ff_hot stayed within 9 ps (row bench, schematic, clean-clone sign-off run of the first row).

Cause: the compensation is the receivers' threshold split over the ramp slope, which slew_bias
makes proportional to R x C. The line follows aluminium (+3530 ppm/K) and the rppd of the stack
only +170 ppm/K, so the compensation stayed near its room-temperature value while the line sped
up at -20 C.

Fix: the stack resistor is now the kit's rsil (+3100 ppm/K) with the same 20 kohm at 27 C. The
row bench on the schematic (`signoff sim signoff/auclane.toml row`) then gave 6.8 ps at tt,
72.0 ps at ss_cold, 8.6 ps at ss_hot, 15.4 ps at ff_cold and 7.5 ps at ff_hot. The cold corners
improved, but ss_cold still misses the 60 ps design target, so most of its over-compensation
comes from the replica's tracking of the threshold split at 1.08 V and -20 C and not from the
resistor. That part is not mended; the target stays as an own row (`skew_target`) in the
pending list with its best figure.

A single 1435 um rsil bar left the whole row with no operating point at ss_cold (gmin and
source stepping both failed), although slew_bias alone solved. Eight 179 um bars in series, as
they would be drawn, solve in seconds.
