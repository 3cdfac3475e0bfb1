* ---------------------------------------------------------------------------
* tap_sizes.sp   Receiver sizes of the ten row taps
* ---------------------------------------------------------------------------
* The switching point falls along the row as the line's Elmore delay rises,
* 2x - x^2 of the far-end figure at position x, from about 600 mV at tap 1 to
* about 555 mV at tap 10 (typical). The DC split is 45 mV and not the 66 mV
* that the ramp slope alone asks for, because the stronger NMOS of the far
* taps also makes their first stage faster on the ramp. Every pair keeps
* wp + wn = 4.5u so that the input load is the same at each tap.

.param tap_wp1  = 3.670u   tap_wn1  = 0.830u
.param tap_wp2  = 3.570u   tap_wn2  = 0.930u
.param tap_wp3  = 3.475u   tap_wn3  = 1.025u
.param tap_wp4  = 3.385u   tap_wn4  = 1.115u
.param tap_wp5  = 3.305u   tap_wn5  = 1.195u
.param tap_wp6  = 3.240u   tap_wn6  = 1.260u
.param tap_wp7  = 3.185u   tap_wn7  = 1.315u
.param tap_wp8  = 3.145u   tap_wn8  = 1.355u
.param tap_wp9  = 3.125u   tap_wn9  = 1.375u
.param tap_wp10 = 3.115u   tap_wn10 = 1.385u
