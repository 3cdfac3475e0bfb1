# ---------------------------------------------------------------------------
# test_run_cost.py   Bench run minutes from a run folder
# ---------------------------------------------------------------------------
import os

import pytest

from auclane.run_cost import RunCostError, bench_minutes, main


def make_run(root, relative, start, stop, extra=()):
    folder = root / relative
    folder.mkdir(parents=True)
    first = folder / "run.log.cmd"
    last = folder / "run.log"
    for path, when in ((first, start), (last, stop)):
        path.write_text("x")
        os.utime(path, (when, when))
    for name, when in extra:
        path = folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("x")
        os.utime(path, (when, when))
    return folder


def test_spans_summed_by_bench(tmp_path):
    make_run(tmp_path, "spec/row/tt", 1000, 1600)
    make_run(tmp_path, "spec/row/ss_cold", 1000, 1300)
    make_run(tmp_path, "spec/jitter/tt", 2000, 2060)
    table = bench_minutes(tmp_path)
    assert table["row"] == (2, pytest.approx(15.0))
    assert table["jitter"] == (1, pytest.approx(1.0))
    assert list(table) == ["row", "jitter"]


def test_largest_first_in_either_order(tmp_path):
    make_run(tmp_path, "spec/alpha/tt", 0, 60)
    make_run(tmp_path, "spec/beta/tt", 0, 600)
    assert list(bench_minutes(tmp_path)) == ["beta", "alpha"]


def test_nested_files_count_and_nested_commands_are_one_run(tmp_path):
    # a command bench writes its decks in folders of its own under the run folder
    make_run(tmp_path, "spec/mismatch/tt_sample_1", 100, 160,
             extra=[("twin/twin.log", 400), ("twin/run.cmd", 150)])
    assert bench_minutes(tmp_path)["mismatch"] == (1, pytest.approx(5.0))


def test_fault_runs_named_apart(tmp_path):
    make_run(tmp_path, "faults/tap_sizes_reversed/spec/taps/tt", 0, 120)
    make_run(tmp_path, "spec/taps/tt", 0, 60)
    table = bench_minutes(tmp_path)
    assert table["taps"] == (1, pytest.approx(1.0))
    assert table["fault tap_sizes_reversed"] == (1, pytest.approx(2.0))


def test_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(RunCostError):
        bench_minutes(tmp_path / "nothing")
    (tmp_path / "spec").mkdir()
    with pytest.raises(RunCostError):
        bench_minutes(tmp_path)
    assert main(["run_cost.py", str(tmp_path)]) == 1


def test_run_with_one_file_fails(tmp_path):
    folder = tmp_path / "spec/row/tt"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("x")
    with pytest.raises(RunCostError):
        bench_minutes(tmp_path)
