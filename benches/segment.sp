Auclane row segment: line resistance, capacitance and line-to-line coupling
* ---------------------------------------------------------------------------
* segment.sp   One 1.3 mm segment of both row lines
* ---------------------------------------------------------------------------
* The GATE line is driven at both ends, the GATE_DELAY line is held at AC
* ground, so the current into GATE_DELAY is the coupling alone.
.include $ROOT/cir/row_segment.sp

.csparam side_ff = '227.323e-18 / (w_line * 1e6 + 1.893) * l_seg * 1e6 * 1e15'

* ---- capacitance ----------------------------------------------------------
Vg     ga  0  dc 0 ac 1
Rtie   ga  gb 1m
Vd     da  0  dc 0 ac 0
Rtied  da  db 1m
Xseg   ga  gb da db 0 row_segment
+ rsq_tm2={rsq_tm2} ca_tm2={ca_tm2} cf_tm2={cf_tm2} k_wire={k_wire} w_line={w_line}
+ l_seg={l_seg} pitch={pitch} c_pixel={c_pixel}

* ---- resistance -----------------------------------------------------------
Vr     ra  0  dc 1m
Vrgnd  rb  0  dc 0
Xres   ra  rb na nb 0 row_segment
+ rsq_tm2={rsq_tm2} ca_tm2={ca_tm2} cf_tm2={cf_tm2} k_wire={k_wire} w_line={w_line}
+ l_seg={l_seg} pitch={pitch} c_pixel={c_pixel}
Rna    na  0  1meg
Rnb    nb  0  1meg

.control
op
let r_ohm = 1m / abs(i(Vrgnd))
echo "seg_r_ohm = $&r_ohm"
ac lin 1 1meg 1meg
let w = 2 * pi * 1e6
let c_total_ff = abs(imag(i(Vg))) / w * 1e15
let c_couple_ff = abs(imag(i(Vd))) / w * 1e15
let c_line_ff = c_total_ff - c_couple_ff
let couple_pct = 100 * c_couple_ff / c_line_ff
echo "seg_c_ff = $&c_line_ff"
echo "seg_couple_ff = $&c_couple_ff"
echo "seg_kit_side_ff = $&side_ff"
echo "seg_couple_pct = $&couple_pct"
.endc
.end
