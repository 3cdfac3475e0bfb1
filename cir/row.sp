* ---------------------------------------------------------------------------
* row.sp   Auclane row: core, row lines and taps
* ---------------------------------------------------------------------------
* Reads the tap sizes (tap_wp1 .. tap_ln10) from tap_sizes.sp. The line
* parameters default to the typical line; a bench at another corner passes its own.
* GPIX1 to GPIX10 are the taps' outputs, each the gate of its pixel's enable switch.

.subckt row VDD VSS GATE_IN W0 W1 W2 W3 W4 W5 TEST_EN RING_OUT
+ GPIX1 GPIX2 GPIX3 GPIX4 GPIX5 GPIX6 GPIX7 GPIX8 GPIX9 GPIX10
+ rsq_tm2=0.011 ca_tm2=3.233e-18 cf_tm2=31.175e-18 k_wire=3 w_line=2e-6 l_seg=1.3e-3
+ pitch=35e-6 c_pixel=2e-15

* ---- core ------------------------------------------------------------------
XCORE  VDD VSS GATE_IN W0 W1 W2 W3 W4 W5 TEST_EN RING_OUT g0 d0  row_core

* ---- row lines ---------------------------------------------------------------
XLINES g0 d0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 VSS row_lines
+ rsq_tm2={rsq_tm2} ca_tm2={ca_tm2} cf_tm2={cf_tm2} k_wire={k_wire} w_line={w_line}
+ l_seg={l_seg} pitch={pitch} c_pixel={c_pixel}

* ---- taps --------------------------------------------------------------------
XTAP1  VDD VSS g1  d1  GPIX1  tap_rx wp={tap_wp1}  wn={tap_wn1}  lpmos={tap_lp1}  lnmos={tap_ln1}
XTAP2  VDD VSS g2  d2  GPIX2  tap_rx wp={tap_wp2}  wn={tap_wn2}  lpmos={tap_lp2}  lnmos={tap_ln2}
XTAP3  VDD VSS g3  d3  GPIX3  tap_rx wp={tap_wp3}  wn={tap_wn3}  lpmos={tap_lp3}  lnmos={tap_ln3}
XTAP4  VDD VSS g4  d4  GPIX4  tap_rx wp={tap_wp4}  wn={tap_wn4}  lpmos={tap_lp4}  lnmos={tap_ln4}
XTAP5  VDD VSS g5  d5  GPIX5  tap_rx wp={tap_wp5}  wn={tap_wn5}  lpmos={tap_lp5}  lnmos={tap_ln5}
XTAP6  VDD VSS g6  d6  GPIX6  tap_rx wp={tap_wp6}  wn={tap_wn6}  lpmos={tap_lp6}  lnmos={tap_ln6}
XTAP7  VDD VSS g7  d7  GPIX7  tap_rx wp={tap_wp7}  wn={tap_wn7}  lpmos={tap_lp7}  lnmos={tap_ln7}
XTAP8  VDD VSS g8  d8  GPIX8  tap_rx wp={tap_wp8}  wn={tap_wn8}  lpmos={tap_lp8}  lnmos={tap_ln8}
XTAP9  VDD VSS g9  d9  GPIX9  tap_rx wp={tap_wp9}  wn={tap_wn9}  lpmos={tap_lp9}  lnmos={tap_ln9}
XTAP10 VDD VSS g10 d10 GPIX10 tap_rx wp={tap_wp10} wn={tap_wn10} lpmos={tap_lp10} lnmos={tap_ln10}

.ends row
