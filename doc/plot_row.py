#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_row.py   Tap outputs of one row run
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from auclane.row_figures import steady_window  # noqa: E402
from auclane.waveform import read_wrdata  # noqa: E402

TAPS = (1, 5, 10)


def main(folder, output, vdd):
    folder = Path(folder)
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.8))
    runs = (("row_w0.dat", "W = 0", 3e-9), ("row_w63.dat", "W = 63", 8e-9))
    for axis, (name, title, span) in zip(axes, runs):
        names = ["v(gate_in)"] + [f"v(gpix{k})" for k in TAPS]
        time, waves = read_wrdata(folder / name, names)
        start, _ = steady_window(time, waves["v(gate_in)"], vdd)
        shown = (time >= start) & (time <= start + span)
        for k in TAPS:
            axis.plot((time[shown] - start) * 1e9, waves[f"v(gpix{k})"][shown], label=f"GPIX{k}")
        axis.set_title(title, fontsize=9)
        axis.set_ylabel("V")
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=8)
    for axis in axes:
        axis.set_xlabel("time after the GATE_IN edge (ns)")
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def supply(folder):
    """The run's supply from its deck's .param vdd line."""
    for line in (Path(folder) / "run.sp").read_text().splitlines():
        if line.startswith(".param vdd="):
            return float(line.split("=", 1)[1])
    raise SystemExit(f"plot_row: {folder}/run.sp sets no vdd")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_row.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2], supply(sys.argv[1]))
