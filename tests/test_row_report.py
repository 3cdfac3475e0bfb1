# ---------------------------------------------------------------------------
# test_row_report.py   Main job's figure table from a row run folder
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import row_report  # noqa: E402

POST = """gated_taps = 10
width_short_ps = 164.643
width_long_ps = 3742.8
skew_ps = 13.4026
width_spread_ps = 0.284392
high_margin_ps = 13849.6
pulses_min = 1
pulses_max = 1
"""
RUN_SP = """* run at tt, 1.2 V, 27 C
.temp 27
.param vdd=1.2
.param fgate=25000000.0
.param c_pixel=2e-15
"""


def make_run(root, post=POST, run="pixel_load_ff = 2\npower_mw = 1.5829\n", deck=RUN_SP):
    folder = root / "spec/row/tt_fgate_25e6"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(post)
    (folder / "run.log").write_text(run)
    (folder / "run.sp").write_text(deck)
    return folder


def test_prints_every_figure(tmp_path, capsys):
    make_run(tmp_path)
    assert row_report.main(["row_report.py", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "3742.8 ps" in out
    assert "1.5829 mW" in out
    assert "extra code" not in out
    assert out.splitlines()[0] == ("Whole row at tt, 1.2 V, 27 C, gating at 25 MHz, "
                                   "2 fF a pixel on the row lines")


def test_run_without_its_condition_fails(tmp_path):
    make_run(tmp_path, deck=RUN_SP.replace(".param fgate=25000000.0\n", ""))
    assert row_report.main(["row_report.py", str(tmp_path)]) == 1


def test_extra_code_printed_when_present(tmp_path, capsys):
    make_run(tmp_path, post=POST + "code_gated_taps = 10\nwidth_code_ps = 301.1\n")
    assert row_report.main(["row_report.py", str(tmp_path)]) == 0
    assert "301.1 ps" in capsys.readouterr().out


def test_missing_figure_fails(tmp_path):
    make_run(tmp_path, post=POST.replace("skew_ps = 13.4026\n", ""))
    assert row_report.main(["row_report.py", str(tmp_path)]) == 1


def test_missing_power_or_folder_fails(tmp_path):
    assert row_report.main(["row_report.py", str(tmp_path)]) == 1
    make_run(tmp_path, run="pixel_load_ff = 2\n")
    assert row_report.main(["row_report.py", str(tmp_path)]) == 1


def test_two_run_folders_fail(tmp_path):
    make_run(tmp_path)
    (tmp_path / "spec/row/tt_other").mkdir()
    assert row_report.main(["row_report.py", str(tmp_path)]) == 1
