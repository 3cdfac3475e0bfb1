# delay_gen's LVS refused the delay cell's wire estimates

Symptom: the first LVS of the drawn delay_gen failed with "the schematic holds ideal
elements, which can't be drawn: XF1/XCW1, XF1/XCW2, ...".

Cause: the schematic of a drawn block may hold only devices that the layout has. delay_gen
instantiates delay_cell, whose cparasitic wire estimates come in with it.

Fix: the XCW wire estimates were taken out of cir/delay_cell.sp as well as cir/delay_gen.sp,
because the drawn delay_gen holds the cells flattened and its extraction gives their wiring.
