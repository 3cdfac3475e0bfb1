#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# ring_cosim.py   Transistor test ring divided by test_ctrl
# ---------------------------------------------------------------------------
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import far_tap  # noqa: E402
import test_ctrl_cosim  # noqa: E402
from auclane.ring_divide import ring_divide  # noqa: E402
from auclane.waveform import WaveformError, read_wrdata  # noqa: E402

# W = 55 gives the shortest ring period that the controller's timing covers: 10.34 ns at
# tt, against the 10 ns clock at which its flow is closed (W = 54 gives 9.82 ns).
CODE = 55

# rst_n falls at 2 ns and TEST_EN rises at 10 ns. DIV_OUT's second rising edge comes
# 96 ring periods after the enable, about 1 us at tt, and the run halts just past it.
# The stop time only bounds a divider that never toggles.
PARAMETERS = {"code": CODE, "ring": 1, "controller": 1, "enable_at": 10e-9, "max_step": 50e-12,
              "stop": 1.5e-6, "edges": 2, "first_edge": 0}


def main():
    try:
        inputs = far_tap.signoff_inputs()
    except far_tap.SignoffInputError as error:
        print(f"ring_cosim: {error}", file=sys.stderr)
        return 2
    folder, header, netlist, vdd = inputs["folder"], inputs["header"], inputs["netlist"], inputs["vdd"]

    try:
        test_ctrl_cosim.compile(folder)
        deck = far_tap.bench_deck(header, netlist, "core_lumped.sp", PARAMETERS)
        far_tap.write_spiceinit(folder)
        (folder / "ring_cosim.sp").write_text(deck)

        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        far_tap.ngspice(folder, "ring_cosim")
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

        time, waves = read_wrdata(folder / "core_lumped.dat", ["v(ring_out)", "v(div_out)"])
        figures = ring_divide(time, waves["v(ring_out)"], waves["v(div_out)"], vdd)
    except (test_ctrl_cosim.CompileError, far_tap.SimulationError, WaveformError,
            FileNotFoundError) as error:
        print(f"ring_cosim: {error}", file=sys.stderr)
        return 1

    print(f"div_period_ns = {figures.div_period * 1e9:.6g}")
    print(f"ring_period_ns = {figures.ring_period * 1e9:.6g}")
    print(f"ring_edges = {figures.ring_edges}")
    print(f"div_ratio = {figures.ratio:.6g}")
    print(f"cpu_s = {cpu:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
