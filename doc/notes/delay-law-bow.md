# Delay law bows with the starving devices' length

Symptom: with 0.5 um starving devices the local slope at the two longest codes was 0.924 of the
chord to I_fix at ss_cold (0.972 at tt). An added node capacitor made it worse (0.948 to 0.922
with two cells).

Cause: the starving devices' length sets the bow, and a longer NMOS reverses it. The mechanism
was not isolated.

Fix: four cells a branch, no added node capacitor and an NMOS starving length of 0.85 um, which
gives 1.042 at tt and 0.951 at ss_cold. The shape of the law still moved between corners, which
the next note covers.

# Short widths move against the ring between corners

Symptom: the delay law bench (`signoff sim ... delay_law`, schematic) on the cell above, four
cells a branch with 4u/2u input devices, gave ratio_short = 0.0725 at tt, 0.108 at ss_cold
(+49 %), 0.0795 at ss_hot, 0.0747 at ff_cold and 0.0418 at ff_hot (-42 %). ratio_300 moved by
+45 % and -35 %. The ratio followed the absolute current, highest where I_u is lowest.

Cause: in a chain of starved inverters the next stage switches only when its input device that
turns off can no longer carry the starved current. That point lies an overdrive of the input
device (and the starving device's saturation voltage) away from the far rail, and the overdrive
grows as the square root of the current. Eight stages with small input devices each had an
overdrive of about 0.3 V at IFIX, a large share of the swing at 1.08 V.

Fix: one cell a branch with 24u/12u input devices, whose gates are most of the stage load. For a
given delay the overdrive falls with the number of stages, so two stages with large inputs keep
it small. The bench (`signoff sim`, schematic, five corners) then gave ratio_short within
-4.7 % to +6.5 % of tt and ratio_300 within -6.1 % to +6.5 %, with ss_hot and ff_cold at the
ends. Sharper start NANDs then brought the worst to +5.9 % (ff_cold), see the note on the
supply dependence.
