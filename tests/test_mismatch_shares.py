# ---------------------------------------------------------------------------
# test_mismatch_shares.py   Per-block mismatch switch-off and summaries
# ---------------------------------------------------------------------------
import math

import pytest

from auclane.mismatch_shares import ShareError, sample_deviation, summary, without_mismatch

NETLIST = """.subckt cell VDD VSS A Y
XP  Y A VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ 2:1 for mid-rail
XN  Y A VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR  A B VSS rppd w=1u l=37u
XC  Y VSS cap_cmim w=20u l=20u
XW  Y VSS cparasitic c=2f
XI  VDD VSS A Y inner
.ends cell
"""


# ---- switch-off ---------------------------------------------------------------
def test_every_kit_device_gets_mm_ok_zero():
    text, count = without_mismatch(NETLIST)
    assert count == 4
    lines = text.splitlines()
    assert lines[1].startswith("XP  Y A VDD VDD sg13_lv_pmos w=2u")
    assert "pd=4.68u mm_ok=0" in lines[1]
    assert lines[1].endswith("$ 2:1 for mid-rail")
    assert lines[2].endswith("pd=2.68u mm_ok=0")
    assert lines[3].endswith("l=37u mm_ok=0")
    assert lines[4].endswith("l=20u mm_ok=0")


def test_wires_and_project_cells_are_left_alone():
    text, _ = without_mismatch(NETLIST)
    lines = text.splitlines()
    assert lines[5] == "XW  Y VSS cparasitic c=2f"
    assert lines[6] == "XI  VDD VSS A Y inner"


def test_continued_instance_fails():
    with pytest.raises(ShareError):
        without_mismatch("XN  Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n+ as=0.34p ad=0.34p\n")


def test_second_switch_off_fails():
    text, _ = without_mismatch(NETLIST)
    with pytest.raises(ShareError):
        without_mismatch(text)


def test_text_without_devices_counts_none():
    assert without_mismatch("* only a comment\n")[1] == 0


# ---- summary ---------------------------------------------------------------
def test_summary_known_answer():
    result = summary([2.0, 4.0, 4.0, 4.0, 5.0, 5.0, 7.0, 9.0])
    assert result.count == 8
    assert result.mean == pytest.approx(5.0)
    assert result.sigma == pytest.approx(math.sqrt(32 / 7))
    assert result.worst == 9.0


def test_worst_keeps_its_sign_in_both_orders():
    assert summary([-12.0, 3.0, 8.0]).worst == -12.0
    assert summary([8.0, 3.0, -12.0]).worst == -12.0
    assert summary([12.0, -3.0, -8.0]).worst == 12.0
    assert summary([-8.0, -3.0, 12.0]).worst == 12.0


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan")], [1.0, None]])
def test_short_or_garbled_samples_fail(values):
    with pytest.raises(ShareError):
        summary(values)


# ---- run output --------------------------------------------------------------
def test_sample_deviation_reads_its_line(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("code = 21\ntwin_width_ps = 305.187\nwidth_ps = 290.1\nwidth_dev_pct = -4.94\n")
    assert sample_deviation(log) == pytest.approx(-4.94)


@pytest.mark.parametrize("text", [
    "code = 21\ntwin_width_ps = 305.187\n",
    "width_dev_pct = 1.0\nwidth_dev_pct = 2.0\n",
    "width_dev_pct = about two\n",
])
def test_missing_or_garbled_deviation_fails(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(ShareError):
        sample_deviation(log)


def test_missing_run_output_fails(tmp_path):
    with pytest.raises(ShareError):
        sample_deviation(tmp_path / "command.log")
