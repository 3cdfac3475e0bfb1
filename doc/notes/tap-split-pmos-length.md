# PMOS length moved the switching point but not the delay

Symptom: line inverters with a fixed NMOS (2u/0.5u) and the PMOS lengthened from 0.5u to 1.2u
at a constant gate area moved the DC switching point from 554 to 443 mV, but the delay from
the line's crossing to GPIX on a 1.5 V/ns ramp changed by 6 ps (429 to 423 ps, tt). With the
PMOS fixed and the NMOS lengthened at a constant area, a switching point 108 mV higher added
245 ps.

Cause: on the rising line the first stage switches once its NMOS can discharge gb, which depends
on the NMOS current at the input's level more than on where the DC transfer curve crosses. A
DC split says little about the compensation unless it comes from the NMOS alone, and then the
delay is about three times the split over the slope.

Fix: both lengths vary along the row at a constant gate area. The NMOS length sets the delay
(1.005u at tap 1 to 0.63u at tap 10, 116 ps between them on equal ramps at tt) and the PMOS
length sets the DC split (121 mV at tt). On equal 1.5 V/ns ramps the delay between tap 1 and
tap 10 runs from 100 ps (ss_cold) to 149 ps (ff_hot) while the DC split runs from 70 to 183 mV,
so the row's fit has to be made on the delays.
