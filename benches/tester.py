#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# tester.py   Tester procedure against far-tap widths, one corner
# ---------------------------------------------------------------------------
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import far_tap  # noqa: E402
from auclane.mismatch_figures import far_width  # noqa: E402
from auclane.model_figures import read_figures  # noqa: E402
from auclane.tester import (ProcedureError, div_frequency, error_pct, read_curve,  # noqa: E402
                            scale, width_table, worst_error)
from auclane.waveform import WaveformError  # noqa: E402

CURVE = ROOT / "auclane/typical_curve.csv"
RING_CODES = (62, 63)
WIDTH_CODES = (0, far_tap.CODE_300, 63)
JOBS = 3

# ---- ring runs -----------------------------------------------------------------
# The period settles from the second cycle on, so the two periods from the third
# rising edge are timed, and each run halts just past its fifth rising edge. The
# stop time only bounds a ring that does not run (the fifth edge comes at 117 ns
# at ss_cold, W = 63). The ring keeps a 20 ps maximum step, because 50 ps moved
# the W = 62 to 63 step by +0.2 % at tt.
FIRST_EDGE = 3
PERIODS = 2
RING = {"ring": 1, "controller": 0, "enable_at": 1e-9, "max_step": 20e-12, "stop": 150e-9,
        "edges": FIRST_EDGE + PERIODS, "first_edge": FIRST_EDGE}


def cpu_seconds(text, name):
    for line in text.splitlines():
        if line.startswith("Total analysis time"):
            try:
                return float(line.split("=", 1)[1])
            except ValueError:
                break
    raise far_tap.SimulationError(f"{name}.log: no analysis time")


def ring(folder, header, netlist, code):
    """Ring period in seconds and ngspice's CPU seconds at one code."""
    name = f"ring_w{code}"
    deck = far_tap.bench_deck(header, netlist, "core_lumped.sp", {"code": code, **RING})
    (folder / f"{name}.sp").write_text(deck)
    text = far_tap.ngspice(folder, name)
    period = read_figures(text, ["ring_period_ps"])["ring_period_ps"] * 1e-12
    return period, cpu_seconds(text, name)


def far(folder, header, netlist, fgate, vdd, code):
    _, data = far_tap.run(folder, f"far_w{code}", header, netlist, fgate, code, ramp=False)
    width = far_width(data, vdd)
    if width is None:
        raise WaveformError(f"no far-tap pulse at W = {code}")
    return width


def main():
    start = time.monotonic()
    try:
        inputs = far_tap.signoff_inputs()
        curve = read_curve(CURVE)
    except (far_tap.SignoffInputError, ProcedureError) as error:
        print(f"tester: {error}", file=sys.stderr)
        return 2
    folder, header, netlist = inputs["folder"], inputs["header"], inputs["netlist"]
    vdd, fgate = inputs["vdd"], inputs["fgate"]

    try:
        far_tap.write_spiceinit(folder)

        # ---- simulations ----------------------------------------------------
        # W = 62 and 63 go first, so that both rings start together
        with ThreadPoolExecutor(JOBS) as pool:
            ring_jobs = {code: pool.submit(ring, folder, header, netlist, code)
                         for code in RING_CODES}
            width_jobs = {code: pool.submit(far, folder, header, netlist, fgate, vdd, code)
                          for code in WIDTH_CODES}
            try:
                rings = {code: job.result() for code, job in ring_jobs.items()}
                widths = {code: job.result() * 1e12 for code, job in width_jobs.items()}
            except BaseException:
                for job in [*ring_jobs.values(), *width_jobs.values()]:
                    job.cancel()
                raise

        # ---- ring readings --------------------------------------------------
        frequencies = {}
        for code, (period, cpu) in rings.items():
            frequencies[code] = div_frequency(period)
            print(f"ring_w{code}_ns = {period * 1e9:.6g}")
            print(f"div_w{code}_mhz = {frequencies[code] * 1e-6:.8g}")
            print(f"cpu_ring_w{code}_s = {cpu:.4g}")

        # ---- procedure ------------------------------------------------------
        f62, f63 = frequencies[62], frequencies[63]
        print(f"scale = {scale(f62, f63, curve):.6g}")
        table = width_table(f62, f63, curve)

        errors = {}
        for code in WIDTH_CODES:
            errors[code] = error_pct(table[code], widths[code])
            print(f"predicted_w{code}_ps = {table[code]:.5g}")
            print(f"transistor_w{code}_ps = {widths[code]:.5g}")
            print(f"error_w{code}_pct = {errors[code]:.4g}")
        code, error = worst_error(errors)
        print(f"worst_code = {code}")
        print(f"width_error_pct = {abs(error):.4g}")
    except (far_tap.SimulationError, WaveformError, ProcedureError) as error:
        print(f"tester: {error}", file=sys.stderr)
        return 1

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_total_s = {children.ru_utime + children.ru_stime:.4g}")
    print(f"wall_s = {time.monotonic() - start:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
