# ---------------------------------------------------------------------------
# test_tester.py   Tester procedure on synthetic delay laws
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from auclane import tester
from auclane.tester import (Curve, ProcedureError, div_frequency, error_pct, read_curve,
                            ring_period, scale, width_table, worst_error)

# ---- synthetic row -----------------------------------------------------------
# The code current is (11 + 63 - W) units and the fast branch runs at 109 units. Width
# and ring period are linear in 1/I, plus a path offset and a loop delay, with the
# figures of the typical row at W = 63 (2.73 ns, ring step 1007.2 ps, ring period
# 14.18 ns). The path offset is the earlier receiver's 60 ps, which puts W = 0 at
# about 202 ps, 44 ps above the row's own. A die is slower than typical by k in
# its starved law and its ring. Its path offset (drivers, lines and receiver) scales
# by path_scale, which each test sets.
BASE_UNITS = 11
FIX_UNITS = 109
PATH_PS = 60.0
WIDTH_GAIN_PS = 32700.0
RING_GAIN_PS = 1007.2 * 132
LOOP_PS = 2098.0
SAMPLE_CODES = (0, 15, 63)


def inverse_current(code):
    return 1.0 / (BASE_UNITS + 63 - code)


def bowed(x, bow):
    """1/I law bent so that its local slope at W = 63 is (1 + bow) times its chord."""
    x_short, x_long = inverse_current(0), inverse_current(63)
    return x + bow * (x - x_short) * (x - x_long) / (x_long - x_short)


def row(k, path_scale, bow=0.0):
    """Far-tap widths in ps and DIV_OUT frequencies in Hz of one synthetic die."""
    fix = bowed(1.0 / FIX_UNITS, bow)
    widths = [path_scale * PATH_PS + k * WIDTH_GAIN_PS * (bowed(inverse_current(code), bow) - fix)
              for code in tester.CODES]
    periods = {code: k * LOOP_PS + k * RING_GAIN_PS * bowed(inverse_current(code), bow)
               for code in (62, 63)}
    frequencies = {code: 1.0 / (64 * period * 1e-12) for code, period in periods.items()}
    return widths, frequencies


def typical_curve():
    widths, _ = row(1.0, 1.0)
    step = RING_GAIN_PS * (inverse_current(63) - inverse_current(62))
    return Curve(step, tuple(widths))


# ---- ring readings -------------------------------------------------------------
def test_ring_period_from_div_out():
    assert ring_period(1e6) == pytest.approx(15.625e-9)
    assert ring_period(0.5e6) == pytest.approx(31.25e-9)
    assert div_frequency(15.625e-9) == pytest.approx(1e6)


# ---- procedure --------------------------------------------------------------------
# A die whose whole width, path included, scales with its ring is predicted within
# the procedure's fixed offset of 5.5 ps at every code. 6 ps still fails a doubled
# offset or a scale off by 1 %.
@pytest.mark.parametrize("k", [0.75, 1.0, 1.46])
def test_unbowed_law_with_scaled_path_offset_meets_the_die(k):
    curve = typical_curve()
    widths, frequencies = row(k, path_scale=k)
    assert scale(frequencies[62], frequencies[63], curve) == pytest.approx(k, rel=1e-9)
    table = width_table(frequencies[62], frequencies[63], curve)
    assert len(table) == 64
    for code in tester.CODES:
        assert abs(table[code] - widths[code]) < 6.0, f"code {code}"


@pytest.mark.parametrize("k", [0.75, 1.0, 1.46])
@pytest.mark.parametrize("bow", [-0.03, 0.03])
def test_bowed_law_with_scaled_path_offset_stays_inside_15_pct(k, bow):
    curve = typical_curve()
    widths, frequencies = row(k, path_scale=k, bow=bow)
    table = width_table(frequencies[62], frequencies[63], curve)
    errors = {code: error_pct(table[code], widths[code]) for code in SAMPLE_CODES}
    assert abs(worst_error(errors)[1]) < 15.0


# The receiver's and drivers' unstarved delay stays at its typical 60 ps while the
# starved law and the ring scale by k. The procedure scales the whole curve, so it
# misses W = 0 by +18.3 % on the slow die with the bow of +3 %, against the 15 %
# limit. The unbowed slow die is at +12.4 %.
FIXED_PATH_MISS = pytest.mark.xfail(
    strict=False,
    reason="path offset held at 60 ps on a die 1.46 times slower with a bow of +3 %: "
           "W = 0 predicted +18.3 % against the 15 % limit")


@pytest.mark.parametrize("k, bow", [
    pytest.param(0.75, -0.03, id="fast-bow_down"),
    pytest.param(0.75, 0.0, id="fast-unbowed"),
    pytest.param(0.75, 0.03, id="fast-bow_up"),
    pytest.param(1.46, -0.03, id="slow-bow_down"),
    pytest.param(1.46, 0.0, id="slow-unbowed"),
    pytest.param(1.46, 0.03, id="slow-bow_up", marks=FIXED_PATH_MISS),
])
def test_fixed_path_offset_stays_inside_15_pct(k, bow):
    curve = typical_curve()
    widths, frequencies = row(k, path_scale=1.0, bow=bow)
    assert scale(frequencies[62], frequencies[63], curve) == pytest.approx(k, rel=0.05)
    table = width_table(frequencies[62], frequencies[63], curve)
    errors = {code: error_pct(table[code], widths[code]) for code in SAMPLE_CODES}
    assert abs(worst_error(errors)[1]) < 15.0


def test_fixed_path_offset_is_the_typical_one():
    typical, _ = row(1.0, path_scale=1.0)
    fast, _ = row(0.75, path_scale=1.0)
    slow, _ = row(1.46, path_scale=1.0)
    assert fast[0] - PATH_PS == pytest.approx(0.75 * (typical[0] - PATH_PS), rel=1e-9)
    assert slow[0] - PATH_PS == pytest.approx(1.46 * (typical[0] - PATH_PS), rel=1e-9)


def test_bowed_law_moves_the_scale_by_about_the_bow():
    curve = typical_curve()
    _, frequencies = row(1.0, path_scale=1.0, bow=0.03)
    assert scale(frequencies[62], frequencies[63], curve) == pytest.approx(1.026, abs=0.005)


@pytest.mark.parametrize("garble", [
    lambda f62, f63: (math.nan, f63),
    lambda f62, f63: (f62, math.inf),
    lambda f62, f63: (0.0, f63),
    lambda f62, f63: (f62, -f63),
    lambda f62, f63: ("0.84x", f63),
    lambda f62, f63: (None, f63),
    lambda f62, f63: (f62, f62),
    lambda f62, f63: (f62 * 10, f63),
    lambda f62, f63: (f62, f63 / 2),
    lambda f62, f63: (f62 * 0.97, f63),
])
def test_garbled_reading_fails(garble):
    _, frequencies = row(1.0, 1.0)
    f62, f63 = garble(frequencies[62], frequencies[63])
    with pytest.raises(ProcedureError):
        width_table(f62, f63, typical_curve())


def test_swapped_frequencies_fail():
    _, frequencies = row(1.0, 1.0)
    with pytest.raises(ProcedureError, match="slower"):
        width_table(frequencies[63], frequencies[62], typical_curve())


# ---- comparison ----------------------------------------------------------------
def test_error_pct_sign_and_scale():
    assert error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert error_pct(100.0, 110.0) == pytest.approx(-9.0909, rel=1e-4)
    with pytest.raises(ProcedureError):
        error_pct(100.0, 0.0)


def test_worst_error_in_both_orders():
    assert worst_error({0: -13.0, 15: 4.0, 63: 2.0}) == (0, -13.0)
    assert worst_error({63: 2.0, 15: 4.0, 0: -13.0}) == (0, -13.0)
    assert worst_error({0: 3.0, 63: -9.0}) == (63, -9.0)
    assert worst_error({63: -9.0, 0: 3.0}) == (63, -9.0)
    with pytest.raises(ProcedureError):
        worst_error({})


# ---- curve file -------------------------------------------------------------------
def curve_text(widths=None, step="1770.77", header="code,width_ps"):
    widths = widths if widths is not None else [f"{164.8 + 57.8 * code:.1f}" for code in tester.CODES]
    lines = ["# typical_curve.csv   Model far-tap width against code at tt"]
    if step is not None:
        lines.append(f"# ring_step_ps = {step}")
    lines.append(header)
    lines += [f"{code},{width}" for code, width in zip(tester.CODES, widths)]
    return "\n".join(lines) + "\n"


def write(tmp_path, text):
    path = tmp_path / "curve.csv"
    path.write_text(text)
    return path


def test_read_curve_good_file(tmp_path):
    curve = read_curve(write(tmp_path, curve_text()))
    assert curve.ring_step_ps == 1770.77
    assert len(curve.width_ps) == 64
    assert curve.width_ps[0] == 164.8
    assert curve.width_ps[63] == pytest.approx(3806.2)


@pytest.mark.parametrize("text, message", [
    (curve_text(step=None), "ring_step_ps"),
    (curve_text().replace("# ring_step_ps", "# ring_step_ps = 1.0\n# ring_step_ps"), "ring_step_ps"),
    (curve_text(step="fast"), "not a number"),
    (curve_text(step="-3"), "positive"),
    (curve_text(header="code,width"), "header"),
    (curve_text().replace("\n17,", "\n#17,"), "code 17"),
    (curve_text().replace("\n17,", "\n16,"), "twice"),
    (curve_text().replace("\n63,", "\n64,"), "not a width code"),
    (curve_text().replace("\n5,453.8", "\n5,4s3.8"), "not a number"),
    (curve_text().replace("\n5,453.8", "\n5,nan"), "positive"),
    (curve_text().replace("\n5,453.8", "\n5,453.8,1"), "two fields"),
    (curve_text().replace("\n5,453.8", "\n5,100.0"), "rise"),
])
def test_read_curve_broken_file_fails(tmp_path, text, message):
    with pytest.raises(ProcedureError, match=message):
        read_curve(write(tmp_path, text))


def test_read_curve_missing_file_fails(tmp_path):
    with pytest.raises(ProcedureError, match="no typical curve"):
        read_curve(tmp_path / "typical_curve.csv")


def test_synthetic_row_matches_the_typical_figures():
    widths, frequencies = row(1.0, 1.0)
    assert widths[0] == pytest.approx(201.9, abs=0.5)
    assert widths[63] == pytest.approx(2733, abs=1)
    assert ring_period(frequencies[63]) == pytest.approx(14.18e-9, rel=1e-3)
    assert np.all(np.diff(widths) > 0)
