* ---------------------------------------------------------------------------
* row_segment.sp   1.3 mm of both shielded TopMetal2 row lines
* ---------------------------------------------------------------------------
* G_A/G_B and D_A/D_B are the GATE and GATE_DELAY line ends. Each line is a
* four-section pi ladder of the kit's Rparasitic and cparasitic. The line
* parameters default to the typical line, with ca_tm2 in F/um^2 and cf_tm2 in F/um.

.subckt row_segment G_A G_B D_A D_B VSS
+ rsq_tm2=0.011 ca_tm2=3.233e-18 cf_tm2=31.175e-18 k_wire=3 w_line=2e-6 l_seg=1.3e-3
+ pitch=35e-6 c_pixel=2e-15

* ---- line figures ---------------------------------------------------------
* TopMetal2 sidewall coupling from the kit's extraction rules is
* 227.323 / (s + 1.893) aF/um at a spacing of s um. The grounded shield
* between the lines leaves the lines 3 * w_line apart edge to edge, and
* k_shield is the share of that field which passes over the shield. It is an
* estimate for a shield as thick as the lines, to be replaced by extraction.
.param n_pix    = 'floor(l_seg / pitch) - 1'
.param r_line   = 'rsq_tm2 * l_seg / w_line'
.param c_wire   = 'k_wire * (ca_tm2 * w_line * 1e6 + 2 * cf_tm2) * l_seg * 1e6'
.param c_line   = 'c_wire + n_pix * c_pixel'
.param k_shield = 0.1
.param c_couple = 'k_shield * 227.323e-18 / (3 * w_line * 1e6 + 1.893) * l_seg * 1e6'
.param r_sec    = 'r_line / 4'
.param c_sec    = 'c_line / 4'
.param cc_sec   = 'c_couple / 4'

* ---- GATE line -------------------------------------------------------------
XRG1 G_A  g1   rparasitic r='r_sec'
XRG2 g1   g2   rparasitic r='r_sec'
XRG3 g2   g3   rparasitic r='r_sec'
XRG4 g3   G_B  rparasitic r='r_sec'
XCG0 G_A  VSS  cparasitic c='c_sec / 2'
XCG1 g1   VSS  cparasitic c='c_sec'
XCG2 g2   VSS  cparasitic c='c_sec'
XCG3 g3   VSS  cparasitic c='c_sec'
XCG4 G_B  VSS  cparasitic c='c_sec / 2'

* ---- GATE_DELAY line -------------------------------------------------------
XRD1 D_A  d1   rparasitic r='r_sec'
XRD2 d1   d2   rparasitic r='r_sec'
XRD3 d2   d3   rparasitic r='r_sec'
XRD4 d3   D_B  rparasitic r='r_sec'
XCD0 D_A  VSS  cparasitic c='c_sec / 2'
XCD1 d1   VSS  cparasitic c='c_sec'
XCD2 d2   VSS  cparasitic c='c_sec'
XCD3 d3   VSS  cparasitic c='c_sec'
XCD4 D_B  VSS  cparasitic c='c_sec / 2'

* ---- residual coupling through the shield ----------------------------------
XCC0 G_A  D_A  cparasitic c='cc_sec / 2'
XCC1 g1   d1   cparasitic c='cc_sec'
XCC2 g2   d2   cparasitic c='cc_sec'
XCC3 g3   d3   cparasitic c='cc_sec'
XCC4 G_B  D_B  cparasitic c='cc_sec / 2'

.ends row_segment
