.. ---------------------------------------------------------------------------
.. datasheet.rst   Auclane row-gating IP datasheet
.. ---------------------------------------------------------------------------

==========================================
Auclane row-gating IP, IHP SG13G2
==========================================

1. Description
==============

Auclane drives one 13 mm row of a time-gated SPAD sensor. A rising edge on GATE_IN starts two
edges, GATE and GATE_DELAY, whose spacing is set by the 6-bit width code W. Both edges leave
matched slope-controlled drivers, run on two shielded 2 um TopMetal2 lines and are combined at
each of the ten taps into the pixel gate GPIX = GATE and not GATE_DELAY. The tap receivers'
switching points fall along the row, so the far taps fire as early as the near ones although
the line delays the edge by about 120 ps from tap 1 to tap 10 at tt. W = 0 gives the shortest
gate and W = 63 the longest.

The spacing comes from a delay generator of current-starved double inverters. Its fast branch
is starved by a fixed current and its delayed branch by the code current, so the cells'
intrinsic delay cancels in the width. Every bias current comes from one beta-multiplier
reference with an rppd resistor and a start-up device. In test mode the delayed branch runs as
a ring oscillator, and the test controller divides it by 64 to a pin, from which a tester
derives the width-code table.

The block diagram below shows the signal path.

.. code-block:: text

              W5..W0                                TEST_EN <-- test_ctrl --> DIV_OUT
                 |                                     |            ^
    bias_ref --IBANK--> code_bank --ICODE, IFIX--> delay_gen --RING_OUT
      |                                GATE_IN -->     |  |
      +--IFLOOR--> slew_bias                   GATE_E  |  | GATE_DELAY_E
                     |  ISLEW_G, ISLEW_GD              v  v
                     +-------------------------> row_driver x 2
                                                       |  |
           GATE line   ==[row_segment x 10, 1.3 mm each, VSS shield between]==
           GDLY line   ==[                                                  ]==
                            |tap 1     |tap 2   ...     |tap 10
                          tap_rx     tap_rx           tap_rx
                            |          |                |
                          GPIX1      GPIX2            GPIX10

2. Pins
=======

The pins of the row and of the test controller are listed below. Digital inputs switch between
VSS and VDD.

============  =========  ==========================================================
Pin           Direction  Function
============  =========  ==========================================================
VDD, VSS      supply     1.08 V to 1.32 V core supply
GATE_IN       input      rising edge starts a gate
W0 .. W5      input      width code W, W5 the most significant bit; held static while the
                         row gates and changed between frames (section 14.3)
TEST_EN       input      high closes the delayed branch into a ring and holds both lines low
RING_OUT      output     ring output, to the test controller's clock input
GPIX1..10     output     pixel gate at taps 1 (near) to 10 (far)
============  =========  ==========================================================

3. Operating conditions
=======================

The row is characterised over the conditions below. The five sign-off corners combine them
with the kit's process and passive corners (tt at 1.2 V and 27 C, ss at 1.08 V and ff at
1.32 V, each at -20 C and 85 C).

========================  =======  =======  ====
Parameter                 Minimum  Maximum  Unit
========================  =======  =======  ====
Supply VDD                1.08     1.32     V
Junction temperature      -20      85       C
Gating rate                        25       MHz
Row length, ten segments           13       mm
========================  =======  =======  ====

The row is two 2 um TopMetal2 lines with a grounded TopMetal2 shield between them. Every pixel
that is not one of the ten drawn taps loads each line with 2 fF at a 35 um pitch.

At 50 MHz the input timing of section 11 applies.

4. Electrical characteristics
=============================

The table gives the far-tap figures at the five corners. They come from the sign-off run of
``signoff/auclane.toml`` by ``.ci/run`` in a clean clone of commit ec93d9e on 2026-12-21. The
reference, the code bank and the delay generator are simulated from their extracted layouts with
their parallel fingers merged, and the slew bias, the drivers, the lines and the taps from their
schematics with estimated wire loads.

==============================================  ==========  =====  =======  ======  =======  ======
Parameter                                       Limit       tt     ss_cold  ss_hot  ff_cold  ff_hot
==============================================  ==========  =====  =======  ======  =======  ======
Far-tap width, W = 0 (ps)                       max 300     157.6  241.6    148.0   168.5    120.5
Far-tap width, W = 63 (ps)                      min 1000    2733   4068     2639    2699     2043
Leading-edge skew, ten taps (ps)                max 100     25.5   10.4     49.5    1.4      3.2
Width spread, ten taps, no mismatch (ps)        max 30      0.21   0.42     0.44    0.07     0.24
Taps gated, both end codes                      10          10     10       10      10       10
Pulses a GATE_IN period, any tap                1           1      1        1       1        1
Reference settling after a 10 us ramp (ns)      max 1000    0      0        0       0        0
Reference start from the held-off state (ns)    max 1000    64.8   36.9     12.1    87.1     61.2
Far-tap jitter at W = 63, .noise estimate (ps)  stretch 5   4.16   6.59     4.41    3.75     2.78
==============================================  ==========  =====  =======  ======  =======  ======

The jitter row is a stretch goal of the specification. It is printed by the sign-off and
gates nothing, and ss_cold is the one corner above it (section 7). A settling time of 0 means
that the reference was within 1 % of its final value when the ramp ended. The start from the
held-off state is timed from an operating point in which the reference is held at zero
current with the supply already up. The project keeps W = 0 between 120 ps and 250 ps and
W = 63 between 1.2 ns and 4.5 ns at every corner. The W = 0 width spreads 2.01 times over the
corners, and the lower bound is met with 0.5 ps to spare at ff_hot.

The width spread above is that of the row without mismatch. With mismatch the whole row is run
in four samples with fixed seeds at tt and four at ss_cold, each at both end codes and at W = 16,
the code nearest 300 ps at tt (section 9). The receiver pair's own width sigma comes from a deck
of 40 pairs at tap 1's sizes and 40 at tap 10's, each its own draw, timed on the slope of its own
tap at the same corner, in two samples a corner. The table gives the worst samples of the same
sign-off run.

============================================  ========  =====  =======  ======  =======  ======
Parameter, under mismatch                     Limit     tt     ss_cold  ss_hot  ff_cold  ff_hot
============================================  ========  =====  =======  ======  =======  ======
Width spread, ten taps, W = 0 and 63 (ps)     max 30    10.2   16.9
Width spread, ten taps, W = 16 (ps)           max 30    10.2   16.5
Taps gated at W = 0, 16 and 63                10        10     10
Receiver pair's width sigma (ps)              max 4     2.55   3.48     3.99    1.62     1.76
============================================  ========  =====  =======  ======  =======  ======

The pair's sigma meets the project's 4 ps at every corner, with 3.99 ps at ss_hot in one of
the two samples (3.25 ps in the other). The slew bias sets the line's slope at the slow corners
to about half the typical one (0.72 V/ns at tap 1 at ss_hot), which weighs the pair's threshold
difference twice as much, so ss_hot keeps little margin (doc/notes/rx-pair-sigma-slow-edge.md).

The model and the tester procedure are compared with the transistors at W = 0, the 300 ps code
(W = 16) and W = 63 on the lumped far-tap circuit (ten segments and the far tap). The table below
gives their worst errors at each corner. The model's widths are model figures, the tester's are
predictions of the procedure, and the transistor widths come from the same runs with the drawn
core extracted and the rest schematic (``model`` and ``tester`` benches in the same clean-clone
sign-off run).

===========================================  ======  =====  =======  ======  =======  ======
Parameter                                    Limit   tt     ss_cold  ss_hot  ff_cold  ff_hot
===========================================  ======  =====  =======  ======  =======  ======
Far-tap width, W = 16, transistors (ps)      none    293.6  445.7    273.4   310.5    224.2
Model width error, worst of three codes (%)  max 10  1.16   2.40     1.94    1.69     1.13
Tester prediction error, worst code (%)      max 15  5.1    2.6      8.1     3.2      5.7
===========================================  ======  =====  =======  ======  =======  ======

5. Width against code
=====================

The width follows I(W) = I_u (k0 + 63 - W) of the code bank through the starved cells' law
t = a / I + b, with a small bow, so it rises slowly at small codes and steeply at large ones. The plot gives the
model's far-tap width against the code at tt, ss_cold and ff_hot. The curves are the
model bench's width tables at those corners in the sign-off run of section 4 (drawn core
extracted, the rest schematic), plotted by ``doc/plot_width_code.py``. In the same run the model
agrees with the far-tap circuit within 1.5 % at W = 0, 15 and 63 at the five corners.

.. image:: width_code.png

The code bank has a base of 11 units and a fixed group of 109 units, so ICODE(W = 0) /
ICODE(W = 63) = 74 / 11. The largest code step at tt is the last one, W = 62 to 63, 232.7 ps or
9.3 % of the width; the step is 4.3 % of the width near W = 0 and 3.8 % near W = 16 (generator
alone, drawn delay_gen extracted, in a design run before the sign-off).

At a fixed code the width moves strongly with temperature, because the beta multiplier's
current rises with temperature. At tt and 1.08 V the code nearest 300 ps is W = 12 (303.9 ps)
at -20 C and W = 23 (297.0 ps) at 85 C (``make code300``, mismatch-free far-tap circuit, drawn core
extracted). On the first row's schematic, W = 30 gave 429 ps at -20 C and 230 ps at 85 C. The
code table must therefore be recalibrated in the field, at the operating temperature. The ring
periods at W = 62 and 63 are read in test mode (section 12) and the tester procedure turns them
into a new table. The ring is starved by the same bank and the same reference as the delayed
branch, so its period step follows the starved part of the width. The part made by unstarved
gate delay in the drivers, the lines and the tap (about 59 ps of the W = 0 width at tt) does
not follow the ring. In the tester bench (section 12.2), from 85 C to -20 C at ss and 1.08 V
the ring step grew 1.51 times and the W = 63 width 1.54 times, but the W = 0 width only 1.32
times. At ff and 1.32 V the same figures were 1.31, 1.32 and 1.23. A recalibrated table is
therefore close at the long codes and carries the errors of section 12.2 at the short ones. The
procedure has been run only at the five corners, and not at other temperatures of one process
corner.

6. Tap waveforms
================

The plot shows taps 1, 5 and 10 at W = 0 and W = 63 at tt, one period after steady state. It was
made by ``doc/plot_row.py`` from the tt run folder of the row bench in the sign-off run of commit
ec93d9e (drawn core extracted, the rest schematic). The three taps lie on top of each other. GPIX
is the pass gate's output, so it rises to about 1.15 V, then rises 0.13 V above the supply for
about 20 ps as GATE_DELAY's edge couples through the pass device, before it falls
(``doc/notes/rx-pass-gate-overshoot.md``). The width and the edges at half supply are not affected.

.. image:: row_tt.png

7. Jitter
=========

ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter
is an estimate. The jitter bench takes each stage's output noise from .noise at its crossing and
divides it by the stage's slope there, each stage timed at half supply. At W = 63 the estimate
is 4.16 ps rms at tt and 2.78 to 6.59 ps over the corners (section 4), over the 5 ps stretch goal
at ss_cold only. The bench places the far tap's own receiver and the generator's branch_bias
(doc/notes/jitter-receiver-copy.md). The single
starved cell a branch dominates at W = 63, because its slow edge integrates the starving
devices' current noise. The model bench
estimates the short codes from the same .noise contributions: 0.61 ps at W = 0 and 0.75 ps at
W = 16 at tt.

8. Power
========

The row draws 2.38 mW at tt, 1.2 V, with 25 MHz gating at W = 0 and W = 63 (row bench, same
sign-off run), against the limit of 4 mW. The slew legs, which set the drivers' faster rise,
took 0.59 mW of it in the driver's design run at tt.

9. Matching
===========

The width at the 300 ps code under mismatch is taken at tt and 1.08 V at both temperature ends,
in 40 samples each, against the mismatch-free run at the same condition (before trim). The
table lists the results of the sign-off run of commit ec93d9e (drawn core extracted).

=====================  ======  ========================  =========  ===========
Condition              Code    Mismatch-free width (ps)  Sigma (%)  Range (%)
=====================  ======  ========================  =========  ===========
-20 C, 1.08 V          12      303.8                     5.6        -8.5, +15.5
85 C, 1.08 V           23      297.0                     4.6        -9.0, +10.0
=====================  ======  ========================  =========  ===========

Every sample started on the 10 us supply ramp. The limit is 25 %.

The whole row was also run with mismatch in four samples at tt and four at ss_cold, each at
W = 0, at W = 16 (the code nearest 300 ps at tt) and at W = 63, in the sign-off run of section 4.
The tap-to-tap width spread, worst of W = 0 and W = 63, was 9.0, 9.2, 10.2 and 7.7 ps in
samples 1 to 4 at tt, and 15.4, 16.9, 16.4 and 13.5 ps at ss_cold. At W = 16 the spread was
8.8, 9.0, 10.2 and 7.1 ps at tt and 15.2, 16.5, 16.3 and 13.3 ps at ss_cold, so the 30 ps limit
is met in every sample. Every tap gated at all three codes in each sample.

The receiver pair sets the spread. Its sigma, from the pair deck of section 4, is 2.1 ps to
2.6 ps at tt and 3.4 ps to 3.5 ps at ss_cold. The whole-row spreads above are 3.0 to 4.0 times
the larger tt sigma and 3.9 to 4.9 times the ss_cold one, where the range of ten draws from one
distribution is about 3.1 sigma on average and 4.5 sigma in one die of twenty; the whole row
adds the drivers' and lines' share. The receiver's own width offset on two
ramps without mismatch is within 1.3 ps at tt and 2.5 ps over the corners (``rx_offset``, the
largest magnitude of the four receivers).

10. Receiver input and pixel load
=================================

Each tap receiver loads its line with 51.8 fF at tap 1 and 55.6 fF at tap 10 at tt (``tap_cin``
deck, 100 MHz, input low, a design run on the receiver of commit cdc168c), because its line
inverters are sized for threshold matching. The lumped far-tap circuit loads taps 1 to 9 with
these figures, interpolated by the NMOS width. The drawn taps are counted in the row. The remaining pixels
are modelled as 2 fF each. In the sign-off run a row in which every pixel carries a full
receiver (50 fF) gated every tap at tt with 314 ps of skew and 0.66 ps of width spread (no
mismatch), against 48.1 ps with the earlier 0.55 V/ns edge. Such a load is not supported. Each
tap drives one pixel's enable switch (section 14.3). A local gate line that carries a tap's gate
to the 37 pixels of its segment has not been built: two attempts to drive its 0.35 pF lost the
W = 0 gate (section 15), and a third, with the two edges on two local lines and a gate in each
pixel, has so far been run only on the two-ramp deck.

11. Input timing
================

A tap forms its gate while GATE is still high, so GATE_IN must stay high until every tap's
gate has ended, and low until both lines have fallen. The limits below are checked by the rows
``gate_high_margin`` and ``gate_min_times_taps`` of the sign-off configuration, which run the
whole row (drawn core extracted, the rest schematic) with GATE_IN high and low for 10 ns each
(50 MHz) at the five corners. Every tap gates at every corner, and the last tap's gate ends at
least 2732 ps before GATE_IN falls (ss_cold, W = 63 of 4172 ps at 50 MHz). With a shorter high
time the gate would end on GATE's own falling edge, which the taps do not compensate: a 1 ns
high time gave 762 ps at tap 1 and 1211 ps at tap 10 at tt in a review run. GATE_IN must
therefore stay high for at least the gate plus 0.5 ns.

======================================  =========  =====
Parameter                               Minimum    Unit
======================================  =========  =====
GATE_IN high time                       10         ns
GATE_IN low time                        10         ns
======================================  =========  =====

The benches drive GATE_IN through 50 ohm with 100 ps edges. Slower input edges have not been
simulated.

12. Test mode
=============

12.1 Ring and divider
---------------------

With TEST_EN high the delay generator closes its delayed branch into a ring through the NAND
that launches it, and holds both line outputs low so that the row stays quiet. The ring is
starved by the code current, so its period T(W) grows with the code. The test controller
test_ctrl (rtl/test_ctrl.sv) takes RING_OUT as its only clock and divides it by 64 to DIV_OUT,
which runs at about 1 MHz. Its ports are listed below.

==========  =========  ==============================================================
Port        Direction  Function
==========  =========  ==============================================================
clk_ring    input      RING_OUT, rising edges counted
rst_n       input      asynchronous reset, active low, clears every register
test_en     input      tester's request for ring mode
ring_en     output     test_en and rst_n, to the row's TEST_EN
div_out     output     RING_OUT divided by 64, 50 % duty
done        output     high from the 64th ring edge after reset until the next reset
==========  =========  ==============================================================

ring_en is a gate and not a register, because no clock runs while the ring is stopped. The
registers are given in the next table.

============  =======  ==========================================================
Register      Reset    Function
============  =======  ==========================================================
count[5:0]    0        counts rising edges of clk_ring, wraps from 63 to 0; div_out is count[5]
done          0        set when count wraps for the first time, held until reset
============  =======  ==========================================================

A measurement holds rst_n low, sets test_en and the width code, and releases rst_n. The first
DIV_OUT rise follows 32 ring periods later, and each DIV_OUT period is exactly 64 ring periods.
Taking test_en low stops the ring but keeps the count, so every measurement starts with a reset.

The controller was simulated with the transistor ring once at tt, in the ``ring_cosim`` bench
(W = 55, drawn core extracted, controller as Icarus co-simulation through d_cosim). W = 55 is the
shortest code whose ring period at tt is not below the 10 ns clock of the controller's flow.
DIV_OUT had a period of 661.4 ns against a ring period of 10.334 ns, 64.0 ring periods. Its
self-checking Icarus bench made 129 checks with no failure over ring periods of 12.9 to 27.2 ns,
and no output was unknown after reset (``logic`` bench). Through the kit's stock OpenROAD flow on
an 80 um core, with a 10 ns clock (the shortest ring period, 12.9 ns at ff_hot, less 20 %) and a
5 % derate, it routed with no violation and a worst slack of 6.88 ns (setup, slow corner) and
0.076 ns (hold, fast corner) (``flow`` bench).

12.2 Tester procedure
---------------------

The tester reads the DIV_OUT frequency at W = 62 and at W = 63 and turns each into a ring period,
T = 1 / (64 f). The period step T63 - T62 is free of the loop's own delay and of the cells'
intrinsic delay, so its ratio s to the typical step (1005.5 ps) gives the speed of the starved
cells on the die. The width at every code is then predicted from the model's typical
width-code curve (auclane/typical_curve.csv, made by ``make typical-curve``)::

    width(W) = s curve(W) + 5.5 ps,   s = (T63 - T62) / 1005.5 ps

The procedure (auclane/tester.py) uses nothing that depends on the corner and never extrapolates
the ring's local slope. It rejects a frequency that is not a positive finite number, a W = 63
reading that is not below the W = 62 reading, a ratio T63 / (T63 - T62) outside 12 to 16.5 (14.1
to 14.5 at the corners in the clean-clone run of commit 1aacc9b, whose scales and errors equal the
table's) and a scale outside 0.5 to 2. The table gives its errors against the lumped far-tap
circuit at the five corners (``tester`` bench, sign-off run of section 4).

=========  =======  ===========  ===========  ===========
Corner     Scale    W = 0        W = 16       W = 63
=========  =======  ===========  ===========  ===========
tt         1.0020   +5.1 %       +3.4 %       +0.1 %
ss_cold    1.4517   -1.9 %       -1.9 %       -2.6 %
ss_hot     0.9675   +8.1 %       +7.2 %       +0.2 %
ff_cold    0.9925   -2.7 %       -3.2 %       +0.5 %
ff_hot     0.7643   +5.7 %       +3.8 %       +2.2 %
=========  =======  ===========  ===========  ===========

The short codes carry most of the error, because part of the W = 0 width is made in the
drivers, the lines and the tap by unstarved gate delay, which follows neither the starved
current nor the ring. The rings at ss_hot and ff_cold run within 0.5 % of each other while their
W = 0 widths differ by 14 %, so no procedure that reads only the two ring frequencies can do
better than about 7 % at both. The 5.5 ps offset was chosen to split the error between those two
corners on earlier runs of the same ring and far-tap circuits, so the tester row is not an
independent test of it. The procedure has not been run under mismatch or at the crossing
conditions. The tester bench times the settled ring and converts its period to a DIV_OUT
frequency, and the controller acts on the ring only in the ``ring_cosim`` run of section 12.1.

For a recalibration in the field (section 5), the same two readings are taken at the operating
temperature and the code nearest the wanted width is picked from the new table. Its errors are
of the kind given in the table above, largest at the short codes, and have been simulated only
at the five corners.

13. Layout
==========

The reference, the code bank and the delay generator are drawn by ``layout/core.py`` with the
kit's PCells. The table gives their sizes. The slew bias, the drivers, the lines and the taps
are not drawn.

=========  ============  ===========  ==========  =====
Block      Size (um)     Area (um^2)  DRC errors  LVS
=========  ============  ===========  ==========  =====
bias_ref   74.5 x 37.2   2771         0           match
code_bank  73.4 x 153.9  11289        0           match
delay_gen  99.8 x 118.7  11842        0           match
=========  ============  ===========  ==========  =====

bias_ref's 1:4 NMOS pair and its PMOS mirror are common-centroid rows with dummies at both ends.
The bank's 188 mirror units and 7 filling dummies form one 13 by 15 common-centroid array
inside a ring of dummies.
delay_gen is one branch drawn once and placed twice, mirrored about the block's vertical axis.
The pictures are made by ``doc/plot_layout.py`` from the GDS.

.. image:: layout_bias_ref.png
.. image:: layout_code_bank.png
.. image:: layout_delay_gen.png

14. Integration
===============

14.1 Netlist
------------

``make netlist`` writes the whole row to ``build/netlist/auclane_row.spice``, whose top cell is
``row``. It runs ``make layout`` first and takes the reference, the code bank and the delay
generator from their extracted and merged layouts (``build/merged/``), and every other block
from its schematic with estimated wire loads. The file's header lists the view of each block.
The transistor figures of this datasheet come from these views, so an integrator's deck must
include this file. ``cir/auclane_row.sp`` includes every block from its schematic and needs no
layout, but the drawn blocks' schematics carry no wire estimate and give shorter gates
(section 14.7).

The row's ports are listed below in the order of the subcircuit.

=====================  =========  ==============================================================
Port                   Direction  Function
=====================  =========  ==============================================================
VDD, VSS               supply     core supply and ground
GATE_IN                input      rising edge starts a gate
W0 .. W5               input      width code W, W5 the most significant bit
TEST_EN                input      high selects test mode (section 12), low for gating
RING_OUT               output     ring output to the test controller
GPIX1 .. GPIX10        output     tap outputs, each the gate of its own pixel's enable switch
=====================  =========  ==============================================================

The parameters below describe both row lines and default to the typical line. The sign-off
passes rsq_tm2 = 0.0145 at ss and 0.0075 at ff, the kit's high and low TopMetal2 sheet
resistance, and the defaults otherwise.

==========  ==========  ======  ======================================================
Parameter   Default     Unit    Meaning
==========  ==========  ======  ======================================================
rsq_tm2     0.011       ohm/sq  TopMetal2 sheet resistance at 27 C
ca_tm2      3.233e-18   F/um^2  TopMetal2 area capacitance
cf_tm2      31.175e-18  F/um    TopMetal2 edge capacitance, each edge
k_wire      3                   factor on the wire capacitance for neighbouring wires
w_line      2e-6        m       line width
l_seg       1.3e-3      m       segment length, one tap a segment
pitch       35e-6       m       pixel pitch
c_pixel     2e-15       F       load on each line of every pixel that is not a tap
==========  ==========  ======  ======================================================

14.2 Simulator set-up
---------------------

The figures come from ngspice 45 with the kit's OSDI models. The sign-off writes a
``.spiceinit`` with the lines below and points ngspice at it. ngspice otherwise reads
``.spiceinit`` from the folder it runs in, and ``examples/.spiceinit`` holds the same lines with
the kit's model folder added to the source path, so that the model lines need no absolute path.

.. code-block:: text

    set num_threads=1
    set ng_nomodcheck
    set norefvalue
    set numdgt=10

    osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi'
    osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'
    osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi'
    osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi'

    setcs sourcepath = ( $sourcepath $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models )

The last line is the example's own. The deck loads the kit's corner libraries and sets the
options and the temperature. At tt these lines are:

.. code-block:: text

    .lib cornerMOSlv.lib mos_tt
    .lib cornerMOShv.lib mos_tt
    .lib cornerRES.lib res_typ
    .lib cornerCAP.lib cap_typ
    .lib cornerHBT.lib hbt_typ
    .lib cornerDIO.lib dio_tt
    .option method=gear reltol=1e-4 rshunt=1e12
    .temp 27

The other corners use the sections in the table below. The sign-off also includes
``sg13g2_bondpad.lib``, which the row does not use, and sets seed=1, which only draws the
mismatch samples. rshunt holds the operating point at ss_cold and W = 63. The row bench runs
``tran 2p tstop 0 50p``, and with a 10 ps step limit the widths moved by under 3 ps at tt.

=======  =========  =====  ========  =======  =======  =======
Corner   VDD (V)    T (C)  MOS, DIO  RES      CAP      HBT
=======  =========  =====  ========  =======  =======  =======
tt       1.2        27     tt        typ      typ      typ
ss_cold  1.08       -20    ss        wcs      wcs      wcs
ss_hot   1.08       85     ss        wcs      wcs      wcs
ff_cold  1.32       -20    ff        bcs      bcs      bcs
ff_hot   1.32       85     ff        bcs      bcs      bcs
=======  =========  =====  ========  =======  =======  =======

14.3 Inputs and loads
---------------------

The benches drive and load the row as listed below. Other drives and loads have not been
simulated.

==============  ==========================================================================
Pin             Drive or load in the benches
==============  ==========================================================================
VDD             ideal supply at the corner's voltage
GATE_IN         0 to VDD pulse through 50 ohm, 100 ps rise and fall, 25 MHz, half-period high
W0 .. W5        VSS or VDD through 50 ohm, static during the run
TEST_EN         VSS through 50 ohm
RING_OUT        5 fF, the test controller's first flip-flop
GPIX1..10       a 1 um / 0.13 um sg13_lv_nmos gate (the pixel's enable switch) and 3 fF each
==============  ==========================================================================

Each GPIX drives one pixel's enable switch. The other pixels of a segment are modelled by
c_pixel on the row lines and have no gate of their own yet (section 15). GATE_IN must stay high
and low for at least 10 ns each (section 11).

W is held static while the row gates and is changed between frames, because after a change the
first gates miss the new width until the code bank's bias has settled.

14.4 Definitions
----------------

Every timing figure is taken in the second gating period, which starts at GATE_IN's second
rising edge, so that the row has run for one period. A pulse at a node runs from its first rising
half-supply crossing in that period to the next falling one, and it counts only if the node
reaches 90 % of the supply in between. Its width is the time between the two crossings and its
leading edge is the rising crossing. The skew is the latest leading edge less the earliest and
the width spread the largest width less the smallest, over the ten taps (GPIX1 to GPIX10).
The far tap is GPIX10. Each figure is reported at the condition named with it.

14.5 Width against code at tt
-----------------------------

The table gives the far-tap width in ps at every code at tt. It is ``auclane/typical_curve.csv``,
which ``make typical-curve`` writes from the model bench (drawn core extracted, the rest
schematic), and which agrees with the transistors within the model error of section 4. Each row
holds eight codes, and the column gives the offset from the row's first code.

=========  ======  ======  ======  ======  ======  ======  ======  ======
Codes      +0      +1      +2      +3      +4      +5      +6      +7
=========  ======  ======  ======  ======  ======  ======  ======  ======
0 to 7     159.6   166.6   173.7   181.1   188.6   196.3   204.3   212.4
8 to 15    220.7   229.3   238.1   247.2   256.6   266.3   276.3   286.7
16 to 23   297.4   308.5   319.9   331.8   344.1   356.8   370.0   383.8
24 to 31   398.0   412.8   428.2   444.3   461.0   478.5   496.7   515.7
32 to 39   535.6   556.5   578.3   601.2   625.3   650.7   677.4   705.6
40 to 47   735.4   766.8   800.2   835.7   873.3   913.5   956.4   1002.3
48 to 55   1051.5  1104.5  1161.6  1223.4  1290.4  1363.3  1443.0  1530.5
56 to 63   1626.9  1733.7  1852.5  1985.6  2135.6  2306.0  2501.0  2726.3
=========  ======  ======  ======  ======  ======  ======  ======  ======

14.6 Example deck
-----------------

``examples/row_tt.sp`` uses only what this section gives. It includes the file of ``make netlist``,
places the row at tt with the drive and loads of section 14.3 and prints the far tap's width at W = 0,
W = 16 (the code nearest 300 ps at tt) and W = 63. ``make example`` runs it in plain ngspice from
its own folder and fails unless each width is within 1 % of the table below. CI runs it after
``make layout``. The widths come from the row bench at tt with W = 16 as its extra code, drawn core
extracted (commit cdc168c's netlists).

=====================  ====  ==========
Example width          W     Width (ps)
=====================  ====  ==========
Shortest               0     157.6
300 ps code at tt      16    293.9
Longest                63    2732.9
=====================  ====  ==========

14.7 Views
----------

The table gives the view behind each figure of this datasheet.

====================================  ===========================================================
Figures                               View
====================================  ===========================================================
Sections 4 to 11, 14.5 and 14.6       reference, code bank and delay generator extracted, the rest
                                      schematic with estimated wire loads
Section 12.1, ring and divider        delay generator extracted, test controller in Icarus
Section 12.1, logic and flow          test controller's RTL in Icarus and the kit's OpenROAD flow
Section 13                            drawn layouts (GDS), DRC and LVS
====================================  ===========================================================

The schematic view gives shorter gates, because the drawn blocks' schematics carry no wire
estimate. The table gives the far tap's width at tt from the row bench, with the drawn core
extracted and, with ``--schematic``, with every block from its schematic (commit cdc168c, whose
netlists equal this one's).

=====  ===============  ===============  ==========
W      Extracted (ps)   Schematic (ps)   Difference
=====  ===============  ===============  ==========
0      157.6            138.2            -12.4 %
63     2732.9           2421.1           -11.4 %
=====  ===============  ===============  ==========

15. Limits not met
==================

The rows below are not met by this design. Each is listed in signoff/pending with its reason,
and the figures are from the runs named in the sections above.

==========================================  ======================  ================================
Row                                         Limit                   Figure
==========================================  ======================  ================================
Far-tap jitter, .noise estimate (stretch)   5 ps rms                6.59 ps at ss_cold
Slope at tap 1 against tap 10 (own)         3 %                     34.5 % at ff_hot, 3.6 % at best
Tap threshold split (own)                   40 mV to 100 mV         183 mV at ff_hot
Delay-law ratio at W = 0 (own)              5 % of tt               +6.6 % at ss_cold
Delay-law ratio at W = 16 (own)             5 % of tt               +5.5 % at ss_cold
Every pixel at the receiver's input         skew of 100 ps          314 ps at tt
Local gate line for each segment            every pixel gated       not built
==========================================  ======================  ================================

In the runs named above, every binding row of the specification is met at every corner at the
ten taps. The specification's promise at every pixel is not yet met, because only the pixel at
each tap is gated (section 10). The bias headroom row of the delay generator's fast branch
(about 47 mV to spare at ss_cold with the reference 60 % high, against a 100 mV budget) has not
been built.
