#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# rx_pairs_deck.py   Writes rx_pairs.sp from rx_pairs.sp.in
# ---------------------------------------------------------------------------
from pathlib import Path

# ---- reference line's taps and loads ----------------------------------------
taps = "\n".join(
    f"XTAP{k:<3d} vdd 0 l{k} m{k} q{k} tap_rx wp={{tap_wp{k}}} wn={{tap_wn{k}}} lpmos={{tap_lp{k}}} lnmos={{tap_ln{k}}}"
    for k in range(1, 11))
loads = "\n".join(
    f"XQ{k:<3d} q{k} pixel_load"
    for k in range(1, 11))

# ---- receiver sites, 1 to 40 at tap 1's sizes, 41 to 80 at tap 10's -----------
sites = []
for k in range(1, 81):
    t = 1 if k <= 40 else 10
    sites.append(f"XS{k:<3d} vdd gs{t} ds{t} p{k} pair_site wp={{tap_wp{t}}} wn={{tap_wn{t}}} lenp={{tap_lp{t}}} lenn={{tap_ln{t}}}")

# ---- measured receivers --------------------------------------------------------
names = " ".join(str(k) for k in range(1, 81))
saves = " ".join(f"v(p{k})" for k in range(1, 81))
TEMPLATE = Path(__file__).with_name("rx_pairs.sp.in")
DECK = Path(__file__).with_name("rx_pairs.sp")
DECK.write_text(TEMPLATE.read_text().format(TAPS=taps, LOADS=loads, SITES="\n".join(sites),
                                            NAMES=names, SAVES=saves) + "\n")
