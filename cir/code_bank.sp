* ---------------------------------------------------------------------------
* code_bank.sp   Binary PMOS mirror bank for the width code
* ---------------------------------------------------------------------------

.subckt code_bank VDD VSS IBANK W0 W1 W2 W3 W4 W5 ICODE IFIX

* ---------------------------------------------------------------------------
* Bank diode
* ---------------------------------------------------------------------------
* The unit is w=1u l=3u at 2 uA. Every group is one device with a finger per unit, because
* copies made with m would share one mismatch draw.
XD     IBANK   IBANK   VDD     VDD  sg13_lv_pmos w=5u   l=3u ng=5   as=1.1p   ad=1.1p   ps=8.2u    pd=8.2u     $ 5 units carry the 10 uA of IBANK

* ---------------------------------------------------------------------------
* Code units
* ---------------------------------------------------------------------------
* Each binary group feeds ICODE through a series switch, off while its bit is high.
* The switches have one 1u finger per unit, so every unit sees the same drop.
XU0    drain0  IBANK   VDD     VDD  sg13_lv_pmos w=1u   l=3u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    $ 1 unit, 3 um2 for 0.7 % sigma
XU1    drain1  IBANK   VDD     VDD  sg13_lv_pmos w=2u   l=3u ng=2   as=0.68p  ad=0.38p  ps=5.36u   pd=2.76u    $ 2 units
XU2    drain2  IBANK   VDD     VDD  sg13_lv_pmos w=4u   l=3u ng=4   as=1.06p  ad=0.76p  ps=8.12u   pd=5.52u    $ 4 units
XU3    drain3  IBANK   VDD     VDD  sg13_lv_pmos w=8u   l=3u ng=8   as=1.82p  ad=1.52p  ps=13.64u  pd=11.04u   $ 8 units
XU4    drain4  IBANK   VDD     VDD  sg13_lv_pmos w=16u  l=3u ng=16  as=3.34p  ad=3.04p  ps=24.68u  pd=22.08u   $ 16 units
XU5    drain5  IBANK   VDD     VDD  sg13_lv_pmos w=32u  l=3u ng=32  as=6.38p  ad=6.08p  ps=46.76u  pd=44.16u   $ 32 units

XW0    ICODE   W0      drain0  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    $ drop under 10 mV per unit
XW1    ICODE   W1      drain1  VDD  sg13_lv_pmos w=2u   l=0.13u ng=2   as=0.68p  ad=0.38p  ps=5.36u   pd=2.76u    $ one finger per unit
XW2    ICODE   W2      drain2  VDD  sg13_lv_pmos w=4u   l=0.13u ng=4   as=1.06p  ad=0.76p  ps=8.12u   pd=5.52u    $ one finger per unit
XW3    ICODE   W3      drain3  VDD  sg13_lv_pmos w=8u   l=0.13u ng=8   as=1.82p  ad=1.52p  ps=13.64u  pd=11.04u   $ one finger per unit
XW4    ICODE   W4      drain4  VDD  sg13_lv_pmos w=16u  l=0.13u ng=16  as=3.34p  ad=3.04p  ps=24.68u  pd=22.08u   $ one finger per unit
XW5    ICODE   W5      drain5  VDD  sg13_lv_pmos w=32u  l=0.13u ng=32  as=6.38p  ad=6.08p  ps=46.76u  pd=44.16u   $ one finger per unit

* ---------------------------------------------------------------------------
* Base and fixed units
* ---------------------------------------------------------------------------
* The base group of 11 units stays on with every bit high and sets the widest gate, under
* 4.5 ns at ss_cold. The fixed group is 109 units, 1.47 times ICODE at W = 0. The shortest
* gate is the difference of the two cells' delays at 74 and 109 units, and this ratio holds
* it between 120 and 250 ps at every corner. The series devices are always on and copy the
* code switches' drop, so all outputs keep the same ratio.
XK     drain_base  IBANK  VDD         VDD  sg13_lv_pmos w=11u   l=3u    ng=11   as=2.24p   ad=2.24p   ps=16.48u   pd=16.48u   $ 11 units, k0
XKS    ICODE       VSS    drain_base  VDD  sg13_lv_pmos w=11u   l=0.13u ng=11   as=2.24p   ad=2.24p   ps=16.48u   pd=16.48u   $ matches the code switches
XF     drain_fix   IBANK  VDD         VDD  sg13_lv_pmos w=109u  l=3u    ng=109  as=20.86p  ad=20.86p  ps=151.72u  pd=151.72u  $ 109 units
XFS    IFIX        VSS    drain_fix   VDD  sg13_lv_pmos w=109u  l=0.13u ng=109  as=20.86p  ad=20.86p  ps=151.72u  pd=151.72u  $ matches the code switches

.ends code_bank
