# Delay law ratios still move with the supply

Symptom: with the strong-input cell and 2u start NANDs the delay law bench (`signoff sim`,
schematic) kept ratio_short within -4.7 % (ss_hot) to +6.5 % (ff_cold) of tt and ratio_300
within -6.1 % (ss_hot) to +6.5 % (ff_cold), outside the 5 % budget at those two corners. At the tt process
the supply alone moved ratio_short by -2.9 % at 1.08 V and +3.9 % at 1.32 V, and the
temperature by +1.2 % at -20 C and -2.8 % at 85 C (development copy of the same bench).

Cause, in part: the input device holds nstack at about VDD less its own gate-source voltage,
while the diode of delay_gen sits at its own gate-source voltage. In weak inversion the kit's
devices carry noticeably more current at the higher drain voltage, so the starving devices carry
more than the diode at the low codes, and by an amount that grows with the supply. A DC sweep of
one stage put this share of the corner spread at -2.3 % (ss_hot) and +3.1 % (ff_cold). The rest
was not isolated.

Tried without success (delay law bench at tt, ss_hot and ff_cold, development copies, ratio_short
at ss_hot and ff_cold against tt):
- input devices of 32u/16u or 24u/24u: the same spread (-5.2 % to +6.6 %, -5.5 % to +8.4 %);
- narrower starving devices, w/l of 8 (NMOS) and 32 (PMOS), then 11 and 45: -10.0 % to +6.8 %
  and -6.0 % to +6.5 %;
- wider (20.4u, 48u) or shorter (0.5u, 0.35u) starving devices: -4.9 % to +7.7 % and -3.7 % to
  +7.6 %;
- starving devices of 1.25u and 0.75u length: -8.1 % to +9.6 %;
- NMOS input devices of 6u with 24u PMOS: -8.4 % to +6.0 %;
- each starving device and diode split into two stacked devices as a self-cascode: -20.4 % to
  +4.4 %, because the stack leaves saturation at 1.08 V at IFIX.

Fix, in part: the start NANDs that launch the edge into the width cell were 2u devices driving
36 um of input gate. At 8u the launch edge is sharp, and the bench (`signoff sim`, schematic)
gives ratio_short at +4.0 % (ss_cold), -1.1 % (ss_hot), +5.7 % (ff_cold) and +0.8 % (ff_hot) of
tt, and ratio_300 at +2.9 %, -3.6 %, +5.9 % and +0.7 %. 16u start NANDs gave the same spread.
ff_cold still misses the 5 % budget. A cascode in the starving path biased so that the diode
and the starving device see the same drain voltage might remove the remaining supply term, at
the cost of headroom at 1.08 V and more overdrive at the switching point. It was not tried.
