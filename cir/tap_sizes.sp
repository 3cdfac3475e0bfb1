* ---------------------------------------------------------------------------
* tap_sizes.sp   Receiver sizes of the ten row taps
* ---------------------------------------------------------------------------
* Each line inverter has 2.5 um^2 of PMOS gate and 8 um^2 of NMOS gate at every
* tap, so that the input load and the matching are alike along the row, and only
* the lengths set the taps apart. Both follow the line's Elmore delay, which at
* tap k (x = k/10) is f = 2x - x^2 of the far-end figure. The NMOS length, which
* sets the delay on the ramp, is 0.63u + 0.46u (1 - x)^2. The PMOS length then
* sets the switching point to 469 mV - 148 mV f at typical, from 440 mV at tap 1
* to 320 mV at tap 10. On equal 1.5 V/ns ramps tap 1 reaches GPIX 116 ps after
* tap 10 at typical.

.param tap_wp1  = 5.00u   tap_lp1  = 0.500u   tap_wn1  =  7.96u   tap_ln1  = 1.005u
.param tap_wp2  = 4.46u   tap_lp2  = 0.560u   tap_wn2  =  8.65u   tap_ln2  = 0.925u
.param tap_wp3  = 4.03u   tap_lp3  = 0.620u   tap_wn3  =  9.36u   tap_ln3  = 0.855u
.param tap_wp4  = 3.68u   tap_lp4  = 0.680u   tap_wn4  = 10.06u   tap_ln4  = 0.795u
.param tap_wp5  = 3.38u   tap_lp5  = 0.740u   tap_wn5  = 10.74u   tap_ln5  = 0.745u
.param tap_wp6  = 3.14u   tap_lp6  = 0.795u   tap_wn6  = 11.35u   tap_ln6  = 0.705u
.param tap_wp7  = 2.96u   tap_lp7  = 0.845u   tap_wn7  = 11.94u   tap_ln7  = 0.670u
.param tap_wp8  = 2.84u   tap_lp8  = 0.880u   tap_wn8  = 12.31u   tap_ln8  = 0.650u
.param tap_wp9  = 2.76u   tap_lp9  = 0.905u   tap_wn9  = 12.60u   tap_ln9  = 0.635u
.param tap_wp10 = 2.73u   tap_lp10 = 0.915u   tap_wn10 = 12.70u   tap_ln10 = 0.630u
