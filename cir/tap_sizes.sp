* ---------------------------------------------------------------------------
* tap_sizes.sp   Receiver sizes of the ten row taps
* ---------------------------------------------------------------------------
* Each line inverter has 2.5 um^2 of PMOS gate and 5 um^2 of NMOS gate at every
* tap, so that the input load and the matching are alike along the row, and only
* the lengths set the taps apart. Both follow the line's Elmore delay, which at
* tap k (x = k/10) is f = 2x - x^2 of the far-end figure. The NMOS length, which
* sets the delay on the ramp, is 0.5u + 0.395u (1 - x)^2. The PMOS length then
* sets the switching point to 483 mV - 148 mV f at typical, from 455 mV at tap 1
* to 335 mV at tap 10. On equal 1.5 V/ns ramps tap 1 reaches GPIX 114 ps after
* tap 10 at typical.

.param tap_wp1  = 5.00u   tap_lp1  = 0.500u   tap_wn1  =  6.10u   tap_ln1  = 0.820u
.param tap_wp2  = 4.46u   tap_lp2  = 0.560u   tap_wn2  =  6.62u   tap_ln2  = 0.755u
.param tap_wp3  = 4.03u   tap_lp3  = 0.620u   tap_wn3  =  7.19u   tap_ln3  = 0.695u
.param tap_wp4  = 3.65u   tap_lp4  = 0.685u   tap_wn4  =  7.81u   tap_ln4  = 0.640u
.param tap_wp5  = 3.36u   tap_lp5  = 0.745u   tap_wn5  =  8.33u   tap_ln5  = 0.600u
.param tap_wp6  = 3.12u   tap_lp6  = 0.800u   tap_wn6  =  8.85u   tap_ln6  = 0.565u
.param tap_wp7  = 2.92u   tap_lp7  = 0.855u   tap_wn7  =  9.35u   tap_ln7  = 0.535u
.param tap_wp8  = 2.79u   tap_lp8  = 0.895u   tap_wn8  =  9.71u   tap_ln8  = 0.515u
.param tap_wp9  = 2.72u   tap_lp9  = 0.920u   tap_wn9  =  9.90u   tap_ln9  = 0.505u
.param tap_wp10 = 2.69u   tap_lp10 = 0.930u   tap_wn10 = 10.00u   tap_ln10 = 0.500u
