# ---------------------------------------------------------------------------
# test_row_netlist.py   Whole-row netlist with the drawn blocks extracted
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import row_netlist  # noqa: E402


def make_tree(root):
    cir, merged = root / "cir", root / "merged"
    cir.mkdir()
    merged.mkdir()
    (cir / "top.sp").write_text(".include bias_ref.sp\n.include delay_cell.sp\n.include row.sp\n")
    (cir / "bias_ref.sp").write_text(".subckt bias_ref A\n.ends bias_ref\n")
    (cir / "delay_cell.sp").write_text(".subckt delay_cell A\n.ends delay_cell\n")
    (cir / "row.sp").write_text(".include parts.sp\n.subckt row A\nXB A bias_ref\n.ends row\n")
    (cir / "parts.sp").write_text("* parts\n.param size = 1u\n")
    (merged / "bias_ref.spice").write_text(".subckt bias_ref A\nC1 A 0 1f\n.ends bias_ref\n")
    return cir / "top.sp", merged


def test_drawn_block_extracted_and_includes_written_out(tmp_path):
    top, merged = make_tree(tmp_path)
    rows, parts = row_netlist.build(top, merged)
    assert [(cell, view) for cell, view, _ in rows] == [
        ("bias_ref", "extracted"), ("delay_cell", "left out"), ("row", "schematic")]
    text = row_netlist.render(top, rows, parts)
    assert "C1 A 0 1f" in text and ".param size = 1u" in text
    assert ".include" not in text and ".subckt delay_cell" not in text


def test_missing_extracted_block_fails(tmp_path):
    top, merged = make_tree(tmp_path)
    (merged / "bias_ref.spice").unlink()
    with pytest.raises(row_netlist.NetlistError, match="make layout"):
        row_netlist.build(top, merged)
