# The buffered tap cannot carry the shortest gates onto its local line

Symptom: with a local gate line of 37 pixel enables on 1 um Metal3 at a 35 um pitch (0.34 to
0.36 pF by AC) fed at its centre, and a four-inverter output stage between the combining node and the 0.35 pF local
line (taps 1 and 10 in the local_line bench, schematic), the 300 ps gate reaches every pixel
within 0.1 ps of the feed's width and 5.5 ps of its leading edge at tt, and the stage's rise and
fall into the line differ by 1.9 ps. The 120 ps gate gives no pulse at the feed at tt and at
both slow corners, and a 160 ps gate arrives 18 ps short at tt. At ss_cold and ss_hot the 300 ps
gate arrives 60 and 48 ps short and the stage's rise is 57 and 45 ps slower than its fall. The
pair deck gave a width sigma of 9.2 to 9.4 ps at ss_hot and 8.4 to 9.3 ps at ss_cold (two
samples each), with 45 to 51 and none of 80 receivers reaching 90 % of the supply. The fast corners pass the 120 ps gate, with t_rx up to 7.4 ps (ff_cold) and 11.1 ps
(ff_hot).

Cause: the gate is formed at the combining node, so both of its edges must then pass every
buffer stage as a pulse. The kit's sg13_lv PMOS gives about 130 uA/um against about 470 uA/um for
the NMOS (tt, 0.13u, full bias), so a balanced stage runs at P/N of 4 or more, and its rising edge
at a fan-out of 2 to 3 takes 80 to 140 ps at tt and about twice that at ss_hot. A pulse shorter
than about two such transitions loses height at the stage that drives the line, and the half
crossings move together. The PMOS also weakens more than the NMOS from tt to ss_hot (1.08 V,
85 C), so a P/N ratio that balances the two edges at tt leaves the rise 45 ps slow there.

These variants were simulated at tt on the local_line bench, none with a full 120 ps gate at
the feed:

| Output structure | Rise / fall into the line, 300 ps gap (ps) | 120 ps gap at the feed |
|---|---|---|
| Inverter pair, 30u/20u into the line | 166 / 172 | no pulse |
| Four inverters, 88u/24u into the line (kept) | 249 / 251 | no pulse |
| Inverted combining node at stage 5, three inverters | 225 / 225 | no pulse |
| Inverted combining node at stage 5, five inverters | 303 / 297 | no pulse |
| Pass gate driving the line, stages 4 to 6 scaled up to 20 times | no full swing | no pulse |

Fix: none in this attempt, which is the first recorded one; the receiver keeps its unbuffered
combining stage and one pixel load, and the local line is not placed in the row. Forming the
pulse at the line needs a combining stage that drives 0.35 pF with both edges, which the pass
gate does not do through its series PMOS. The second attempt is in
`rx-output-stage-edges-not-pulses.md`.
