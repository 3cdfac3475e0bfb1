#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# code_300ps.py   Width code nearest 300 ps on the far-tap twin
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import far_tap  # noqa: E402
from auclane.code_search import (CodeEntry, CodeRecordError, format_record,  # noqa: E402
                                 nearest, next_code)
from auclane.mismatch_figures import far_width  # noqa: E402
from auclane.waveform import WaveformError  # noqa: E402

TARGET_PS = 300.0
FIRST_CODE = 30
MAX_RUNS = 12


def main():
    try:
        inputs = far_tap.signoff_inputs()
    except far_tap.SignoffInputError as error:
        print(f"code_300ps: {error}", file=sys.stderr)
        return 2
    folder, header, netlist = inputs["folder"], inputs["header"], inputs["netlist"]
    vdd, temp, fgate = inputs["vdd"], inputs["temp"], inputs["fgate"]
    if "_mismatch" in header:
        print("code_300ps: the search runs on the mismatch-free circuit only", file=sys.stderr)
        return 2

    try:
        widths = {}
        code = FIRST_CODE
        for _ in range(MAX_RUNS):
            _, data = far_tap.run(folder, f"code{code}", header, netlist, fgate, code,
                                  ramp=False, max_step=far_tap.RAMP_MAX_STEP)
            width = far_width(data, vdd)
            if width is None:
                raise WaveformError(f"code {code} gave no far-tap pulse")
            widths[code] = width * 1e12
            print(f"width_code{code}_ps = {widths[code]:.6g}")
            code = next_code(widths, TARGET_PS)
            if code is None:
                break
        else:
            raise CodeRecordError(f"no bracket of {TARGET_PS:g} ps in {MAX_RUNS} runs")

        code, width, step = nearest(widths, TARGET_PS)
        print(f"code = {code}")
        print(f"twin_width_ps = {width:.6g}")
        print(f"step_ps = {step:.6g}")

        # one row of the code record, which benches/code_record.py gathers
        entry = CodeEntry(temp, vdd, code, width, step)
        (folder / "code_entry.txt").write_text(format_record([entry]))
    except (far_tap.SimulationError, WaveformError, CodeRecordError) as error:
        print(f"code_300ps: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
