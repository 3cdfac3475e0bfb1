# ---------------------------------------------------------------------------
# test_example_check.py   Example deck's widths against the datasheet's
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import example_check  # noqa: E402
from auclane.printed import PrintedError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def test_reads_the_example_table_only():
    widths = example_check.datasheet_widths((CASES / "example_datasheet.rst").read_text())
    assert widths == {0: 158.1, 16: 301.5, 63: 2627.7}


def test_missing_row_fails():
    with pytest.raises(example_check.CheckError, match="must give W = 0"):
        example_check.datasheet_widths((CASES / "example_datasheet_missing_row.rst").read_text())


def test_missing_or_repeated_table_fails():
    text = (CASES / "example_datasheet.rst").read_text()
    with pytest.raises(example_check.CheckError, match="0 tables"):
        example_check.datasheet_widths(text.replace("Example width", "Example gate "))
    table = text[text.index("====================="):]
    with pytest.raises(example_check.CheckError, match="2 tables"):
        example_check.datasheet_widths(text + "\n" + table)


def test_unreadable_or_repeated_row_fails():
    text = (CASES / "example_datasheet.rst").read_text()
    with pytest.raises(example_check.CheckError, match="unreadable"):
        example_check.datasheet_widths(text.replace("2627.7", "2627.x"))
    with pytest.raises(example_check.CheckError, match="twice"):
        example_check.datasheet_widths(text.replace("63    2627.7", "16    2627.7"))


def test_open_table_fails():
    text = (CASES / "example_datasheet.rst").read_text().rstrip("\n")
    with pytest.raises(example_check.CheckError, match="no closing border"):
        example_check.datasheet_widths(text[:text.rindex("\n")])


def test_reads_the_example_log():
    widths = example_check.example_widths((CASES / "example_row_tt.log").read_text())
    assert widths == {0: 158.02, 16: 301.37, 63: 2629.71}


def test_other_printed_code_fails():
    text = (CASES / "example_row_tt.log").read_text().replace("code = 16", "code = 17")
    with pytest.raises(example_check.CheckError, match="nearest 300 ps"):
        example_check.example_widths(text)


def test_example_deck_runs_the_tt_code():
    deck = (ROOT / "examples/row_tt.sp").read_text()
    assert f".param code_300  = {example_check.CODE_300}\n" in deck


def test_failed_log_fails():
    with pytest.raises(PrintedError, match="width_w0_ps"):
        example_check.example_widths((CASES / "example_row_tt_failed.log").read_text())


def test_compare_flags_more_than_one_percent():
    datasheet = {0: 158.1, 16: 301.5, 63: 2627.7}
    rows, failures = example_check.compare(datasheet, {0: 158.02, 16: 301.37, 63: 2629.71})
    assert failures == [] and len(rows) == 3
    rows, failures = example_check.compare(datasheet, {0: 160.0, 16: 301.37, 63: 2629.71})
    assert len(failures) == 1 and failures[0].startswith("W = 0")


def test_other_middle_code_fails():
    with pytest.raises(example_check.CheckError, match="the example ran"):
        example_check.compare({0: 158.1, 16: 301.5, 63: 2627.7}, {0: 158.1, 17: 310.0, 63: 2627.7})


def test_main_exits_non_zero_when_off(tmp_path, monkeypatch, capsys):
    log = tmp_path / "row_tt.log"
    log.write_text((CASES / "example_row_tt.log").read_text().replace("2629.71", "2700.0"))
    monkeypatch.setattr(sys, "argv", ["example_check.py", str(log),
                                      "--datasheet", str(CASES / "example_datasheet.rst")])
    with pytest.raises(SystemExit) as stop:
        example_check.main()
    assert "W = 63" in str(stop.value.code)


def test_datasheet_has_the_example_table():
    widths = example_check.datasheet_widths((ROOT / "doc/datasheet.rst").read_text())
    assert sorted(widths)[0] == 0 and sorted(widths)[-1] == 63
