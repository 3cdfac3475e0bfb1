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
