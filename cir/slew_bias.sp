* ---------------------------------------------------------------------------
* slew_bias.sp   Driver slope bias from a tap switching-point replica
* ---------------------------------------------------------------------------

.subckt slew_bias VDD VSS IFLOOR ISLEW_G ISLEW_GD

* ---------------------------------------------------------------------------
* Switching-point replica
* ---------------------------------------------------------------------------
* The stack current is (VDD - Vsg_p - Vgs_n) / R. The PMOS has the taps'
* channel length and runs near threshold, so the current follows the
* receivers' threshold split and the compensation follows R x C.
XMPR  P P VDD VDD sg13_lv_pmos w=100u l=0.13u ng=10 as=22p ad=19p ps=124.4u pd=103.8u     $ tap length, wide enough to sit near |Vtp|
* The stack resistor is silicided poly, +3100 ppm/K, so the ramp follows the
* line's aluminium over temperature. It is eight straight 180 um bars in
* series: one 1.4 mm bar left the whole row with no operating point.
XR1   P  R1 VSS rsil w=0.5u l=179.375u                                                      $ 8 x 2.47 kohm, about 20 kohm
XR2   R1 R2 VSS rsil w=0.5u l=179.375u
XR3   R2 R3 VSS rsil w=0.5u l=179.375u
XR4   R3 R4 VSS rsil w=0.5u l=179.375u
XR5   R4 R5 VSS rsil w=0.5u l=179.375u
XR6   R5 R6 VSS rsil w=0.5u l=179.375u
XR7   R6 R7 VSS rsil w=0.5u l=179.375u
XR8   R7 Q  VSS rsil w=0.5u l=179.375u
XMNR  Q Q VSS VSS sg13_lv_nmos w=8u l=0.3u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u       $ 0.3u sets the NMOS share of the corner tracking

* Half-scale copy
XMNC  D Q VSS VSS sg13_lv_nmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u        $ half of MNR to save current

* ---------------------------------------------------------------------------
* Floor current
* ---------------------------------------------------------------------------
* Only an eighth of IFLOOR is added. A larger floor holds the current up at
* ss_cold, where the threshold split is smallest, and the skew tracking
* is lost.
XMNF  IFLOOR IFLOOR VSS VSS sg13_lv_nmos w=16u l=4u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u $ 8 units, ratio 8:1 to MNFM
XMNFM D IFLOOR VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ one unit of 2u/4u

* ---------------------------------------------------------------------------
* Sum and output mirror
* ---------------------------------------------------------------------------
XMPD  D D VDD VDD sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u         $ long channel, 1:1 with MPM
XMPM  X D VDD VDD sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u         $ equal to MPD
XMNM  X X VSS VSS sg13_lv_nmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u          $ 2 units of 2u/4u, 16 um^2

* Output legs
* MNM, MG and MGD share one 2u/4u unit and are placed in one common-centroid
* array with dummies. Each leg is 256 um^2 at an overdrive of about 0.2 V,
* which puts the leg-to-leg sigma near 0.25 %.
XMG   ISLEW_G  X VSS VSS sg13_lv_nmos w=64u l=4u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u $ 32 units, 16 x MNM, 245 uA at tt
XMGD  ISLEW_GD X VSS VSS sg13_lv_nmos w=64u l=4u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u $ equal to MG

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
XCWP  P      VSS cparasitic c=3f
XCWQ  Q      VSS cparasitic c=2f
XCWD  D      VSS cparasitic c=3f
XCWX  X      VSS cparasitic c=5f
XCWF  IFLOOR VSS cparasitic c=2f

.ends slew_bias
