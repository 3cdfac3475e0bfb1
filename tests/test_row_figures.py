# ---------------------------------------------------------------------------
# test_row_figures.py   Row bench figures on signals of known answer
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from auclane.row_figures import (Pulse, code_figures, code_from_file, extra_code_figures,
                                 pulse_count, row_figures, steady_window, tap_pulse)
from auclane.waveform import WaveformError, crossings

VDD = 1.2
STEP = 1e-12


def trapezoid(time, rise_at, fall_at, edge=50e-12, top=VDD):
    """A pulse whose half-supply crossings are exactly rise_at and fall_at."""
    up = np.clip((time - rise_at) / edge + 0.5, 0, 1)
    down = np.clip((time - fall_at) / edge + 0.5, 0, 1)
    return top * (up - down)


def test_crossings_interpolate_both_edges():
    time = np.arange(0, 10e-9, 10e-12)
    value = trapezoid(time, 2.0e-9, 5.0e-9)
    assert crossings(time, value, VDD / 2, "rise") == pytest.approx([2.0e-9], abs=1e-13)
    assert crossings(time, value, VDD / 2, "fall") == pytest.approx([5.0e-9], abs=1e-13)


def test_tap_pulse_width_and_edges():
    time = np.arange(0, 10e-9, STEP)
    pulse = tap_pulse(time, trapezoid(time, 3.0e-9, 3.3e-9), VDD, 0, 10e-9)
    assert pulse.rise == pytest.approx(3.0e-9, abs=1e-13)
    assert pulse.width == pytest.approx(300e-12, abs=0.2e-12)


def test_tap_pulse_needs_full_swing():
    time = np.arange(0, 10e-9, STEP)
    assert tap_pulse(time, trapezoid(time, 3.0e-9, 3.3e-9, top=0.8 * VDD), VDD, 0, 10e-9) is None


def test_tap_pulse_needs_both_edges():
    time = np.arange(0, 10e-9, STEP)
    stuck_high = trapezoid(time, 3.0e-9, 20e-9)
    assert tap_pulse(time, stuck_high, VDD, 0, 10e-9) is None
    assert tap_pulse(time, np.zeros_like(time), VDD, 0, 10e-9) is None


def test_inverted_tap_output_is_not_a_pulse():
    time = np.arange(0, 10e-9, STEP)
    inverted = VDD - trapezoid(time, 2.0e-9, 6.0e-9)
    assert tap_pulse(time, inverted, VDD, 0, 10e-9) is None


def test_code_figures_worst_in_either_order():
    early_wide = Pulse(1.00e-9, 1.40e-9)
    late_narrow = Pulse(1.08e-9, 1.38e-9)
    for pulses in ([early_wide, late_narrow], [late_narrow, early_wide]):
        figures = code_figures(pulses)
        assert figures["skew"] == pytest.approx(80e-12)
        assert figures["width_spread"] == pytest.approx(100e-12)
        assert figures["gated_taps"] == 2


def test_high_margin_is_gate_fall_less_latest_end():
    early_end = Pulse(1.0e-9, 1.3e-9)
    late_end = Pulse(1.1e-9, 1.9e-9)
    for pulses in ([early_end, late_end], [late_end, early_end]):
        assert code_figures(pulses, 2.5e-9)["high_margin"] == pytest.approx(0.6e-9)
    assert code_figures([late_end], 1.5e-9)["high_margin"] == pytest.approx(-0.4e-9)
    assert "high_margin" not in code_figures([late_end])


def test_code_figures_far_width_is_last_tap():
    figures = code_figures([Pulse(0, 500e-12), Pulse(0, 300e-12)])
    assert figures["far_width"] == pytest.approx(300e-12)
    assert "far_width" not in code_figures([Pulse(0, 500e-12), None])


def test_row_figures_takes_worst_code_in_either_order():
    a = {"gated_taps": 10, "far_width": 100e-12, "skew": 20e-12, "width_spread": 5e-12,
         "high_margin": 15e-9}
    b = {"gated_taps": 9, "far_width": 2000e-12, "skew": 40e-12, "width_spread": 3e-12,
         "high_margin": 12e-9}
    first = row_figures(a, b)
    assert first["width_short_ps"] == pytest.approx(100)
    assert first["width_long_ps"] == pytest.approx(2000)
    assert first["skew_ps"] == pytest.approx(40)
    assert first["width_spread_ps"] == pytest.approx(5)
    assert first["gated_taps"] == 9
    assert first["high_margin_ps"] == pytest.approx(12000)
    second = row_figures(b, a)
    assert second["high_margin_ps"] == pytest.approx(12000)
    assert second["skew_ps"] == pytest.approx(40)
    assert second["width_spread_ps"] == pytest.approx(5)
    assert second["gated_taps"] == 9


def test_pulse_count_sees_a_second_pulse():
    time = np.arange(0, 40e-9, 5e-12)
    one = trapezoid(time, 2e-9, 2.3e-9)
    two = one + trapezoid(time, 22e-9, 22.3e-9)
    assert pulse_count(time, one, VDD, 0, 40e-9) == 1
    assert pulse_count(time, two, VDD, 0, 40e-9) == 2
    assert pulse_count(time, two, VDD, 0, 20e-9) == 1
    assert pulse_count(time, np.zeros_like(time), VDD, 0, 40e-9) == 0
    with pytest.raises(WaveformError):
        pulse_count(time, one, VDD, 50e-9, 60e-9)


def test_pulse_counts_worst_of_taps_and_codes_in_either_order():
    pulses = [Pulse(1e-9, 1.3e-9), Pulse(1e-9, 1.3e-9)]
    for counts in ([1, 2], [2, 1]):
        figures = code_figures(pulses, counts=counts)
        assert (figures["pulses_min"], figures["pulses_max"]) == (1, 2)
    clean = {"gated_taps": 10, "pulses_min": 1, "pulses_max": 1}
    double = {"gated_taps": 10, "pulses_min": 1, "pulses_max": 2}
    silent = {"gated_taps": 9, "pulses_min": 0, "pulses_max": 1}
    for first, second in ((clean, double), (double, clean)):
        assert row_figures(first, second)["pulses_max"] == 2
    for first, second in ((clean, silent), (silent, clean)):
        assert row_figures(first, second)["pulses_min"] == 0


def test_extra_code_figures_in_ps():
    wide_near = [Pulse(1.00e-9, 1.31e-9), Pulse(1.02e-9, 1.31e-9), Pulse(1.01e-9, 1.31e-9)]
    for pulses in (wide_near, wide_near[::-1]):
        figures = extra_code_figures(code_figures(pulses))
        assert figures["code_gated_taps"] == 3
        assert figures["width_spread_code_ps"] == pytest.approx(20)
        assert figures["skew_code_ps"] == pytest.approx(20)
    assert extra_code_figures(code_figures(wide_near))["width_code_ps"] == pytest.approx(300)
    assert extra_code_figures(code_figures(wide_near[::-1]))["width_code_ps"] == pytest.approx(310)


def test_extra_code_spread_needs_two_gated_taps():
    figures = extra_code_figures(code_figures([None] * 9 + [Pulse(1e-9, 1.3e-9)]))
    assert figures["code_gated_taps"] == 1
    assert "width_spread_code_ps" not in figures
    assert "skew_code_ps" not in figures
    with pytest.raises(KeyError):
        extra_code_figures({"width_spread": 5e-12})


def test_steady_window_is_second_period():
    time = np.arange(0, 100e-9, 10e-12)
    gate = trapezoid(time, 5e-9, 25e-9) + trapezoid(time, 45e-9, 65e-9) + trapezoid(time, 85e-9, 99e-9)
    start, stop = steady_window(time, gate, VDD)
    assert start == pytest.approx(45e-9, abs=1e-12)
    assert stop == pytest.approx(85e-9, abs=1e-12)
    with pytest.raises(WaveformError):
        steady_window(time, trapezoid(time, 5e-9, 25e-9), VDD)


def write_row_file(path, rises, widths, taps=10):
    time = np.arange(0, 90e-9, 5e-12)
    gate = trapezoid(time, 5e-9, 25e-9) + trapezoid(time, 45e-9, 65e-9)
    columns = [time, gate]
    for k in range(taps):
        columns.append(trapezoid(time, 45e-9 + rises[k], 45e-9 + rises[k] + widths[k]))
    header = "time v(gate_in) " + " ".join(f"v(gpix{k})" for k in range(1, taps + 1))
    np.savetxt(path, np.column_stack(columns), header=header, comments="")


def test_code_from_file_known_row(tmp_path):
    rises = [2.0e-9 + 5e-12 * k for k in range(10)]
    widths = [300e-12 + 2e-12 * k for k in range(10)]
    write_row_file(tmp_path / "row.dat", rises, widths)
    figures = code_from_file(tmp_path / "row.dat", VDD)
    assert figures["gated_taps"] == 10
    assert figures["skew"] == pytest.approx(45e-12, abs=0.5e-12)
    assert figures["width_spread"] == pytest.approx(18e-12, abs=0.5e-12)
    assert figures["far_width"] == pytest.approx(318e-12, abs=0.5e-12)
    assert figures["high_margin"] == pytest.approx(20e-9 - 2.045e-9 - 318e-12, abs=1e-12)
    assert (figures["pulses_min"], figures["pulses_max"]) == (1, 1)


def test_code_from_file_counts_a_pulse_at_gate_fall(tmp_path):
    rises = [2.0e-9] * 10
    widths = [300e-12] * 10
    write_row_file(tmp_path / "row.dat", rises, widths)
    data = np.loadtxt(tmp_path / "row.dat", skiprows=1)
    data[:, 5] += trapezoid(data[:, 0], 65.1e-9, 65.3e-9)
    header = (tmp_path / "row.dat").read_text().splitlines()[0]
    np.savetxt(tmp_path / "row.dat", data, header=header, comments="")
    figures = code_from_file(tmp_path / "row.dat", VDD)
    assert (figures["pulses_min"], figures["pulses_max"]) == (1, 2)
    assert figures["gated_taps"] == 10


def test_extra_code_from_file_known_row(tmp_path):
    rises = [2.0e-9 + 3e-12 * k for k in range(10)]
    widths = [300e-12 - 1.5e-12 * k for k in range(10)]
    widths[4] = 312e-12
    write_row_file(tmp_path / "row_wx.dat", rises, widths)
    figures = extra_code_figures(code_from_file(tmp_path / "row_wx.dat", VDD))
    assert figures["code_gated_taps"] == 10
    assert figures["width_spread_code_ps"] == pytest.approx(312 - 286.5, abs=0.5)
    assert figures["skew_code_ps"] == pytest.approx(27, abs=0.5)
    assert figures["width_code_ps"] == pytest.approx(286.5, abs=0.5)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such"):
        code_from_file(tmp_path / "absent.dat", VDD)


def test_missing_column_fails(tmp_path):
    write_row_file(tmp_path / "row.dat", [2e-9] * 9, [3e-10] * 9, taps=9)
    with pytest.raises(WaveformError, match="gpix10"):
        code_from_file(tmp_path / "row.dat", VDD)


def test_garbled_sample_fails(tmp_path):
    write_row_file(tmp_path / "row.dat", [2e-9] * 10, [3e-10] * 10)
    lines = (tmp_path / "row.dat").read_text().splitlines()
    lines[100] = lines[100].replace(" ", " x", 1)
    (tmp_path / "row.dat").write_text("\n".join(lines))
    with pytest.raises(WaveformError, match="unreadable"):
        code_from_file(tmp_path / "row.dat", VDD)


def test_truncated_row_fails(tmp_path):
    write_row_file(tmp_path / "row.dat", [2e-9] * 10, [3e-10] * 10)
    lines = (tmp_path / "row.dat").read_text().splitlines()
    lines[50] = " ".join(lines[50].split()[:5])
    (tmp_path / "row.dat").write_text("\n".join(lines))
    with pytest.raises(WaveformError):
        code_from_file(tmp_path / "row.dat", VDD)
