#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# mismatch_shares.py   Mismatch bench with one block mismatched at a time
# ---------------------------------------------------------------------------
import argparse
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from auclane.mismatch_shares import (ShareError, sample_deviation, summary,  # noqa: E402
                                     without_mismatch)

# The drawn blocks run from their merged extracted netlists, so those are patched. The
# pixel switch in the far-tap circuit counts with the tap that drives it.
BLOCKS = {
    "bias_ref":   ["build/merged/bias_ref.spice"],
    "code_bank":  ["build/merged/code_bank.spice"],
    "delay_gen":  ["build/merged/delay_gen.spice"],
    "slew_bias":  ["cir/slew_bias.sp"],
    "row_driver": ["cir/row_driver.sp"],
    "tap_rx":     ["cir/tap_rx.sp", "benches/far_tap.sp"],
}
# the sign-off reads each drawn block's layout and its merged netlist
DRAWN = (Path("build/gds"), Path("build/merged"))
TEMPS = (-20, 85)
VDD = 1.08
SKIPPED = {".git", "build", "spec", "__pycache__", ".pytest_cache"}


# ---- patched copy ----------------------------------------------------------
def make_copy(folder, block):
    """A copy of the project in which only BLOCK keeps its mismatch ('all' keeps every block)."""
    if folder.exists():
        shutil.rmtree(folder)
    missing = [str(path) for path in DRAWN if not (ROOT / path).is_dir()]
    if missing:
        raise ShareError(f"no {', '.join(missing)} in the project; run make layout first")
    shutil.copytree(ROOT, folder, ignore=lambda _, names: [n for n in names if n in SKIPPED])
    for path in DRAWN:
        shutil.copytree(ROOT / path, folder / path)
    for name, files in BLOCKS.items():
        if name == block or block == "all":
            continue
        for relative in files:
            path = folder / relative
            text, count = without_mismatch(path.read_text())
            if count == 0:
                raise ShareError(f"{relative}: no kit device to switch off")
            path.write_text(text)


# ---- one block's runs -------------------------------------------------------
def run_block(folder, samples, jobs):
    out = folder / "out"
    command = ["signoff", "sim", "signoff/auclane.toml", "mismatch", "--corner", "tt",
               "--samples", str(samples), "--at", f"vdd={VDD}",
               "--at", "temp=" + ",".join(str(t) for t in TEMPS), "-j", str(jobs), "--out", str(out)]
    with (folder / "sim.log").open("w") as log:
        subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=False)
    return out / "spec/mismatch"


def deviations(runs, samples):
    """width_dev_pct of every sample at each temperature, read from each run's own output.

    A sample without a far-tap pulse prints no deviation, so it fails here too.
    """
    found = {}
    for temp in TEMPS:
        folders = sorted(runs.glob(f"*temp_{float(temp)}_*sample_*"))
        if len(folders) != samples:
            raise ShareError(f"{runs}: {len(folders)} runs at {temp} C, not {samples}")
        found[temp] = [sample_deviation(folder / "command.log") for folder in folders]
    return found


def main():
    parser = argparse.ArgumentParser(description="Mismatch bench with one block mismatched at a time")
    parser.add_argument("scratch", type=Path, help="folder for the patched copies, outside the project")
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--blocks", default=",".join(list(BLOCKS) + ["all"]),
                        help="comma-separated; 'all' keeps every block's mismatch, 'none' none")
    args = parser.parse_args()

    scratch = args.scratch.resolve()
    if scratch == ROOT or ROOT in scratch.parents:
        print("mismatch_shares: the scratch folder must lie outside the project", file=sys.stderr)
        return 2
    blocks = args.blocks.split(",")
    unknown = [b for b in blocks if b not in BLOCKS and b not in ("all", "none")]
    if unknown:
        print(f"mismatch_shares: unknown block {', '.join(unknown)}", file=sys.stderr)
        return 2

    print(f"{'block':<12s} {'temp_c':>6s} {'samples':>7s} {'mean_pct':>8s} {'sigma_pct':>9s} {'worst_pct':>9s}")
    failed = False
    for block in blocks:
        folder = scratch / block
        try:
            make_copy(folder, block)
            found = deviations(run_block(folder, args.samples, args.jobs), args.samples)
        except ShareError as error:
            print(f"mismatch_shares: {block}: {error}", file=sys.stderr)
            failed = True
            continue
        for temp in TEMPS:
            result = summary(found[temp]) if block != "none" else None
            if result is None:
                print(f"{block:<12s} {temp:>6d} {len(found[temp]):>7d} "
                      f"{'':>8s} {'':>9s} {max(found[temp], key=abs):>9.3g}", flush=True)
                continue
            print(f"{block:<12s} {temp:>6d} {result.count:>7d} {result.mean:>8.2f} "
                  f"{result.sigma:>9.2f} {result.worst:>9.2f}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
