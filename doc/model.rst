.. ---------------------------------------------------------------------------
.. model.rst   Far-tap width, skew and jitter model
.. ---------------------------------------------------------------------------

==========================================
Auclane model of width, skew and jitter
==========================================

1. Equations
============

The model (auclane/model.py) predicts the far-tap gate width at every code, the leading-edge
skew of the ten taps and the far-tap jitter. Its parameters come from block decks that the model
bench (``model``, benches/model.py) runs at the same corner and in the same run, through the
sign-off's corner header and cell netlist, with the drawn bias_ref, code_bank and delay_gen
extracted and the other blocks on their schematics. Nothing is carried from one run to the next.

The code bank sets the delayed branch's starving current, and the fast branch runs on I_fix::

    I(W) = I_u (k0 + 63 - W)

The delay generator's width follows a bowed law in 1/I::

    x(W)     = 1/I(W) - 1/I_fix
    t_gen(W) = a x + b + c x^2

The far-tap width adds the receiver's path offset t_rx (GATE_DELAY's extra inverter and the
edge-combining gate) and the drivers' term, which is the far tap's switching point V_th over the
two line slopes::

    w(W) = t_gen(W) + t_rx + V_th (1/s_GD - 1/s_G)

In ring mode every period takes a rising and a falling edge through each of the two ICODE cells
(width cell and return cell). The law describes the rising edge, and rho is the falling edge's
delay change from I_fix to I(63) over the rising edge's, taken from the delay cell alone::

    T(63) - T(62) = 2 (1 + rho) (t_gen(63) - t_gen(62))

Each tap fires at its line lag T_k plus its receiver's delay d_k on the ramp. The line lag is the
Elmore delay of the ladder of ten segments, each a distributed R and C with one tap's input at
its far end, and the skew is the spread of the ten firing times::

    T_k     = sum over i = 1..k of R (C/2 + (10 - i)(C + C_tap) + C_tap)
    t_k     = T_k + d_k
    skew    = max t_k - min t_k

The jitter is the root sum of each stage's crossing jitter. A starved edge with output noise
current density S at current I over a transition of T gives sqrt(S T / (2 I^2)). The rising gate
edge crosses the first stage of each branch's cell NMOS-starved and the second PMOS-starved, and
each of the two drivers and receivers adds its own term::

    sigma^2 = sum over the four cell edges of S T / (2 I^2) + 2 sigma_drv^2 + 2 sigma_rx^2

2. Block decks
==============

The table lists the runs that the model bench makes in its run folder, with what each gives the
model. Every circuit is a plain deck in benches/, which the bench includes after the corner's
header and cell netlist with a few parameters (code, stop time, gaps) set ahead of it. Loads
that stand for a block's input are that block's own subcircuit from cir/. Three decks run at a
time, one ngspice thread each.

==============  =====================  ==========================================  ==========================
Run             Deck                   Circuit                                     Parameters
==============  =====================  ==========================================  ==========================
bank            bank_currents.sp       bias_ref and code_bank feeding delay_gen,   I_u, k0 (fit at W = 4, 24,
                                       slew_bias and both drivers, one DC sweep    44, 62), I_fix
                                       of all 64 codes
gen4 to gen62   core_lumped.sp         row core with lumped line loads, halted     a, b, c (fit)
                                       after the second gate at fgate, W = 4,
                                       24, 44 and 62
ring62, ring63  core_lumped.sp         the same core in ring mode, halted after    ring step of the
                                       the fourth rising edge of RING_OUT          transistors
line            line_slopes.sp         both drivers on their full ladders with     s_G, s_GD at the far
                                       all ten receivers, one input edge           tap's V_th, driver slope,
                                                                                   line lag
receiver        receiver_ramps.sp      linear ramps at s_G through 50 ohm: taps    d_1 to d_10; t_rx at gaps
                                       1 to 10 on GATE alone, far tap on both      of 0.05, 0.1, 0.3, 1, 4
                                       lines a gap apart                           and 8 ns
cell            cell_edges.sp          delay_cell alone at the W = 63 current      edge split, rho, cell
                                       and at I_fix, with the generator's bias     transitions
                                       leg, start NAND and sense inverter
segment         segment.sp             the segment bench                           R, C of one segment
taps            tap_threshold.sp       the tap-threshold bench                     V_1 to V_10
tap_cin         tap_cin.sp             the receiver input bench                    C_tap
jitter          jitter.sp              the jitter bench                            S / (2 I^2) of each
                                                                                   starved edge, sigma_drv,
                                                                                   sigma_rx
far_w0 to w63   far_tap.sp             the lumped far-tap circuit from the         transistor widths to
                                       operating point, W = 0, 15 and 63           compare
==============  =====================  ==========================================  ==========================

The law is fitted at codes that are not compared, so W = 0 and W = 63 lie just outside the
fitted span and W = 15 inside it. A straight law missed W = 0 by 20 % (note on the law's
form). The path offset is interpolated between the gaps at each code's generator width. The
gaps span the generator's widths at every corner, from about 80 ps (W = 0, ff_hot) to 5.5 ns
(W = 63, ss_cold), and a width outside them stops the bench. The generator widths are those of
the second gate, because the first gate from the operating point is about 30 ps short at
W = 63 (note on the first gate).

The runs in core_lumped.sp halt at the last edge that they time, with the stop time only as a
bound. The same deck serves the tester bench's rings and, with the test controller placed, the
co-simulation.

3. Results
==========

Every figure below comes from the model bench's run at each corner in the clean-clone sign-off
run of commit 24a46a2 (``.ci/run``, 2026-12-21), with the drawn core from Magic's extraction with
its parallel fingers merged and the other blocks on their schematics. The far-tap circuit loads
its near taps with the receiver's 49.7 fF. The tt run gave the same width-code curve and ring
step as ``make typical-curve``. The transistor widths are those of the lumped far-tap circuit,
started from the operating point and measured in the second gating period at 25 MHz. The worst
error is the signed error of largest magnitude, and its magnitude is ``model.width_error_pct``,
which the specification holds to 10 %. The bench's wall time is the span of its run folder's
files.

=======================================  =======  =======  =======  =======  =======
Figure                                   tt       ss_cold  ss_hot   ff_cold  ff_hot
=======================================  =======  =======  =======  =======  =======
Far-tap width W = 0, transistors (ps)    165.7    254.0    192.5    148.7    120.4
Far-tap width W = 0, model (ps)          165.3    255.9    192.7    150.8    119.1
Far-tap width W = 15, transistors (ps)   301.8    458.6    320.5    290.0    224.1
Far-tap width W = 15, model (ps)         303.1    459.0    324.1    291.3    225.3
Far-tap width W = 63, transistors (ps)   3741     5649     3672     3614     2745
Far-tap width W = 63, model (ps)         3715     5590     3661     3581     2732
Worst width error (%)                    -0.68    -1.05    +1.11    +1.44    -1.05
Ring step, transistors (ps)              1770     2584     1714     1738     1323
Ring step, model (ps)                    1660     2520     1666     1512     1199
Skew, model (ps)                         18.6     77.1     20.2     26.0     21.9
Skew from DC switching points (ps)       21.2     1.0      51.0     2.4      7.2
Jitter W = 63, model estimate (ps)       5.36     8.54     5.80     4.78     3.52
Jitter W = 15, model estimate (ps)       0.95     1.77     1.44     0.81     0.63
Jitter W = 0, model estimate (ps)        0.84     1.63     1.37     0.68     0.55
Cell edge ratio, W = 63 bias             1.215    1.148    1.185    1.246    1.219
Bench wall time, three decks at once     3.6 min  3.5 min  3.2 min  2.8 min  2.7 min
=======================================  =======  =======  =======  =======  =======

The width agrees within 1.5 % at every corner and code. The ring step of the law is 2.5 % to
13 % short of the ring's own (worst at ff_cold), because the square bow flattens the law's
slope at the longest codes more than the ring shows, so the width-code table carries the
measured step. For comparison, the row bench of the same sign-off run gave 14.0, 74.8, 16.3,
23.2 and 19.1 ps of skew and the jitter bench 5.6, 9.1, 6.1, 5.0 and 3.7 ps at W = 63, in the
order of the table. The skew from the taps' DC switching points alone gives
1 ps at ss_cold and 51 ps at ss_hot, because the far taps' stronger NMOS also makes their
first stage faster on the ramp by an amount that changes with the corner, so the model times
each receiver on the ramp instead. The jitter figures are estimates from
.noise, and those at W = 0 and W = 15 take the starved stages' noise current as proportional
to their current.

The fitted parameters are listed below for the same runs.

=====================================  =======  =======  =======  =======  =======
Parameter                              tt       ss_cold  ss_hot   ff_cold  ff_hot
=====================================  =======  =======  =======  =======  =======
I_u (uA)                               2.057    1.343    2.011    2.181    3.138
k0                                     8.007    8.006    8.026    8.004    8.089
I_fix / I_u                            88.98    88.99    88.91    88.98    89.02
a (ns uA)                              75.8     72.6     69.9     82.3     89.1
b (ps)                                 1.1      10.7     2.8      5.3      -1.0
c (ns uA^2)                            -175     -91      -118     -277     -388
t_rx at 0.05 ns and 8 ns (ps)          56.0     76.0     74.5     37.8     39.2
                                       60.0     93.1     94.0     39.0     41.0
Slope at the far tap (V/ns)            0.555    0.236    0.300    1.022    0.946
Line lag tap 1 to 10, Elmore (ps)      114.6    136.5    196.7    59.8     86.2
Line lag tap 1 to 10, line deck (ps)   121.3    142.2    204.5    64.6     93.1
rho                                    1.137    1.102    1.113    1.154    1.197
=====================================  =======  =======  =======  =======  =======

The drivers' term was below 0.001 ps at every corner, because both drivers are fired together
in the line deck and their legs are equal without mismatch.

The same runs' receiver waveforms, read at every gap, give t_rx equal at 4 ns and at 8 ns within
0.01 ps at every corner, so the longest codes take it from its flat part. From 0.1 ns to 0.05 ns
it falls by 0.9 ps (ff_cold) to 17.3 ps (ss_hot). That part of the span is used only where a
generator width is under 0.1 ns, which in these runs is ff_hot at W = 0 (about 80 ps).

The ring runs halt at each RING_OUT edge that they time, which restarts the time step there. In
runs of the same ring deck before commit 24a46a2, which the sign-off run does not repeat, a
period at W = 63 at the 50 ps step limit came out 26 ps short of a 10 ps-step run without halts
and 19 ps short with them.

4. Delay-cell edge ratio
========================

The model bench times one delay cell alone (schematic) on the bias of W = 63 and one on
I_fix, each with the delay generator's own bias leg and start NAND (its other input high) and
loaded by its sense inverter, all from cir/delay_branch.sp. The cell is timed on a rising and
on a falling input at half supply. cell_edge_ratio is the first stage's NMOS-starved delay over
its PMOS-starved delay, both timed from the sharp input edge. The two starving currents are
equal by design, and the ratio stays between 1.148 (ss_cold) and 1.246 (ff_cold), inside the
own row's band of 1.0 to 1.5. The second stage's share is the rest of the cell's delay. It is
not used for the ratio, because a second stage can switch before the first stage's output
crosses half supply when one starving device is much weaker than the other (note on the cell's
edge ratio). The model bench stops on such a negative stage delay.

The own row ``cell_edge_ratio`` is judged on the ``cell`` bench (benches/cell.py), which runs the
same deck alone in about ten seconds, because a planted fault reruns its row at every corner.
It reads the first stage alone, so it still gives a ratio with the fault. The table gives its
figures in the sign-off run of section 3, and with the fault in the same run's planted-fault
check. Before the cell was driven by the start NAND, an inverter of the NAND's size drove it,
and the model bench gave ratios 0.4 % to 0.9 % higher (``signoff sim`` runs before commit
24a46a2, 1.223 at tt to 1.251 at ff_cold).

=====================================  =======  =======  =======  =======  =======
cell bench                             tt       ss_cold  ss_hot   ff_cold  ff_hot
=====================================  =======  =======  =======  =======  =======
Cell edge ratio, W = 63 bias           1.2155   1.1482   1.1853   1.2456   1.2194
Cell edge ratio, I_fix bias            1.1281   1.0534   1.0733   1.1554   1.1604
Cell edge ratio with the fault         3.403    4.506    3.065    3.735    3.438
=====================================  =======  =======  =======  =======  =======

The planted fault ``delay_cell_half_width`` draws both starving NMOS (XMNS1, XMNS2) at half
width. The drawn delay generator does not use the schematic cell, so the fault leaves the
widths alone and shows in the cell deck, in the jitter estimate and in rho. The table gives the
figures of the model bench on a patched copy of the project outside it, one run a corner, with
the earlier cell deck. The ratios at tt, ss_cold, ss_hot and ff_hot were re-read from those
runs' waveforms after the ratio was changed to the first stage, and ff_cold was run again whole.
Those runs took a negative second-stage delay as zero. With the fault the second stage switches
1.10 ns (ff_cold) and 0.79 ns (ff_hot) before the first stage's output crosses half supply
(cell bench on a patched copy), and stage_delays, which the model bench uses, raises on those
waveforms instead of giving the jitter figures below.

=====================================  =======  =======  =======  =======  =======
Figure with the fault                  tt       ss_cold  ss_hot   ff_cold  ff_hot
=====================================  =======  =======  =======  =======  =======
Cell edge ratio, W = 63 bias           3.427    4.571    3.093    3.754    3.457
Jitter W = 63, model estimate (ps)     10.40    18.97    11.20    9.67     6.42
Worst width error (%)                  -0.70    -1.03    +1.05    +1.58    -0.87
=====================================  =======  =======  =======  =======  =======

5. Width-code table
===================

``make typical-curve`` runs the model bench at tt and copies its width_curve.csv to
auclane/typical_curve.csv, which the tester procedure reads. The file holds the model's
far-tap width at all 64 codes and, in its second line, the ring step that the same run
measured on the transistors. It must be made again after any change to the delay path.
