# ---------------------------------------------------------------------------
# model_decks.py   Codes, gaps and times of the model's block decks
# ---------------------------------------------------------------------------
FIT_CODES = (4, 24, 44, 62)
RING_CODES = (62, 63)

# ---- receiver deck -----------------------------------------------------------------
# benches/receiver_ramps.sp holds one far-tap copy a gap, in this order. The gaps span
# the generator's own widths at every corner, from about 120 ps (W = 0, ff_hot) to
# 4.2 ns (W = 63, ss_cold at 50 MHz). The receiver adds no width of its own, so a gap
# much under 120 ps gives no full pulse at the slow corners.
RECEIVER_GAPS = (115e-12, 200e-12, 400e-12, 1e-9, 2.5e-9, 5e-9)
RAMP_START = 1e-9
RAMP_TAIL = 2e-9
