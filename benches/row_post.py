#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# row_post.py   Row bench figures from the two codes' tap waveforms
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from auclane.row_figures import code_from_file, extra_code_figures, row_figures  # noqa: E402
from auclane.waveform import WaveformError  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        short = code_from_file(folder / "row_w0.dat", vdd)
        long = code_from_file(folder / "row_w63.dat", vdd)
    except (KeyError, ValueError, WaveformError) as error:
        print(f"row_post: {error}", file=sys.stderr)
        return 1

    for name, value in row_figures(short, long).items():
        print(f"{name} = {value:.6g}")

    extra = folder / "row_wx.dat"
    if extra.exists():
        try:
            figures = code_from_file(extra, vdd)
        except WaveformError as error:
            print(f"row_post: {error}", file=sys.stderr)
            return 1
        for name, value in extra_code_figures(figures).items():
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
