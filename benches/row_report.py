#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# row_report.py   Figures of one whole-row run, as a table
# ---------------------------------------------------------------------------
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from auclane.printed import PrintedError, read_printed  # noqa: E402

FIGURES = (
    ("width_short_ps", "Far-tap width, W = 0", "ps"),
    ("width_long_ps", "Far-tap width, W = 63", "ps"),
    ("skew_ps", "Leading-edge skew, 10 taps", "ps"),
    ("width_spread_ps", "Width spread, 10 taps", "ps"),
    ("gated_taps", "Taps gated, fewest of both codes", ""),
    ("high_margin_ps", "Last tap's pulse end before GATE_IN falls", "ps"),
    ("pulses_max", "Pulses a period, most at any tap", ""),
    ("power_mw", "Supply power", "mW"),
)
EXTRA = (
    ("width_code_ps", "Far-tap width at the extra code", "ps"),
    ("skew_code_ps", "Leading-edge skew at the extra code", "ps"),
    ("width_spread_code_ps", "Width spread at the extra code", "ps"),
    ("code_gated_taps", "Taps gated at the extra code", ""),
)
RUN_LINE = re.compile(r"^\* run at (\w+), ([\d.]+) V, (-?[\d.]+) C\s*$", re.M)


def param(deck, name):
    found = re.search(rf"^\.param {name}=(\S+)\s*$", deck, re.M)
    if not found:
        raise PrintedError(f"run.sp sets no {name}")
    return float(found.group(1))


def condition(folder):
    """The run's corner, supply, temperature, gating rate and pixel load, as a heading."""
    deck = (folder / "run.sp").read_text()
    found = RUN_LINE.search(deck)
    if not found:
        raise PrintedError("run.sp does not say its corner, supply and temperature")
    corner, vdd, temp = found.groups()
    fgate = param(deck, "fgate")
    c_pixel = param(deck, "c_pixel")
    return (f"Whole row at {corner}, {float(vdd):g} V, {float(temp):g} C, gating at "
            f"{fgate / 1e6:g} MHz, {c_pixel * 1e15:g} fF a pixel on the row lines")


def run_folder(out):
    folders = sorted(Path(out).glob("spec/row/*/"))
    if len(folders) != 1:
        raise PrintedError(f"{out}: {len(folders)} row run folders, not one")
    return folders[0]


def main(argv):
    if len(argv) != 2:
        print("usage: row_report.py OUT", file=sys.stderr)
        return 2
    try:
        folder = run_folder(argv[1])
        heading = condition(folder)
        post = (folder / "post.log").read_text()
        names = [name for name, _, _ in FIGURES if name != "power_mw"]
        figures = read_printed(post, names)
        figures.update(read_printed((folder / "run.log").read_text(), ["power_mw"]))
        extra = [name for name, _, _ in EXTRA if f"{name} =" in post]
        if extra:
            figures.update(read_printed(post, extra))
    except (OSError, PrintedError) as error:
        print(f"row_report: {error}", file=sys.stderr)
        return 1

    print(heading)
    for name, label, unit in FIGURES + EXTRA:
        if name in figures:
            print(f"  {label:<44s} {figures[name]:>10.5g} {unit}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
