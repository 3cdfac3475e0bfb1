# ---------------------------------------------------------------------------
# test_mismatch_figures.py   Mismatch sample figures on known inputs
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from auclane.mismatch_figures import far_width, started, twin_header, width_deviation_pct
from auclane.waveform import WaveformError

HEADER = """* tt temp=-20 vdd=1.08 sample 3
.lib /kit/cornerMOSlv.lib mos_tt_mismatch
.lib /kit/cornerRES.lib res_typ_mismatch
.lib /kit/cornerDIO.lib dio_tt
.option seed=3
"""


def test_twin_header_drops_mismatch_sections_only():
    twin = twin_header(HEADER)
    assert ".lib /kit/cornerMOSlv.lib mos_tt\n" in twin
    assert ".lib /kit/cornerRES.lib res_typ\n" in twin
    assert ".lib /kit/cornerDIO.lib dio_tt\n" in twin
    assert "_mismatch" not in twin
    assert ".option seed=3" in twin


def test_twin_header_without_mismatch_fails():
    with pytest.raises(WaveformError):
        twin_header(HEADER.replace("_mismatch", ""))


def test_started_against_half_of_twin():
    assert started(0.51, 1.0) == 1
    assert started(0.49, 1.0) == 0
    assert started(2.0, 1.0) == 1
    with pytest.raises(WaveformError):
        started(0.5, 0.0)


def test_width_deviation_sign_and_scale():
    assert width_deviation_pct(330e-12, 300e-12) == pytest.approx(10.0)
    assert width_deviation_pct(300e-12, 330e-12) == pytest.approx(-9.0909, rel=1e-4)
    with pytest.raises(WaveformError):
        width_deviation_pct(300e-12, None)


def pulse(time, rise_at, fall_at, vdd, edge=50e-12):
    up = np.clip((time - rise_at) / edge + 0.5, 0, 1)
    down = np.clip((time - fall_at) / edge + 0.5, 0, 1)
    return vdd * (up - down)


def test_far_width_from_file(tmp_path):
    vdd = 1.08
    time = np.arange(0, 100e-9, 5e-12)
    gate = pulse(time, 5e-9, 25e-9, vdd) + pulse(time, 45e-9, 65e-9, vdd)
    gpix = pulse(time, 7e-9, 7.5e-9, vdd) + pulse(time, 47e-9, 47.31e-9, vdd)
    np.savetxt(tmp_path / "s.dat", np.column_stack([time, gate, gpix]),
               header="time v(gate_in) v(gpix)", comments="")
    assert far_width(tmp_path / "s.dat", vdd) == pytest.approx(310e-12, abs=0.5e-12)


def test_far_width_none_without_pulse(tmp_path):
    vdd = 1.08
    time = np.arange(0, 100e-9, 5e-12)
    gate = pulse(time, 5e-9, 25e-9, vdd) + pulse(time, 45e-9, 65e-9, vdd)
    np.savetxt(tmp_path / "s.dat", np.column_stack([time, gate, 0 * time]),
               header="time v(gate_in) v(gpix)", comments="")
    assert far_width(tmp_path / "s.dat", vdd) is None


def test_far_width_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        far_width(tmp_path / "none.dat", 1.08)
