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
that covers it. Rows R10 and R11 come from a second reading of the plan, and R12 to R16 from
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
     - ``tester.width_error_pct`` at the five corners, and tests/test_tester.py, which runs
       the procedure on a synthetic law whose local slope at W = 62 and 63 lies 3 % off its
       chord.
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
     - Faults ``tap_sizes_reversed`` (row ``tap_order``), ``bank_unit_dummy`` (LVS of the
       code bank), ``delay_cell_half_width`` (row ``cell_edge_ratio`` of the ``cell`` bench,
       which times the schematic delay cell alone with the same deck as the model bench) and
       ``divider_wrap_62`` (row ``logic_failures``).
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
   * - R14
     - The drawn tap loads each line with far more than a modelled pixel's 2 fF, so a row in
       which every pixel carries the receiver has a slower slope, more line lag and more
       spread than the row bench shows.
     - moderate
     - The tap_cin bench measures the receiver's input at 100 MHz with the line low. The
       larger receivers of R13 raised it from 13.1 fF to 49.7 fF at tt (48.0 to 51.2 fF over
       the corners, schematic). The datasheet states it, and the whole row is also run with
       every pixel at 50 fF. At tt all taps gate with 48 ps of skew, but at the crossings the
       same load gave 147 ps (ss_cold_hv) and 370 ps (ff_hot_lv) of skew (doc/crossings.rst).
     - Bench ``tap_cin``; rows ``pixel_rx_gated_taps``, ``pixel_rx_skew`` and
       ``pixel_rx_width_match``, the row at tt with c_pixel = 50 fF. The crossing figures are
       listed in signoff/pending.
   * - R15
     - The far taps fired 81 ps early at ss_cold and 22 ps early at ff_cold, because the line
       follows aluminium (+3530 ppm/K) while the ramp was set over an rppd (+170 ppm/K).
     - moderate
     - The slew bias resistor is the kit's rsil (+3100 ppm/K), eight 179 um bars in series.
       On the schematic it brought ss_cold to 72 ps and ff_cold to 15 ps. The 60 ps design
       target is still missed at ss_cold, where most of the over-compensation comes from the
       replica at 1.08 V and -20 C (note on the cold corners).
     - Row ``skew`` at the five corners; own row ``skew_target`` (60 ps), listed in
       signoff/pending.
   * - R16
     - At a fixed code the width is 1.87 times longer at -20 C than at 85 C (tt, 1.08 V),
       because the beta multiplier's current rises with temperature.
     - moderate
     - Stated in the datasheet with the recalibration of the code table through the test
       mode. A temperature-flat width is later work.
     - The datasheet's sections on width against code and on test mode. The code nearest
       300 ps is W = 10 at -20 C and W = 19 at 85 C on the drawn core (``make code300``).

2. Review of the one-cell delay generator
==========================================

The delay generator was changed to one strong-input delay cell a branch, with a second cell in
the ring's return path. The change was reviewed against the specification and the changed
plan alone, by hand calculation and small decks of bare cells with ideal bias currents. The
table lists what that review found.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R17
     - A tester procedure that adds the typical path offset (about 57 ps of the 154 ps W = 0
       width) as a fixed term predicts +14 % at ff_hot and -12 % at ss_cold, because the
       offset scales with the corner like the rest of the width.
     - serious
     - The procedure scales the whole typical width-code curve, offset included, by the
       ratio of the measured to the modelled period step. That gives +1.3 % and -1.1 % on
       the same figures. With the drawn core it left W = 0 at -16.3 % at ss_hot, so a fixed
       5.5 ps is added to every width (doc/notes/tester-path-offset.md).
     - ``tester.width_error_pct`` at the five corners, and a pytest case whose path offset
       scales with the corner.
   * - R18
     - The delay-law ratios miss the 5 % band at ff_cold (+5.7 % and +5.9 % on the schematic),
       and in a bare cell they move with the absolute current (+2.4 % at 1.2 uA and -4.5 %
       at 3.2 uA a unit), so a crossing of fast, hot transistors with low reference current
       gave about +11 %.
     - moderate
     - No fix in this design. The rows stay listed with their figures, and the crossings are
       run.
     - Rows ``delay_law_ratio_short`` and ``delay_law_ratio_300``; the delay_law bench in
       the crossing runs (doc/crossings.rst).
   * - R19
     - A return-cell twin that shares the delayed branch's bias would kick VBP and VBN while
       the delayed cell ramps (a bare-cell deck moved W = 63 by -7 %), and the ring, with the
       fast branch idle, cannot see it.
     - moderate
     - None needed in this design. The fast branch's twin is starved from IFIX through the
       fast branch's own diode pair, and the delayed branch's return cell switches only
       after the delayed edge has left its cell. Each bias node carries 600 fF of MIM
       decoupling. A run with the fast branch idle against switching was not made.
     - The delay_law bench, which measures the widths with both branches switching.
   * - R20
     - The W = 0 far-tap width misses the 150 ps target at tt (154 ps on the schematic), and
       extraction could push the worst corner towards 300 ps.
     - minor
     - None in the circuit. The width is judged on the extracted core.
     - Row ``width_short`` with the drawn delay_gen; row ``gate_width_short`` of
       signoff/delay_gen.toml.
   * - R21
     - Jitter at W = 63 from the starved stages' integrated current noise is about 7 ps at
       tt, above the 5 ps stretch figure, and a single .noise figure does not name its code.
     - minor
     - The jitter estimate is printed for W = 63 and labelled as one. The model bench prints
       its own estimate at W = 0, the 300 ps code and W = 63 (doc/model.rst).
     - Stretch row ``jitter``, listed in signoff/pending.
   * - R22
     - The fast branch's bias leg at ss_cold, 1.08 V, with the reference 60 % high (285 uA)
       leaves about 47 mV to spare on its NMOS mirror, against 100 mV in the budget.
     - minor
     - Not mended. A DC headroom row on the delay generator's bias is not built yet.
     - Listed in signoff/pending.
   * - R23
     - The tester's ring after reset needs 96 to 128 ring periods a code, which with the
       reference, bank, both branches and the controller passes the 2 CPU-minute bound of one
       run.
     - minor
     - The tester bench will run W = 62 and 63 as separate jobs from the operating point,
       with its CPU time recorded.
     - The tester bench prints each ring run's CPU seconds. The runs took 173 to 238 s at the
       five corners, so the 2 CPU-minute bound is not met.

3. Review of the signed-off row
===============================

With every row of the specification met on the extracted core, the design was reviewed against
its sign-off runs, a few further runs of its benches and its documents. The table lists the
findings. Where a fix is not built yet, the last column names the bench or row that is planned
for it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R24
     - The tap's two edges take unequal paths. GATE reaches the rising edge of GPIX through
       four inverters and a NAND pull-down, GATE_DELAY its falling edge through five
       inverters and a NAND pull-up. The receiver adds t_rx to every width: 59.7 ps at tt,
       91.4 ps at ss_cold, 91.7 ps at ss_hot, 38.7 ps at ff_cold and 40.7 ps at ff_hot
       (model bench). t_rx follows process rather than the starved current, so the rings at
       ss_hot and ff_cold run within 0.2 % of each other while their W = 0 widths differ by
       29 %.
     - serious
     - Built. Both lines pass a line inverter and five inverters of the same sizes to a
       pass-gate combining stage (cir/tap_rx.sp). The shortest full-swing width is made in
       the delay generator, which the ring sees (R35).
     - ``rx_edges.rx_offset_abs_ps`` (row ``rx_offset``, within 5 ps at the five corners);
       the pair deck's mean widths on each tap's own slope.
   * - R25
     - The tester procedure is judged only on the runs that set its offset. Any offset from
       2.4 ps to 7.9 ps meets the five corners, with 1.3 % to spare at ss_hot and 2.1 % at
       ff_cold. The procedure has not been run on a die with mismatch, at a crossing or
       between the corner temperatures.
     - serious
     - Not built yet. The fast branch is to be closed into a second ring in test mode, and the
       procedure's constants are to come from the design rather than from the judged runs.
     - Planned: own tester rows on mismatch samples at ss_hot and ff_cold and at the two
       crossings. tests/test_tester.py runs the procedure on synthetic dies with a fixed
       path offset (R32).
   * - R26
     - The documents claimed more uniformity than the runs showed. The main tables gave the
       mismatch-free spread only (0.28 ps to 0.54 ps). The four spreads of the whole row
       under mismatch (17.0 ps to 30.9 ps) were quoted at W = 17, but the row bench printed
       no spread for its extra code, so they were end-code spreads. W = 17 is about 326 ps at
       tt, not the 300 ps code. The claim that the ring's step moves with temperature as the
       width does fails at the short codes, and W = 0 gating in every sample rested on four
       samples.
     - serious
     - The row bench prints the tap-to-tap spread at its extra code
       (``row.width_spread_code_ps``). The mismatch rows of the whole row run at W = 15, the
       code nearest 300 ps at tt (301.8 ps on the far-tap circuit without mismatch). The
       datasheet gives the mismatch spread beside the mismatch-free one, states the sample
       count and limits the temperature claim to the tester bench's corners.
     - Rows ``mc_width_match``, ``mc_width_match_300ps`` and ``mc_gated_taps_300ps``, four
       samples of the whole row at tt with W = 15. tests/test_row_figures.py for the extra
       code's figures. The datasheet's sections on electrical characteristics, width
       against code and matching.
   * - R27
     - The delay generator's two branches are placed mirrored 30 um or more apart, with
       odd-finger devices reversed by the mirror, instead of interleaved. The width is the
       difference of the branches, so a gradient or an orientation offset enters it whole,
       and neither the mismatch bench nor the ring sees it.
     - moderate
     - Not built yet. The two width cells and the two bias legs are to be interleaved ABBA in
       shared rows, translated rather than mirrored, with dummies at both ends.
     - Planned: DRC and LVS of the redrawn delay_gen and the width rows on its extraction.
   * - R28
     - The line coupling is the model's own assumption. k_shield = 0.1 is never replaced by
       extraction, so ``segment_coupling`` (1.4 % of 268 fF) is computed from the parameter it
       should check and cannot fail. The shield is an ideal VSS. The width scales with the
       coupling (about 22 % without the shield, R4).
     - moderate
     - Not built yet. A drawn piece of the line pair and shield is to be extracted, the
       segment model is to read its per-length figures, and the shield's resistance and ties
       are to be stated.
     - Planned: the extracted line piece read by the segment bench. Until then
       ``segment_coupling`` does not test the coupling.
   * - R29
     - Slope matching rests on a layout that does not exist. The slew bias's matching figure
       of 0.4 % is one leg's sigma (0.57 % leg to leg), and neither the slew bias nor the
       drivers are drawn. Their shares of the width under mismatch are 2.19 % and 2.74 %, the
       second and fourth largest.
     - moderate
     - Not built yet. The slew bias, the drivers' mirrors and the taps are to be drawn with
       common-centroid arrays, and the shares rerun.
     - Planned: DRC and LVS of the drawn slew_bias, row_driver and tap_rx, and the shares of
       doc/mismatch_shares.rst rerun on their extraction.
   * - R30
     - The lumped far-tap circuit loaded taps 1 to 9 with 45 fF, while the receiver presents
       49.7 fF at tt. The model, tester, mismatch and code benches are judged against that
       circuit. At ss_hot, W = 0, it gave 190.6 ps against 192.8 ps on the whole row, which
       moves the tester error from -13.7 % to -14.7 %.
     - moderate
     - Taps 1 to 9 of the far-tap circuit carry the receiver's input capacitance from the
       ``tap_cin`` bench (49.7 fF at tt). The model and tester have not been compared with
       the row bench's widths at the same corner.
     - The model, tester, mismatch and code300 benches, which run the far-tap circuit.
   * - R31
     - Mode changes are undefined. Leaving test mode with GATE_IN high launches a gate of
       undefined width, and at power-up the drivers are biased before the reference has
       started, so a spurious GPIX pulse is possible.
     - moderate
     - Not built yet.
     - Planned: a mode bench that leaves test mode with GATE_IN high and ramps the supply with
       GATE_IN toggling, with own rows for no tap pulse outside a launched gate and no runt.
   * - R32
     - Four smaller faults. The pending reason of the delay-law rows named a supply term,
       while the spread follows cold (ss_cold +4.8 % at 1.08 V, ff_cold +5.2 % at 1.32 V,
       ss_cold at 1.32 V +1.6 %). The tester's tests expected s curve + 5.5 ps from data that
       is exactly s curve, and let the path offset scale with the ring, so a fixed path was
       never tried. model_figures clamped a negative second-stage delay to 0, which silently
       zeroes a jitter term, and held the path offset flat beyond the 4 ns gap by
       interpolation. The first gate after a long one is about 30 ps longer at W = 63,
       because the bias has not recovered in 40 ns.
     - minor
     - The pending reasons of both delay-law rows name the cold term. The tester's tests take
       every expected width from the synthetic die and add dies whose path offset stays at
       its typical 60 ps. On such a die 1.46 times slower the procedure predicts W = 0 17.1 %
       long (22.8 % with a 3 % bow), so that case is an expected failure listed in
       signoff/pending. model_figures raises on a negative stage delay and measures the path
       offset over the whole span. The longer first gate has no fix, because the model, the
       far-tap circuit and the row bench all measure the second gating period.
     - signoff/pending for ``delay_law_ratio_short`` and ``delay_law_ratio_300``.
       tests/test_tester.py (``test_unbowed_law_with_scaled_path_offset_meets_the_die``,
       ``test_fixed_path_offset_stays_inside_15_pct``). tests/test_model_figures.py. A code
       change right after a W = 63 gate is not simulated.
   * - R33
     - The sign-off run does not fit its machine. The clean-clone run took about 95 minutes
       on 8 cores against CI's limit of 120 minutes, and a later machine may have 2 cores.
       The 40-sample mismatch bench reran an identical mismatch-free twin for each of its 80
       samples, the model and tester benches repeated the same far-tap runs, and the
       co-simulated ring ran at W = 62 for 26 CPU-minutes.
     - serious
     - The run must fall under 30 minutes on 8 cores (about 200 CPU-minutes).
     - The README's table of each bench's CPU time in the sign-off run.

4. Review of the revised plan
=============================

The plan was revised for the findings of section 3. The revision was read against the
specification and the landed figures, and cases were worked across its parts. The table lists
the findings, none of which is built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R34
     - A combining gate that treats both edges alike fires twice. Both edges of GATE_IN are
       starved, so GATE_DELAY falls about one width after GATE. A static gate symmetric in G
       and GD is an XOR, which gives a second pulse of up to W at GATE_IN's fall, with no skew
       compensation on the fast falling edges. A latch holds its state through power-up and
       through a lost GD edge.
     - serious
     - Built. GPIX follows the G chain's last node through a transmission gate while the GD
       chain's last node is low, and an NMOS holds it low while that node is high. The stage
       stores no state, so GPIX is low whenever G is low, also after power-up.
     - ``row.pulses_min`` and ``row.pulses_max`` at every tap and both end codes (rows
       ``row_pulse_seen`` and ``row_one_pulse``), and the same on the two-ramp deck
       (``rx_pulse_seen``, ``rx_one_pulse``), at the five corners.
   * - R35
     - The shortest gate loses full swing once t_rx is gone. The generator's own W = 0 width
       is 105 ps at tt, 161 ps at ss_cold, 99 ps at ss_hot, 109 ps at ff_cold and 80 ps at
       ff_hot. Shrinking W = 63 to 4.5 ns at ss_cold scales these by about 0.81, so ff_hot
       falls near 65 ps, where the taps made runts under mismatch (R13).
     - serious
     - Built. The bank's base is 11 units and its fixed group 109 units, 1.47 times
       I(W = 0) (doc/notes/bank-shortest-gate-band.md). The W = 0 spread over the corners is
       2.06 times against the band's 2.08, so the margins are under 1 %.
     - Rows ``width_short_floor`` and ``width_short_ceiling`` at the five corners,
       ``mc_gated_taps`` on the four whole-row samples at tt and ``mc_gated_taps_cold`` at
       ss_cold.
   * - R36
     - At W = 0 the tester still misses on real dies. A t_rx band of +-10 ps is 10 % to 12 %
       of a 100 ps gate before the delay law's 5 %. The drivers and taps stay outside both
       rings (about 14 ps sigma), and each ring averages its width cell with its return cell
       and both edge types, so the mismatch of one cell (about 5 % of W = 0) is not seen.
     - serious
     - t_rx within +-5 ps (aim 3 ps) in the tap redesign, read beside the second ring. The
       specification's tester row stays as locked.
     - Planned: tester rows under mismatch, bounded at 25 ps at W = 0 and in per cent from the
       300 ps code up.
   * - R37
     - The fast ring clocks the controller faster than its timing covers. The fast ring's
       period is about 3.4 ns at ff_hot (less after the range change), while the flow is
       closed at a 10 ns clock and the Icarus bench covers 12.9 ns to 27.2 ns. A select
       loaded on the ring clock cannot load while both rings stop.
     - serious
     - With the second ring, clk_ring constrained at 0.8 of the shortest fast-ring period at
       the slow library corner, the ring select a pin of the row, and the divider reset on
       every change of the select.
     - Planned: the ``flow`` and ``logic`` benches at the new clock and ring periods.
   * - R38
     - Leaving test mode with two rings running leaves arbitrary states. Both back nodes run
       free at the exit, and if back_fast is low and back_delay high when the output NORs
       release, GATE_E rises with no launched gate and the first pulse has an undefined
       width.
     - moderate
     - Both rings stopped by their loop NANDs before the output NORs release.
     - Planned: the mode bench leaves test mode with either ring selected.

5. Fourth review and the review of the receiver and range change
================================================================

The fourth review ran the row on conditions and dies that its rows did not hold (R39 to
R47). After the receiver, the driver and the bank were reworked, one reviewer with no part in
the design read the change against the specification, worked its sequences and corners by
hand and in short decks on the receiver then under development, and reported the cases R48
to R53. R41, R42 and R47 were taken up next: R42 and R47 are covered, and R41's local gate lines
are not built after two recorded attempts.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R39
     - Four fixed whole-row samples gave 15.2 ps to 17.8 ps of tap-to-tap spread, four other
       dies 20.0 ps to 35.0 ps. The receiver pairs set the spread.
     - serious
     - The pair's width sigma from a deck of 40 pairs at tap 1's sizes and 40 at tap 10's,
       each its own draw, is the design figure. The whole-row samples stay, with four more at
       ss_cold.
     - Row ``rx_pair_sigma`` (two samples at each of the five corners); ``mc_width_match``
       at tt and ``mc_width_match_cold`` at ss_cold.
   * - R40
     - The line's 0.55 V/ns edge turned a 3.5 mV threshold difference into 7.0 ps.
     - serious
     - The driver's rise current raised 2.7 times (1.48 V/ns at tap 10 at tt), with the
       threshold split fitted to the faster edge.
     - Stretch row ``slope_far`` and the slopes printed by the pair deck.
   * - R41
     - Only the ten taps are gated. The 360 pixels between them have no defined gate, and the
       receiver's 50 fF input cannot sit at every pixel (306 ps to 314 ps of skew at tt).
     - serious
     - Not built. A local gate line a segment (37 pixel enables, about 0.35 pF on 1 um
       Metal3) was tried in two recorded attempts: buffers after the combining stage and a
       pass gate scaled to drive the line both lose the W = 0 gate, because a 120 ps to 250 ps
       pulse does not cross a stage whose edges take 70 ps to 80 ps. A third attempt carries
       both edges on two local lines and forms the gate in each pixel; on the two-ramp deck it
       kept t_rx within 4.7 ps at tt, ss_cold and ff_hot, and it is not yet in the row.
     - signoff/pending ``local_gate_line``; notes ``rx-output-stage-line-drive.md`` and
       ``rx-output-stage-edges-not-pulses.md`` and ``local-line-edges-pixel-gate.md``. The rows ``pixel_rx_*`` stay as the stress
       case of a receiver at every pixel.
   * - R42
     - Benches copy device sizes of cir/, the delay law names a literal 300 ps code, two
       records rest on old netlists, the main job's heading names a folder, and benches carry
       wall-clock time-outs.
     - minor
     - jitter.sp and gate_delay.sp instantiate slew_bias, row_driver, row_lines, tap_rx and
       branch_bias (bank_ratio.sp held no copy); delay_law.sp reads CODE_300 from a generated
       include and loads its lines with row_lines and ten tap_rx; the time-outs are gone; the
       main job heads its table with the corner, supply, temperature, gating rate and pixel
       load and plots the taps beside its log.
     - tests/test_bench_runs.py (a failed or killed run fails), tests/test_row_report.py; the
       crossing record is rerun on commit ec93d9e (doc/crossings.rst) and the share record on
       ec93d9e with the share script mended for the drawn blocks (doc/mismatch_shares.rst). bias_current.sp still copies two diodes (code_bank's input
       diode is not its own subcircuit).
   * - R47
     - An integrator's deck from the documents alone missed the datasheet by 8 % to 11 %,
       and the documents gave no include, kit set-up, loads or definitions.
     - moderate
     - The row's line parameters are its own with typical defaults; ``make netlist`` writes
       the row with the drawn blocks extracted; datasheet section 14 gives ports, parameters,
       kit lines, .spiceinit, options, loads, definitions, the width-code table and the views;
       the schematic view is 12.4 % short at W = 0 and 11.4 % at W = 63 at tt.
     - ``make example`` in CI: examples/row_tt.sp within 1 % of the datasheet's far-tap widths
       at W = 0, 16 and 63 (tests/test_example_check.py for the checker).
   * - R43
     - A split of lag times slope over-compensates.
     - serious
     - The split follows the line's Elmore delay and was set on ramps at 1.5 V/ns: 120 mV at
       tt from tap 1 to tap 10. ss_cold's over-compensation of 75 ps is gone.
     - ``row.skew_ps``: 19.5 ps at tt, 5.8 ps at ss_cold, 3.6 ps at ff_hot in the design runs.
       The ``tap_split`` row's 100 mV ceiling, set for the slow edge, is listed.
   * - R44
     - The pair sigma has a floor from the sharpening stages that the slope does not move.
     - serious
     - The sharpening stages carry gate area where they switch on slow edges (the second
       stage's PMOS 10u/0.4u, the third stage's NMOS 8u/0.3u), and no stage keeps a 0.13u PMOS.
     - Row ``rx_pair_sigma``.
   * - R45
     - A deck of far-tap pairs misses the worst tap.
     - serious
     - Every tap's line inverter has the same gate area, and the taps differ by length, not
       width. The deck holds both end sizes, each on its own tap's slope.
     - Row ``rx_pair_sigma`` takes the larger of the two sizes.
   * - R46
     - The driver's range and bias were set for a third of the new current.
     - moderate
     - Diode and source at l = 0.7u, the source 28 diode fingers, two 7.4 pF capacitors a
       driver, the slew legs at 32 units, the switch's n-well tied to its source.
     - Rows ``slew_leg_margin`` and ``slope_match``; the latter is listed (R52).
   * - R48
     - A receiver with two-stage chains lost the shortest gate. Its second stage's edge was
       194 ps long, and at a 120 ps gap the combining node peaked at 0.71 V, so GPIX did not
       switch; t_rx was -12 ps to -42 ps over the corners and moved with the gap.
     - serious
     - Five inverters a chain before the combining stage, so that the pass gate and the
       pull-down switch on sharp edges, and a dummy on g5 that loads it as the pass NMOS loads
       gd5.
     - Rows ``rx_offset`` and ``rx_pulse_seen``; the row bench at W = 0.
   * - R49
     - The pair deck judged every corner on 1.5 V/ns ramps, while the line rises at
       0.70 V/ns at ss_cold and 0.83 V/ns at ss_hot. One deck of pairs gave 3.9 ps at
       1.5 V/ns and 5.4 ps at 0.70 V/ns at ss_cold.
     - serious
     - The pair deck fires both drivers on their ladders first and times each size on the
       slope of its own tap at that corner and sample.
     - Row ``rx_pair_sigma``. The two-ramp deck (``rx_edges``) still runs at 1.5 V/ns; the
       pair deck prints the mean widths on the real slopes beside it.
   * - R50
     - The W = 0 band of 120 ps to 250 ps has no margin. The corner spread is 2.06 against
       the band's 2.08, ff_hot at 1.08 V gives 106 ps and ss_cold at 1.32 V 225 ps.
     - serious
     - None in this change. The spread follows the reference current, which spans 2.3 times
       over the corners at the bank's outputs.
     - Rows ``width_short_floor`` and ``width_short_ceiling``; the crossings are not rerun.
   * - R51
     - The combining stage and the last stages carry a large part of the mismatch: with
       mismatch in those stages alone the pair sigma was 2.2 ps to 2.8 ps at ss_cold.
     - moderate
     - The last stages were resized with the five-stage chains (R48).
     - Row ``rx_pair_sigma``.
   * - R52
     - Slope match is measured at half supply, while the taps switch well below it. At each
       tap's own switching point tap 1 sits on the knee after the driver's switch-on charge
       step.
     - moderate
     - The slopes bench measures about each tap's own switching point. The step is not yet
       brought below tap 1's threshold.
     - Row ``slope_match``, listed in signoff/pending with its figure.
   * - R53
     - A GATE_IN high time shorter than the gate ends the gate on GATE's uncompensated fall: a
       1 ns GATE gave 762 ps at tap 1 and 1211 ps at tap 10 at tt.
     - minor
     - The datasheet states the minimum GATE_IN high time as the gate plus 0.5 ns.
     - Rows ``gate_high_margin`` and ``gate_min_times_taps`` at 50 MHz.
   * - R54
     - The test document's ratio check, 9 to 12.5, rejected every real reading; a code change
       while gating mis-set the next gates.
     - moderate
     - Check reads 12 to 16.5; the datasheet holds W static while gating.
     - No test reads the documents.

On that receiver (two-stage chains) and the reworked driver and bank, the reviewer also
worked these cases and found no fault: every node of the combining stage is
driven in all four input combinations; on a 100 ns supply ramp with both lines low or high
GPIX stays under 0.34 V; one pulse a cycle at 50 MHz with the longest code; a lost GD edge ends
the pulse at GATE's fall, a late one gives one pulse, and GD 100 ps ahead of G gives none; both
lines held low in test mode keep GPIX low; W = 63 stays within 1.91 ns to 4.04 ns including
the crossings; the last code step is monotonic; the slew legs keep 178 mV to 282 mV of drain
margin and the driver's source stays saturated at tap 1's crossing.
