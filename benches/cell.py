#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cell.py   Delay cell alone, edge ratio of its first stage
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import far_tap  # noqa: E402
import model as model_bench  # noqa: E402
from auclane import model  # noqa: E402
from auclane.waveform import WaveformError  # noqa: E402


# The model bench runs the same deck for the model's per-edge terms. This bench carries the
# cell's own row, because a planted fault reruns its row at every corner and the model bench
# takes about five minutes a corner.
def main():
    try:
        inputs = far_tap.signoff_inputs()
    except far_tap.SignoffInputError as error:
        print(f"cell: {error}", file=sys.stderr)
        return 2
    folder = inputs["folder"]

    try:
        far_tap.write_spiceinit(folder)
        model_bench.simulate(folder, "cell", inputs["header"], inputs["netlist"], "cell_edges.sp")
        cells = model_bench.cell_first_stages(folder, inputs["vdd"])
        ratio = model_bench.ratio_of(cells["code"])
        ratio_fix = model_bench.ratio_of(cells["fix"])
    except (far_tap.SimulationError, WaveformError, model.ModelError,
            ValueError) as error:
        print(f"cell: {error}", file=sys.stderr)
        return 1

    print(f"edge_ratio = {ratio:.6g}")
    print(f"edge_ratio_fix = {ratio_fix:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
