#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# example_check.py   Example deck's widths against the datasheet's
# ---------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from auclane.printed import PrintedError, read_printed  # noqa: E402
from far_tap import CODE_300  # noqa: E402

HEADER = ("Example width", "W", "Width (ps)")
SHORTEST, LONGEST = 0, 63
TOLERANCE = 0.01

BORDER = re.compile(r"^=+( +=+)+\s*$")


class CheckError(ValueError):
    pass


def columns(border):
    """Start of each column of an RST simple table, from its border line."""
    return [match.start() for match in re.finditer(r"=+", border)]


def cells(line, starts):
    ends = starts[1:] + [None]
    return tuple(line[start:end].strip() for start, end in zip(starts, ends))


def simple_tables(text):
    """Every RST simple table with one header row, as (header, body rows)."""
    lines = text.splitlines()
    tables = []
    index = 0
    while index < len(lines):
        top = lines[index]
        if not BORDER.match(top) or index + 2 >= len(lines) or lines[index + 2] != top:
            index += 1
            continue
        starts = columns(top)
        header = cells(lines[index + 1], starts)
        body = []
        index += 3
        while index < len(lines) and not BORDER.match(lines[index]):
            if lines[index].strip():
                body.append(cells(lines[index], starts))
            index += 1
        if index >= len(lines) or lines[index] != top:
            raise CheckError(f"the table headed {' | '.join(header)} has no closing border")
        tables.append((header, body))
        index += 1
    return tables


def datasheet_widths(text):
    """The example widths by code from the datasheet's one example table."""
    found = [body for header, body in simple_tables(text) if header == HEADER]
    if len(found) != 1:
        raise CheckError(f"the datasheet has {len(found)} tables headed {' | '.join(HEADER)}, not one")

    widths = {}
    for row in found[0]:
        try:
            code, width = int(row[1]), float(row[2])
        except ValueError:
            raise CheckError(f"unreadable example row {' | '.join(row)}") from None
        if code in widths:
            raise CheckError(f"the example table gives W = {code} twice")
        if not 0 <= code <= 63 or not width > 0:
            raise CheckError(f"the example row {' | '.join(row)} is out of range")
        widths[code] = width

    middle = sorted(set(widths) - {SHORTEST, LONGEST})
    if SHORTEST not in widths or LONGEST not in widths or len(middle) != 1:
        raise CheckError(f"the example table must give W = {SHORTEST}, one middle code and "
                         f"W = {LONGEST}, not W = {', '.join(str(code) for code in sorted(widths))}")
    return widths


def example_widths(text):
    """The example deck's printed widths by code."""
    printed = read_printed(text, ("code", "width_w0_ps", "width_code_ps", "width_w63_ps"))
    code = printed["code"]
    if code != CODE_300:
        raise CheckError(f"the example ran W = {code:g}, and the code nearest 300 ps at tt is "
                         f"W = {CODE_300} (CODE_300 in benches/far_tap.py)")
    return {SHORTEST: printed["width_w0_ps"], CODE_300: printed["width_code_ps"],
            LONGEST: printed["width_w63_ps"]}


def compare(datasheet, example):
    """Rows of (code, datasheet width, example width, error) and the failures."""
    if sorted(datasheet) != sorted(example):
        raise CheckError(f"the example ran W = {', '.join(str(c) for c in sorted(example))} and the "
                         f"datasheet gives W = {', '.join(str(c) for c in sorted(datasheet))}")
    rows, failures = [], []
    for code in sorted(datasheet):
        error = example[code] / datasheet[code] - 1
        rows.append((code, datasheet[code], example[code], error))
        if abs(error) > TOLERANCE:
            failures.append(f"W = {code}: {example[code]:.1f} ps against the datasheet's "
                            f"{datasheet[code]:g} ps ({100 * error:+.2f} %)")
    return rows, failures


def main():
    parser = argparse.ArgumentParser(description="Compare the example deck's widths with the datasheet's")
    parser.add_argument("log", type=Path, help="ngspice output of examples/row_tt.sp")
    parser.add_argument("--datasheet", type=Path, default=ROOT / "doc/datasheet.rst")
    options = parser.parse_args()

    try:
        datasheet = datasheet_widths(options.datasheet.read_text())
        example = example_widths(options.log.read_text())
        rows, failures = compare(datasheet, example)
    except (OSError, CheckError, PrintedError) as error:
        sys.exit(f"example_check: {error}")

    print(f"{'Code':<8}{'Datasheet (ps)':>16}{'Example (ps)':>16}{'Error (%)':>12}")
    for code, sheet, run, error in rows:
        print(f"W = {code:<4}{sheet:>16.1f}{run:>16.1f}{100 * error:>+12.2f}")
    if failures:
        sys.exit("example_check: more than 1 % from the datasheet at " + "; ".join(failures))
    print("example_check: every width within 1 % of the datasheet")


if __name__ == "__main__":
    main()
