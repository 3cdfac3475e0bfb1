.. ---------------------------------------------------------------------------
.. design_review.rst   Faults found in the plan and their cover
.. ---------------------------------------------------------------------------

=====================================
Auclane design review of the plan
=====================================

1. Findings
===========

The plan was reviewed against the specification before any circuit existed, by working
concrete cases through it at the worst corner. The table below lists each fault with its
failing case, its severity, the fix taken into the plan or the circuit, and the test or run
that covers it. Rows R10 and R11 come from a second reading of the plan, and R12 and R13 from
runs of the first row. Figures quoted from runs are schematic figures.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Driver current mirrored from the beta multiplier with a fixed 65 mV threshold split
       gives +73 to +94 ps of skew at ss_hot and -63 to -99 ps at ff_cold, so the 100 ps
       skew limit fails with the receivers' share.
     - serious
     - slew_bias sets the ramp from a replica of the tap switching point over an rppd, so the
       compensation follows R_rppd C. Drivers are budgeted by slope and slope match.
     - ``row.skew_ps`` at the five corners; the tap-threshold bench (``taps``) with the
       ``tap_order`` and ``tap_split`` rows, which reads cir/tap_sizes.sp.
   * - R2
     - The tester procedure extrapolated the ring's local slope at W = 62 and 63 to I_fix,
       so a 3 % bow of the delay law gives 17 to 30 % width error.
     - serious
     - The procedure scales the model's typical width-code curve by the measured period
       difference and adds a corner-free offset.
     - Not built yet: the tester bench and a pytest of the procedure on a bowed synthetic law
       are listed in signoff/pending.
   * - R3
     - Small tap inputs, a 1:200 slew mirror and the 3 d slope sensitivity of the width give
       8.8 to 11.5 % sigma at the 300 ps code, so one of 40 runs passes 25 %.
     - serious
     - Tap inputs of about 1.1 um^2 of gate a device pair, slew legs of about 100 uA at
       1:20 with large common-centroid devices, slope match budgeted at 1 % sigma.
     - ``mismatch.width_dev_pct``, 40 runs at each temperature end at 1.08 V.
   * - R4
     - GATE and GATE_DELAY side by side couple by about 22 % of the line capacitance, which
       shortens every gate shorter than the ramp by about 22 %.
     - serious
     - A grounded TopMetal2 shield between the lines. row_segment carries both lines and the
       residual coupling through the shield as its own cparasitic.
     - The row bench with the two-line segment; the segment bench (``segment``) prints the
       coupling beside the kit's sidewall figure, row ``segment_coupling``.
   * - R5
     - Three planted faults could not move their figure.
     - moderate
     - The model-moving fault is a half-width starving NMOS in delay_cell, the tap sizes live
       in cir/tap_sizes.sp, and the logic fault wraps at 62.
     - Not built yet: the four faults are listed in signoff/pending.
   * - R6
     - At a fixed 1.08 V the operating point lands on the running state, so
       ``mismatch.started`` could not fail.
     - moderate
     - Every sample and its twin start from 0 V through the 10 us ramp. The start-up leg was
       then found not to be needed by the kit's models (note on the start-up leg), so the
       figure still cannot show a dead leg.
     - ``mismatch.started``; the limitation is kept in signoff/pending.
   * - R7
     - 213 bank units on the beta multiplier's loop node stretch its settling to 1.4 us at
       ss_cold.
     - moderate
     - bias_ref's outputs are copies, and code_bank has its own diode leg.
     - ``startup.settle_ns`` at the five corners.
   * - R8
     - Ring mode drove the 3.4 pF line and a divide-by-64 from reset took 10 to 30 minutes a
       corner, so CI passed 30 minutes.
     - moderate
     - TEST_EN holds both driver inputs low; the CPU time of one whole-row run was measured
       before the benches were fixed.
     - The CPU time recorded in the README; CI's duration with each landing.
   * - R9
     - code_bank had no IFIX port; the reference spread is +60 % / -40 %; the delay
       generator's bias draws about 1 mW.
     - moderate
     - IFIX port added; targets of 150 ps and 2 ns at typical; power split redone.
     - ``row.gated_taps``, ``row.width_short_ps`` and ``row.width_long_ps`` at the five
       corners, ``row.power_mw``.
   * - R10
     - The delay cell is budgeted only by its local slope at the two longest codes, which the
       ring reads. A law whose shape moves between corners changes the width at W = 0 and at
       the 300 ps code without moving the ring, so the tester's prediction drifts.
     - serious
     - Also budget the ratios of the delay differences from W = 0 and from the 300 ps code to
       I_fix over the W = 62 to 63 difference, within 5 % of typical at every corner. The first
       delay cell missed this by up to 49 % at the delay generator's outputs. The redesigned
       generator has one strong-input cell a branch and a second cell in the ring's return
       path, and keeps both ratios within -3.6 % to +5.9 % of typical (schematic), still
       outside the 5 % budget at ff_cold.
     - The delay law bench (``delay_law``) with rows ``delay_law_ratio_short`` and
       ``delay_law_ratio_300`` at the five corners.
   * - R11
     - The tap forms G and not GD, so GATE must still be high when GATE_DELAY crosses. A
       GATE_IN pulse shorter than the widest gate plus the slowest ramp cuts the gate, and a
       half-period pulse never shows it.
     - moderate
     - Minimum GATE_IN high and low times of 10 ns are specified in the datasheet, and the row
       bench runs at them at every corner. The case held: a 5 ns high time at ss_cold cut the
       W = 63 gate from 4190 ps to 2872 ps and gave a margin of -2390 ps (one schematic run of
       the row deck).
     - Rows ``gate_high_margin`` and ``gate_min_times_taps`` at every corner, with GATE_IN
       high and low for 10 ns each.
   * - R12
     - The mismatch bench used W = 30, picked at tt, 1.2 V, 27 C. At 1.08 V its mismatch-free
       twin was 429 ps at -20 C and 230 ps at 85 C, so the width row was judged on gates far
       from 300 ps.
     - serious
     - The code nearest 300 ps at each condition comes from a recorded search on the far-tap
       twin (``make code300``, doc/code_300ps.txt: W = 21 and W = 37). The bench fails at a
       condition with no recorded code and prints the twin's width.
     - Row ``mc_twin_width``, the twin within one code step (10 ps) of 300 ps at both ends.
   * - R13
     - Six mismatch samples of the row at tt gave a tap-to-tap width spread of 40 to 65 ps and
       a missing pulse at W = 0 in two of them.
     - serious
     - The receivers' line inverters have four times the gate area. Four samples now give 24
       to 50 ps (40 to 54 ps before, same seeds), every tap gated at W = 30, and one tap
       without a pulse at W = 0 in one sample.
       The spread is still missed in one sample (doc/mismatch_shares.rst).
     - Rows ``mc_width_match`` and ``mc_gated_taps_300ps``, four samples of the row at tt.
