# Segment capacitance held only the pixel loads

Symptom: the segment bench printed 72 fF a segment where 340 fF was expected.

Cause: ca_tm2 is in F/um^2 and cf_tm2 in F/um, while w_line and l_seg are in metres, so the
wire term came out near 1e-19 F.

Fix: row_segment converts both lengths to micrometres before using the capacitance figures.
