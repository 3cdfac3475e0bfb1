# ---------------------------------------------------------------------------
# test_model_figures.py   Block-deck figures on signals of known answer
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from auclane.model_figures import (first_crossing, first_stage_delays, format_curve, offset_at,
                                   pulse_width, read_figures, require_rising, slope_at,
                                   stage_delays, tap_thresholds)
from auclane.waveform import WaveformError

VDD = 1.2
TIME = np.arange(0, 20e-9, 1e-12)


def ramp(start, slope, time=TIME, falling=False):
    value = np.clip((time - start) * slope, 0, VDD)
    return VDD - value if falling else value


# ---- log figures -------------------------------------------------------------------
def test_read_figures_picks_named_lines():
    log = "vm = 0.5\ngen_w4_ps = 131.5\nnoise\ngen_w24_ps =  420.25 \n"
    assert read_figures(log, ["gen_w4_ps", "gen_w24_ps"]) == {"gen_w4_ps": 131.5, "gen_w24_ps": 420.25}


def test_read_figures_missing_garbled_and_repeated_fail():
    with pytest.raises(WaveformError, match="not printed: gen_w24_ps"):
        read_figures("gen_w4_ps = 131.5\n", ["gen_w4_ps", "gen_w24_ps"])
    with pytest.raises(WaveformError, match="not a number"):
        read_figures("gen_w4_ps = 13x\n", ["gen_w4_ps"])
    with pytest.raises(WaveformError, match="twice"):
        read_figures("gen_w4_ps = 1\ngen_w4_ps = 2\n", ["gen_w4_ps"])
    with pytest.raises(WaveformError, match="not finite"):
        read_figures("gen_w4_ps = nan\n", ["gen_w4_ps"])


# ---- crossings and slopes --------------------------------------------------------------
def test_slope_of_known_ramp_both_edges():
    rising = ramp(2e-9, 0.6e9)
    assert slope_at(TIME, rising, 0.55, 0.03) == pytest.approx(0.6e9, rel=1e-3)
    falling = ramp(2e-9, 0.3e9, falling=True)
    assert slope_at(TIME, falling, 0.55, 0.03, edge="fall") == pytest.approx(0.3e9, rel=1e-3)


def test_slope_misses_edge_that_stops_short():
    stalled = np.clip((TIME - 2e-9) * 0.6e9, 0, 0.56)
    with pytest.raises(WaveformError):
        slope_at(TIME, stalled, 0.55, 0.03)
    with pytest.raises(ValueError):
        slope_at(TIME, stalled, 0.55, 0.0)


def test_first_crossing_after():
    value = ramp(2e-9, 1e9) - ramp(8e-9, 1e9)
    assert first_crossing(TIME, value, 0.6, "rise") == pytest.approx(2.6e-9, abs=1e-13)
    assert first_crossing(TIME, value, 0.6, "fall", after=3e-9) == pytest.approx(8.6e-9, abs=1e-13)
    with pytest.raises(WaveformError):
        first_crossing(TIME, value, 0.6, "rise", after=3e-9)


def test_pulse_width_of_known_pulse():
    value = ramp(2e-9, 10e9) - ramp(2.3e-9, 10e9)
    assert pulse_width(TIME, value, VDD) == pytest.approx(300e-12, abs=0.5e-12)


# ---- delay cell stages -------------------------------------------------------------------
def cell_waves(n_first, p_second, p_first, n_second, edge=100e-12):
    """A two-stage cell whose half-supply delays are the given ones."""
    fast = VDD / edge
    rise_at, fall_at = 2e-9, 12e-9
    stage_in = ramp(rise_at - edge / 2, fast) - ramp(fall_at - edge / 2, fast)
    mid_fall = rise_at + n_first
    mid_rise = fall_at + p_first
    mid = VDD - (ramp(mid_fall - edge / 2, fast) - ramp(mid_rise - edge / 2, fast))
    out = ramp(mid_fall + p_second - edge / 2, fast) - ramp(mid_rise + n_second - edge / 2, fast)
    return stage_in, mid, out


def test_stage_delays_keyed_by_starving_device():
    stage_in, mid, out = cell_waves(2.0e-9, 1.5e-9, 1.0e-9, 3.0e-9)
    delays = stage_delays(TIME, stage_in, mid, out, VDD)
    assert delays["nmos_first"] == pytest.approx(2.0e-9, abs=1e-12)
    assert delays["pmos_second"] == pytest.approx(1.5e-9, abs=1e-12)
    assert delays["pmos_first"] == pytest.approx(1.0e-9, abs=1e-12)
    assert delays["nmos_second"] == pytest.approx(3.0e-9, abs=1e-12)
    assert delays["rise"] == pytest.approx(3.5e-9, abs=1e-12)
    assert delays["fall"] == pytest.approx(4.0e-9, abs=1e-12)


def test_second_stage_switching_early_raises():
    # the output rises 1 ns before the slow first stage crosses half supply
    stage_in, mid, out = cell_waves(6.0e-9, -1.0e-9, 1.0e-9, 3.0e-9)
    with pytest.raises(WaveformError, match="negative stage delay: pmos_second -1000.0 ps"):
        stage_delays(TIME, stage_in, mid, out, VDD)
    stage_in, mid, out = cell_waves(2.0e-9, 1.5e-9, 1.0e-9, -0.5e-9)
    with pytest.raises(WaveformError, match="nmos_second -500.0 ps"):
        stage_delays(TIME, stage_in, mid, out, VDD)


def test_first_stage_delays_keyed_by_starving_device():
    stage_in, mid, _ = cell_waves(2.0e-9, 1.5e-9, 1.0e-9, 3.0e-9)
    delays = first_stage_delays(TIME, stage_in, mid, VDD)
    assert delays["nmos_first"] == pytest.approx(2.0e-9, abs=1e-12)
    assert delays["pmos_first"] == pytest.approx(1.0e-9, abs=1e-12)
    stage_in, mid, _ = cell_waves(1.0e-9, 1.5e-9, 2.0e-9, 3.0e-9)
    delays = first_stage_delays(TIME, stage_in, mid, VDD)
    assert delays["nmos_first"] == pytest.approx(1.0e-9, abs=1e-12)
    assert delays["pmos_first"] == pytest.approx(2.0e-9, abs=1e-12)


def test_first_stage_delays_stand_where_the_second_stage_switches_early():
    stage_in, mid, _ = cell_waves(6.0e-9, -1.0e-9, 1.0e-9, 3.0e-9)
    delays = first_stage_delays(TIME, stage_in, mid, VDD)
    assert delays["nmos_first"] == pytest.approx(6.0e-9, abs=1e-12)
    assert delays["pmos_first"] == pytest.approx(1.0e-9, abs=1e-12)


def test_first_stage_delays_without_rising_mid_fail():
    stage_in, mid, _ = cell_waves(2.0e-9, 1.5e-9, 1.0e-9, 3.0e-9)
    stuck = np.where(TIME > 5e-9, 0.0, mid)
    with pytest.raises(WaveformError):
        first_stage_delays(TIME, stage_in, stuck, VDD)


def test_stage_delays_without_falling_output_fail():
    stage_in, mid, out = cell_waves(2.0e-9, 1.5e-9, 1.0e-9, 3.0e-9)
    stuck = np.where(TIME > 5e-9, VDD, out)
    with pytest.raises(WaveformError):
        stage_delays(TIME, stage_in, mid, stuck, VDD)


def test_require_rising():
    assert require_rising("w", [1.0, 2.0, 3.0]).tolist() == [1.0, 2.0, 3.0]
    with pytest.raises(WaveformError):
        require_rising("w", [1.0, 3.0, 2.0])


# ---- receiver path offset ------------------------------------------------------------------
GAPS = (50e-12, 100e-12, 300e-12, 1e-9, 4e-9, 8e-9)
OFFSETS = (58e-12, 59e-12, 59.5e-12, 60e-12, 61e-12, 65e-12)


def test_offset_at_interpolates_between_gaps():
    widths = [50e-12, 200e-12, 6e-9, 8e-9]
    expected = [58e-12, 59.25e-12, 63e-12, 65e-12]
    assert offset_at(widths, GAPS, OFFSETS) == pytest.approx(expected, abs=1e-16)
    assert offset_at(5.6e-9, GAPS, OFFSETS) == pytest.approx([62.6e-12], abs=1e-16)


def test_offset_at_outside_the_gaps_raises():
    with pytest.raises(WaveformError, match="8200.0 ps is outside"):
        offset_at([1e-9, 8.2e-9], GAPS, OFFSETS)
    with pytest.raises(WaveformError, match="40.0 ps is outside"):
        offset_at([40e-12], GAPS, OFFSETS)
    with pytest.raises(WaveformError, match="outside"):
        offset_at([float("nan")], GAPS, OFFSETS)


def test_offset_at_garbled_gaps_fail():
    with pytest.raises(WaveformError, match="one offset"):
        offset_at([1e-9], GAPS, OFFSETS[:-1])
    with pytest.raises(WaveformError, match="must rise"):
        offset_at([1e-9], tuple(reversed(GAPS)), OFFSETS)
    with pytest.raises(WaveformError, match="must rise"):
        offset_at([1e-9], GAPS, OFFSETS[:-1] + (float("nan"),))


# ---- taps bench and width table ----------------------------------------------------------
def taps_log(order=range(1, 11)):
    lines = ["vm = 5.6e-01"]
    for k in order:
        lines.append(f'tap_vm{k}""_mv = {570 - 5 * (k - 1)}')
    return "\n".join(lines + ["tap_split_mv = 45", "tap_order = 1"])


def test_tap_thresholds_in_tap_order_whatever_the_print_order():
    expected = [0.570 - 0.005 * k for k in range(10)]
    assert tap_thresholds(taps_log()) == pytest.approx(expected)
    assert tap_thresholds(taps_log(reversed(range(1, 11)))) == pytest.approx(expected)
    assert tap_thresholds("tap_vm1_mv = 570\ntap_vm2_mv = 560", taps=2) == pytest.approx([0.57, 0.56])


def test_tap_thresholds_missing_or_repeated_tap_fails():
    with pytest.raises(WaveformError, match="taps"):
        tap_thresholds(taps_log(range(1, 10)))
    with pytest.raises(WaveformError, match="twice"):
        tap_thresholds(taps_log([1, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10]))
    with pytest.raises(WaveformError, match="not a number"):
        tap_thresholds(taps_log().replace("= 570", "= x70"))


def test_format_curve_known_table():
    widths = 1e-12 * (164.8 + 57.8 * np.arange(64))
    text = format_curve("# title", widths, 1770.77e-12).splitlines()
    assert text[:4] == ["# title", "# ring_step_ps = 1770.77", "code,width_ps", "0,164.8"]
    assert text[-1] == "63,3806.2"
    assert len(text) == 67


def test_format_curve_rejects_short_or_bad_input():
    with pytest.raises(WaveformError):
        format_curve("# t", np.ones(63) * 1e-10, 1e-9)
    with pytest.raises(WaveformError):
        format_curve("# t", np.full(64, float("nan")), 1e-9)
    with pytest.raises(WaveformError):
        format_curve("# t", np.ones(64) * 1e-10, -1e-9)
