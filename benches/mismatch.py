#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# mismatch.py   One mismatch sample and its mismatch-free twin
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import far_tap  # noqa: E402
from auclane.code_search import CodeRecordError, read_record, recorded_code  # noqa: E402
from auclane.mismatch_figures import (far_width, started, twin_header,  # noqa: E402
                                      width_deviation_pct)
from auclane.waveform import WaveformError  # noqa: E402

# The 300 ps code differs with temperature, so it comes from the record of make code300.
CODE_RECORD = ROOT / "doc/code_300ps.txt"


def main():
    try:
        inputs = far_tap.signoff_inputs()
    except far_tap.SignoffInputError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 2
    folder, header, netlist = inputs["folder"], inputs["header"], inputs["netlist"]
    vdd, temp, fgate = inputs["vdd"], inputs["temp"], inputs["fgate"]

    try:
        code = recorded_code(read_record(CODE_RECORD), temp, vdd).code
        print(f"code = {code}")

        # The twin starts from its operating point. With the ramp's time step it gives the
        # same width as from the ramp, and only the sample has to show its start-up.
        iref, sample_data = far_tap.run(folder, "sample", header, netlist, fgate, code)
        iref_twin, twin_data = far_tap.run(folder, "twin", twin_header(header), netlist, fgate, code,
                                           ramp=False, max_step=far_tap.RAMP_MAX_STEP)
        print(f"iref_ratio = {iref / iref_twin:.6g}")
        print(f"started = {started(iref, iref_twin)}")

        width = far_width(sample_data, vdd)
        width_twin = far_width(twin_data, vdd)
        if width_twin is None:
            raise WaveformError("the mismatch-free run gave no far-tap pulse")
        print(f"twin_width_ps = {width_twin * 1e12:.6g}")
        if width is not None:
            print(f"width_ps = {width * 1e12:.6g}")
            print(f"width_dev_pct = {width_deviation_pct(width, width_twin):.6g}")
    except (far_tap.SimulationError, WaveformError, CodeRecordError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
