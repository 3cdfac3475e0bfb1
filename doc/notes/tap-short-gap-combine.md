# Short gates shrank at the combining stage

Symptom: with four inverters a line and the pass gate and pull-down driving GPIX, the rx_edges
bench gave a width offset of -16.6 ps at tt and -65 ps at ss_hot at the 120 ps gap, against
+2.8 and +0.9 ps at 300 ps. With a two-inverter buffer after the pass gate, made of the same
devices, a development deck on single edges gave +28 ps at 120 ps and +31 ps at 300 ps at tt,
and -33 ps and +44 ps at ss_hot.

Cause: the two chains do not meet before the combining stage, so only its edges decide how a
short gate is cut. The fourth stage and the pass gate charged the pixel (or the buffer) with
edges still slowed by the line inverters, 90 to 160 ps from 20 to 80 %, while the pull-down
fires early in the rise of its gate. A 120 ps pulse was cut before it reached full swing, by
an amount that depends on the corner, so no sizing of the pull-down against the pass gate
could centre both gaps.

Fix: two more inverters a line, small and fast (stages 5 and 6), and GPIX taken straight from
the pass gate and the pull-down. Both lines still pass the same six stages. rx_edges now gives
offsets of -1.8 to +2.54 ps over both gaps, both tap sizes and all five corners, with one
pulse a cycle at every receiver.
