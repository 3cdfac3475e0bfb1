# ---------------------------------------------------------------------------
# test_bench_runs.py   Failed tool runs and the generated code include
# ---------------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import far_tap  # noqa: E402
import flow  # noqa: E402
import logic  # noqa: E402


def fake_tool(folder, name, body):
    """An executable shell script NAME in folder."""
    path = Path(folder) / name
    path.write_text(f"#!/bin/sh\n{body}\n")
    path.chmod(0o755)
    return path


@pytest.fixture
def tools(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")
    return folder


# ---- ngspice ---------------------------------------------------------------
@pytest.mark.parametrize("body", ["kill -9 $$", "exit 1", "echo 'Error: no such vector'",
                                  "echo 'doAnalyses: timestep too small'"])
def test_failed_ngspice_run_raises(tools, tmp_path, body):
    fake_tool(tools, "ngspice", body)
    (tmp_path / "deck.sp").write_text("title\n.end\n")
    with pytest.raises(far_tap.SimulationError):
        far_tap.ngspice(tmp_path, "deck")


def test_clean_ngspice_run_returns_its_log(tools, tmp_path):
    fake_tool(tools, "ngspice", "echo 'width = 1'")
    (tmp_path / "deck.sp").write_text("title\n.end\n")
    assert far_tap.ngspice(tmp_path, "deck") == "width = 1\n"


# ---- Icarus and the flow -------------------------------------------------------
def test_crashed_logic_bench_fails(tools, tmp_path, monkeypatch, capsys):
    fake_tool(tools, "iverilog", "exit 0")
    fake_tool(tools, "vvp", "kill -9 $$")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() == 1
    assert "vvp stopped" in capsys.readouterr().err


def test_crashed_flow_fails(tools, tmp_path, monkeypatch, capsys):
    home = tmp_path / "flow_home"
    home.mkdir()
    (home / "Makefile").write_text("finish:\n")
    fake_tool(tools, "make", "kill -9 $$")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(home))
    assert flow.main() == 1
    assert "make stopped" in capsys.readouterr().err


# ---- 300 ps code ---------------------------------------------------------------
def test_code_include_matches_far_tap():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "far_tap.py")],
                            capture_output=True, text=True, check=True)
    assert (ROOT / "benches" / "code_300.inc").read_text() == result.stdout
    assert f".param code_300 = {far_tap.CODE_300}\n" in result.stdout


def test_delay_law_takes_its_code_from_the_include():
    deck = (ROOT / "benches" / "delay_law.sp").read_text()
    assert ".include $ROOT/benches/code_300.inc" in deck
    assert not re.search(r"^\.param\s+code_300\b", deck, re.MULTILINE)
