# ---------------------------------------------------------------------------
# model_decks.py   Codes, gaps and times of the model's block decks
# ---------------------------------------------------------------------------
FIT_CODES = (4, 24, 44, 62)
RING_CODES = (62, 63)

# ---- receiver deck -----------------------------------------------------------------
# benches/receiver_ramps.sp holds one far-tap copy a gap, in this order. The gaps span
# the generator's own widths at every corner, from about 80 ps (W = 0, ff_hot) to
# 5.6 ns (W = 63, ss_cold).
RECEIVER_GAPS = (50e-12, 100e-12, 300e-12, 1e-9, 4e-9, 8e-9)
RAMP_START = 1e-9
RAMP_TAIL = 2e-9
