* ---------------------------------------------------------------------------
* row.sp   Auclane row: bias, delay generator, drivers, lines and taps
* ---------------------------------------------------------------------------
* Reads the tap sizes (tap_wp1 .. tap_wn10) from tap_sizes.sp, which every
* bench that places a row includes along with row_core.sp.

.subckt row VDD VSS GATE_IN W0 W1 W2 W3 W4 W5 TEST_EN RING_OUT
+ GPIX1 GPIX2 GPIX3 GPIX4 GPIX5 GPIX6 GPIX7 GPIX8 GPIX9 GPIX10

* ---- core ------------------------------------------------------------------
XCORE  VDD VSS GATE_IN W0 W1 W2 W3 W4 W5 TEST_EN RING_OUT g0 d0  row_core

* ---- row lines ---------------------------------------------------------------
XSEG1  g0 g1  d0 d1  VSS  row_segment
XSEG2  g1 g2  d1 d2  VSS  row_segment
XSEG3  g2 g3  d2 d3  VSS  row_segment
XSEG4  g3 g4  d3 d4  VSS  row_segment
XSEG5  g4 g5  d4 d5  VSS  row_segment
XSEG6  g5 g6  d5 d6  VSS  row_segment
XSEG7  g6 g7  d6 d7  VSS  row_segment
XSEG8  g7 g8  d7 d8  VSS  row_segment
XSEG9  g8 g9  d8 d9  VSS  row_segment
XSEG10 g9 g10 d9 d10 VSS  row_segment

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
