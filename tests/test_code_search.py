# ---------------------------------------------------------------------------
# test_code_search.py   Code search and code record on known laws
# ---------------------------------------------------------------------------
import pytest

from auclane.code_search import (CodeEntry, CodeRecordError, format_record, nearest,
                                 next_code, read_record, recorded_code)


def law(code, scale=8000.0):
    """Starved-delay law with ICODE of 71 - W units and IFIX of 89 units."""
    return scale * (1 / (71 - code) - 1 / 89)


def search(start, target, scale=8000.0, limit=12):
    widths = {}
    code = start
    for _ in range(limit):
        widths[code] = law(code, scale)
        code = next_code(widths, target)
        if code is None:
            return widths
    raise AssertionError("search did not bracket")


# ---- search ----------------------------------------------------------------
@pytest.mark.parametrize("start", [0, 30, 63])
def test_search_finds_the_nearest_code(start):
    widths = search(start, 300.0)
    code, width, step = nearest(widths, 300.0)
    exact = min(range(64), key=lambda c: abs(law(c) - 300.0))
    assert code == exact
    assert width == pytest.approx(law(exact))
    assert step == pytest.approx(law(code + (law(code) <= 300.0)) - law(code - (law(code) > 300.0)))
    assert len(widths) <= 8


def test_nearest_picks_the_closer_of_the_pair_both_ways():
    assert nearest({20: 290.0, 21: 320.0}, 300.0) == (20, 290.0, 30.0)
    assert nearest({20: 280.0, 21: 310.0}, 300.0) == (21, 310.0, 30.0)


def test_step_is_the_bracketing_difference():
    code, width, step = nearest({10: 100.0, 36: 283.2, 37: 299.4, 38: 315.6}, 300.0)
    assert (code, step) == (37, pytest.approx(16.2))


def test_search_stops_at_the_ends_of_the_code_range():
    with pytest.raises(CodeRecordError):
        search(30, 5000.0)
    with pytest.raises(CodeRecordError):
        search(30, 1.0)


def test_falling_law_fails():
    with pytest.raises(CodeRecordError):
        next_code({10: 400.0, 14: 350.0}, 300.0)


def test_unbracketed_widths_have_no_nearest_code():
    with pytest.raises(CodeRecordError):
        nearest({20: 280.0, 24: 330.0}, 300.0)


# ---- record ----------------------------------------------------------------
RECORD = """# comment
temp_c  vdd_v  code  twin_width_ps  step_ps
-20     1.08   21    304.9          11.4
85      1.08   37    299.4          16.2
"""


def test_record_gives_the_code_of_each_condition(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(RECORD)
    entries = read_record(path)
    assert recorded_code(entries, -20.0, 1.08).code == 21
    assert recorded_code(entries, 85.0, 1.08).code == 37
    assert recorded_code(entries, 85.0, 1.08).step_ps == pytest.approx(16.2)


def test_condition_without_a_record_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(RECORD)
    entries = read_record(path)
    with pytest.raises(CodeRecordError):
        recorded_code(entries, 27.0, 1.08)
    with pytest.raises(CodeRecordError):
        recorded_code(entries, -20.0, 1.2)


def test_record_round_trip(tmp_path):
    entries = [CodeEntry(-20.0, 1.08, 21, 304.87, 11.36), CodeEntry(85.0, 1.08, 37, 299.4, 16.24)]
    path = tmp_path / "record.txt"
    path.write_text(format_record(entries))
    back = read_record(path)
    assert [entry.code for entry in back] == [21, 37]
    assert back[0].width_ps == pytest.approx(304.9)


@pytest.mark.parametrize("text", [
    "",
    "temp_c vdd_v code twin_width_ps\n-20 1.08 21 304.9\n",
    "temp_c vdd_v code twin_width_ps step_ps\n-20 1.08 twenty 304.9 11.4\n",
    "temp_c vdd_v code twin_width_ps step_ps\n-20 1.08 64 304.9 11.4\n",
    "temp_c vdd_v code twin_width_ps step_ps\n-20 1.08 21 304.9\n",
    "temp_c vdd_v code twin_width_ps step_ps\n",
])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(CodeRecordError):
        read_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(CodeRecordError):
        read_record(tmp_path / "none.txt")
