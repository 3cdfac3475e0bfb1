* ---------------------------------------------------------------------------
* tap_sizes.sp   Receiver sizes of the ten row taps
* ---------------------------------------------------------------------------
* The switching point falls along the row as the line's Elmore delay rises,
* 2x - x^2 of the far-end figure at position x, from about 570 mV at tap 1 to
* about 518 mV at tap 10 (typical). The DC split is 52 mV and not the 66 mV
* that the ramp slope alone asks for, because the stronger NMOS of the far
* taps also makes their first stage faster on the ramp. Every pair keeps
* wp + wn = 9u so that the input load is the same at each tap.

.param tap_wp1  = 7.340u   tap_wn1  = 1.660u
.param tap_wp2  = 7.140u   tap_wn2  = 1.860u
.param tap_wp3  = 6.950u   tap_wn3  = 2.050u
.param tap_wp4  = 6.770u   tap_wn4  = 2.230u
.param tap_wp5  = 6.610u   tap_wn5  = 2.390u
.param tap_wp6  = 6.480u   tap_wn6  = 2.520u
.param tap_wp7  = 6.370u   tap_wn7  = 2.630u
.param tap_wp8  = 6.290u   tap_wn8  = 2.710u
.param tap_wp9  = 6.250u   tap_wn9  = 2.750u
.param tap_wp10 = 6.230u   tap_wn10 = 2.770u
