* ---------------------------------------------------------------------------
* row_lines.sp   Both 13 mm row lines, ten segments
* ---------------------------------------------------------------------------
* The parameters default to the typical line (kit's typical TopMetal2 sheet
* resistance at 27 C); a bench at another corner passes its own.

.subckt row_lines G0 D0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 VSS
+ rsq_tm2=0.011 ca_tm2=3.233e-18 cf_tm2=31.175e-18 k_wire=3 w_line=2e-6 l_seg=1.3e-3
+ pitch=35e-6 c_pixel=2e-15

XSEG1  G0 G1   D0 D1   VSS  row_segment rsq_tm2={rsq_tm2} ca_tm2={ca_tm2} cf_tm2={cf_tm2}
+ k_wire={k_wire} w_line={w_line} l_seg={l_seg} pitch={pitch} c_pixel={c_pixel}
XSEG2  G1 G2   D1 D2   VSS  row_segment rsq_tm2={rsq_tm2} ca_tm2={ca_tm2} cf_tm2={cf_tm2}
+ k_wire={k_wire} w_line={w_line} l_seg={l_seg} pitch={pitch} c_pixel={c_pixel}
XSEG3  G2 G3   D2 D3   VSS  row_segment rsq_tm2={rsq_tm2} ca_tm2={ca_tm2} cf_tm2={cf_tm2}
+ k_wire={k_wire} w_line={w_line} l_seg={l_seg} pitch={pitch} c_pixel={c_pixel}
XSEG4  G3 G4   D3 D4   VSS  row_segment rsq_tm2={rsq_tm2} ca_tm2={ca_tm2} cf_tm2={cf_tm2}
+ k_wire={k_wire} w_line={w_line} l_seg={l_seg} pitch={pitch} c_pixel={c_pixel}
XSEG5  G4 G5   D4 D5   VSS  row_segment rsq_tm2={rsq_tm2} ca_tm2={ca_tm2} cf_tm2={cf_tm2}
+ k_wire={k_wire} w_line={w_line} l_seg={l_seg} pitch={pitch} c_pixel={c_pixel}
XSEG6  G5 G6   D5 D6   VSS  row_segment rsq_tm2={rsq_tm2} ca_tm2={ca_tm2} cf_tm2={cf_tm2}
+ k_wire={k_wire} w_line={w_line} l_seg={l_seg} pitch={pitch} c_pixel={c_pixel}
XSEG7  G6 G7   D6 D7   VSS  row_segment rsq_tm2={rsq_tm2} ca_tm2={ca_tm2} cf_tm2={cf_tm2}
+ k_wire={k_wire} w_line={w_line} l_seg={l_seg} pitch={pitch} c_pixel={c_pixel}
XSEG8  G7 G8   D7 D8   VSS  row_segment rsq_tm2={rsq_tm2} ca_tm2={ca_tm2} cf_tm2={cf_tm2}
+ k_wire={k_wire} w_line={w_line} l_seg={l_seg} pitch={pitch} c_pixel={c_pixel}
XSEG9  G8 G9   D8 D9   VSS  row_segment rsq_tm2={rsq_tm2} ca_tm2={ca_tm2} cf_tm2={cf_tm2}
+ k_wire={k_wire} w_line={w_line} l_seg={l_seg} pitch={pitch} c_pixel={c_pixel}
XSEG10 G9 G10  D9 D10  VSS  row_segment rsq_tm2={rsq_tm2} ca_tm2={ca_tm2} cf_tm2={cf_tm2}
+ k_wire={k_wire} w_line={w_line} l_seg={l_seg} pitch={pitch} c_pixel={c_pixel}

.ends row_lines
