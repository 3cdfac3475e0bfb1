#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# flow.py   test_ctrl through the kit's stock OpenROAD flow
# ---------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from auclane.flow_reports import (FlowReportError, corner_slacks, derate_pct,  # noqa: E402
                                  route_violations, worst_slacks)

DESIGN = "test_ctrl"
PLATFORM = "ihp-sg13g2"
CLOCK = "clk_ring"
SOURCES = [ROOT / "flow" / "config.mk", ROOT / "flow" / "constraint.sdc",
           ROOT / "flow" / "corner_report.tcl", ROOT / "rtl" / "test_ctrl.sv"]


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]) / "orfs"
        flow_home = Path(os.environ["FLOW_HOME"])
    except KeyError as error:
        print(f"flow: {error.args[0]} is not set", file=sys.stderr)
        return 2
    if not (flow_home / "Makefile").is_file():
        print(f"flow: no Makefile in FLOW_HOME ({flow_home})", file=sys.stderr)
        return 2

    # ---- run the flow ------------------------------------------------------------
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for source in SOURCES:
        shutil.copy(source, folder)
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={folder / 'config.mk'}",
               f"WORK_HOME={folder}", "NUM_CORES=2", "finish"]
    log = folder / "flow.log"
    with log.open("w") as out:
        result = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        print(f"flow: make stopped with exit code {result.returncode}, see {log}", file=sys.stderr)
        return 1

    # ---- figures from the flow's reports -----------------------------------------
    design = Path(PLATFORM) / DESIGN / "base"
    try:
        slacks = corner_slacks(folder / "reports" / design / "6_corners.rpt", CLOCK)
        setup, hold = worst_slacks(slacks)
        derate = derate_pct(folder / "results" / design / "6_final.sdc")
        violations = route_violations(folder / "logs" / design / "5_2_route.json")
    except FlowReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner, checks in sorted(slacks.items()):
        print(f"setup_slack_{corner}_ns = {checks['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {checks['hold']:.4f}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"corners_timed = {len(slacks)}")
    print(f"derate_pct = {derate:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
