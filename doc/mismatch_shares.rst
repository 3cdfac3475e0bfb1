.. ---------------------------------------------------------------------------
.. mismatch_shares.rst   Share of each block in the width mismatch
.. ---------------------------------------------------------------------------

===========================================
Auclane width mismatch, share of each block
===========================================

1. Method
=========

The far-tap width at the 300 ps code is compared with its mismatch-free twin in the mismatch
bench (``mismatch``), at tt, 1.08 V, -20 C and 85 C, with the code of each temperature taken from
doc/code_300ps.txt (W = 21 at -20 C, W = 37 at 85 C). To find each block's share, the bench is
run on a copy of the project in which every kit device outside one block carries mm_ok = 0, so
only that block draws its mismatch. ``make shares SCRATCH=folder SAMPLES=n`` makes the copies
outside the project and prints the table. The pixel switch of the far-tap circuit counts with
tap_rx, and delay_gen includes its delay cells.

Every figure below comes from the schematic (kit models, estimated wire loads), with fixed-seed
samples 1 to n of ``signoff sim`` at the typical corner. The kit's rppd keeps one sigma of its
mismatch even with mm_ok = 0 (doc/notes/rppd-mismatch-offset.md), so the means carry an offset of
up to +1 % at 85 C. Sigma is the figure to compare. With 6 to 12 samples a sigma is known to
about 20 to 30 % of its value.

2. Shares before the receiver and driver change
===============================================

The table gives the width deviation from the twin with mismatch in one block at a time, and in
every block together. The first rows were run with 12 samples (tap_rx), 8 samples (row_driver,
slew_bias) and 6 samples (the rest) at each temperature.
