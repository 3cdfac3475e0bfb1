# ---------------------------------------------------------------------------
# test_test_ctrl_cosim.py   d_cosim wrapper of test_ctrl
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import test_ctrl_cosim  # noqa: E402


def test_compile_writes_the_vvp(tmp_path):
    target = test_ctrl_cosim.compile(tmp_path / "run")
    assert target == tmp_path / "run" / "test_ctrl.vvp"
    assert target.stat().st_size > 0


def test_compile_error_is_reported(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module test_ctrl (input logic a\nendmodule\n")
    with pytest.raises(test_ctrl_cosim.CompileError, match="iverilog failed"):
        test_ctrl_cosim.compile(tmp_path, source)


def test_instance_keeps_the_port_order(tmp_path):
    vvp = tmp_path / "test_ctrl.vvp"
    vvp.write_text("")
    text = test_ctrl_cosim.instance(vvp, clk_ring="ring", ring_en="ten", vsupply="vsup")
    lines = text.splitlines()
    assert "Alogic [d_clk d_rst_n d_test_en] [d_ring_en d_div_out d_done] ctrl_logic" in lines
    assert lines[-1] == "XCTRL 0 ring rst_n test_en ten div_out done test_ctrl_xctrl"
    assert "in_low={0.5 * vsup} in_high={0.5 * vsup}" in text
    assert "out_high={vsup}" in text
    assert str(vvp.resolve()) in text


def test_bridge_delays_are_set(tmp_path):
    vvp = tmp_path / "test_ctrl.vvp"
    vvp.write_text("")
    text = test_ctrl_cosim.instance(vvp)
    assert "rise_delay=1e-11 fall_delay=1e-11" in text
    assert "delay=1.5e-10" in text
    assert "t_rise=1e-10 t_fall=1e-10" in text


def test_missing_vvp_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        test_ctrl_cosim.instance(tmp_path / "absent.vvp")


def test_bad_node_fails(tmp_path):
    vvp = tmp_path / "test_ctrl.vvp"
    vvp.write_text("")
    with pytest.raises(ValueError, match="bad node"):
        test_ctrl_cosim.instance(vvp, div_out="div out")


def test_instance_names_the_vvp_from_the_run_folder(tmp_path):
    run = tmp_path / "run"
    (run / "logic").mkdir(parents=True)
    vvp = run / "logic" / "test_ctrl.vvp"
    vvp.write_text("")
    text = test_ctrl_cosim.instance(vvp, folder=run)
    assert 'sim_args=["logic/test_ctrl.vvp"]' in text
    assert str(tmp_path) not in text


def test_instance_refuses_a_path_that_ngspice_would_lower(tmp_path):
    upper = tmp_path / "Run"
    upper.mkdir()
    vvp = upper / "test_ctrl.vvp"
    vvp.write_text("")
    with pytest.raises(ValueError, match="lower the case"):
        test_ctrl_cosim.instance(vvp)
    # named from its own folder the path has no capital left
    assert 'sim_args=["test_ctrl.vvp"]' in test_ctrl_cosim.instance(vvp, folder=upper)
