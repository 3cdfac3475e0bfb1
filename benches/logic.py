#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic.py   test_ctrl's Icarus benches
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from auclane.printed import PrintedError, read_printed  # noqa: E402

RTL = ROOT / "rtl" / "test_ctrl.sv"
BENCHES = {
    "test_ctrl_tb": ("failures", "checks"),
    "test_ctrl_reset_tb": ("x_outputs",),
}


class LogicError(RuntimeError):
    pass


def run_bench(folder, top):
    """Compile and run one bench in folder; its log text."""
    target = folder / f"{top}.vvp"
    compile_log = folder / f"{top}.compile.log"
    result = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(target), str(RTL),
         str(ROOT / "tb" / f"{top}.sv")],
        capture_output=True, text=True)
    compile_log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"iverilog failed on {top}, see {compile_log}")

    log = folder / f"{top}.log"
    result = subprocess.run(["vvp", "-n", str(target)], cwd=folder, capture_output=True,
                            text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"vvp stopped with exit code {result.returncode} on {top}, see {log}")
    return result.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not folder.is_dir() or not str(folder):
        print("logic: SIGNOFF_DIR is not a folder", file=sys.stderr)
        return 2

    figures = {}
    try:
        for top, names in BENCHES.items():
            figures.update(read_printed(run_bench(folder, top), names, convert=int))
    except (LogicError, PrintedError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name in ("failures", "checks", "x_outputs"):
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
