.. ---------------------------------------------------------------------------
.. datasheet.rst   Auclane row-gating IP datasheet
.. ---------------------------------------------------------------------------

==========================================
Auclane row-gating IP, IHP SG13G2
==========================================

1. Description
==============

Auclane drives one 13 mm row of a time-gated SPAD sensor. A rising edge on GATE_IN starts two
edges, GATE and GATE_DELAY, whose spacing is set by the 6-bit width code. Both edges leave
matched slope-controlled drivers, run on two shielded TopMetal2 lines and are combined at each of
the ten taps into the pixel gate GPIX = GATE and not GATE_DELAY. The tap receivers' switching
points fall along the row so that the far taps fire with the near ones.

2. Pins
=======

The pins of the row are listed below. Digital inputs switch between VSS and VDD.

============  =========  ==========================================================
Pin           Direction  Function
============  =========  ==========================================================
VDD, VSS      supply     1.08 V to 1.32 V core supply
GATE_IN       input      rising edge starts a gate
W0 .. W5      input      width code W, W5 the most significant bit
TEST_EN       input      high closes the delayed branch into a ring and holds both lines low
RING_OUT      output     ring output for production test
GPIX1..10     output     pixel gate at taps 1 (near) to 10 (far)
============  =========  ==========================================================

3. Input timing
===============

A tap forms its gate while GATE is still high, so GATE_IN must stay high until every tap's
gate has ended, and low until both lines have fallen. The limits below are checked by the rows
``gate_high_margin`` and ``gate_min_times_taps`` of the sign-off configuration, which run the
whole row (drawn core extracted, the rest schematic) with GATE_IN high and low for 10 ns each
(50 MHz) at the five corners. Every tap gates at every corner. The high time holds for every
code at four corners, but at ss_cold the W = 63 gate (5578 ps) ends 129 ps after GATE_IN falls,
so the widest codes at ss_cold are not met at 10 ns (listed in signoff/pending).

======================================  =========  =====
Parameter                               Minimum    Unit
======================================  =========  =====
GATE_IN high time                       10         ns
GATE_IN low time                        10         ns
======================================  =========  =====

The benches drive GATE_IN through 50 ohm with 100 ps edges. Slower input edges have not been
simulated.
