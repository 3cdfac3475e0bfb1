#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# code_record.py   Gather the code300 runs into one code record
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from auclane.code_search import CodeRecordError, format_record, read_record  # noqa: E402

TEMPS = (-20.0, 85.0)
VDD = 1.08

HEADER = """\
# Width codes nearest a 300 ps far-tap gate, from the code300 bench (make code300):
# mismatch-free far-tap circuit, tt, 1.08 V, started from its operating point with the
# mismatch bench's time step, with the drawn core (bias_ref, code_bank, delay_gen)
# extracted and the other blocks on their schematics.
# step_ps is the width change from the bracketing code below 300 ps to the next.
# The mismatch bench takes its code from here and fails at any other condition.
"""


def gather(folder):
    entries = []
    for path in sorted(Path(folder).glob("**/code_entry.txt")):
        entries += read_record(path)
    for temp in TEMPS:
        found = [e for e in entries if abs(e.temp - temp) < 0.5 and abs(e.vdd - VDD) < 0.005]
        if len(found) != 1:
            raise CodeRecordError(f"{folder}: {len(found)} code300 runs at {temp:g} C and {VDD:g} V")
    return sorted(entries, key=lambda entry: entry.temp)


def main():
    if len(sys.argv) != 2:
        print("usage: code_record.py RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        entries = gather(sys.argv[1])
    except CodeRecordError as error:
        print(f"code_record: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(HEADER + format_record(entries))
    return 0


if __name__ == "__main__":
    sys.exit(main())
