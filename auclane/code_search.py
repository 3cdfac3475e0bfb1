# ---------------------------------------------------------------------------
# code_search.py   Width code nearest a target gate, and its record
# ---------------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

CODES = range(64)
COLUMNS = ["temp_c", "vdd_v", "code", "twin_width_ps", "step_ps"]


class CodeRecordError(RuntimeError):
    pass


@dataclass
class CodeEntry:
    temp: float
    vdd: float
    code: int
    width_ps: float
    step_ps: float


# ---- search ----------------------------------------------------------------
def next_code(widths, target):
    """The next code to simulate, or None once two neighbouring codes bracket the target.

    widths maps code to width and must rise with the code. After a first step of
    four codes each guess lies on a straight line through the two nearest
    points, so a smooth law is bracketed in three or four runs.
    """
    if not widths:
        raise ValueError("the search needs a first code")
    codes = sorted(widths)
    for low, high in zip(codes, codes[1:]):
        if widths[high] <= widths[low]:
            raise CodeRecordError(f"width does not rise from code {low} to {high}")

    below = [c for c in codes if widths[c] <= target]
    above = [c for c in codes if widths[c] > target]
    if below and above and above[0] == below[-1] + 1:
        return None
    if not above and below[-1] == CODES[-1]:
        raise CodeRecordError(f"even code {CODES[-1]} is shorter than {target:g}")
    if not below and above[0] == CODES[0]:
        raise CodeRecordError(f"even code {CODES[0]} is longer than {target:g}")

    if below and above:
        low, high = below[-1], above[0]
    elif len(codes) == 1:
        start = codes[0]
        return min(start + 4, CODES[-1]) if below else max(start - 4, CODES[0])
    elif above:
        low, high = codes[0], codes[1]
    else:
        low, high = codes[-2], codes[-1]

    slope = (widths[high] - widths[low]) / (high - low)
    guess = round(low + (target - widths[low]) / slope)
    if below and above:
        return min(max(guess, low + 1), high - 1)
    if above:
        return min(max(guess, codes[0] - 16, CODES[0]), codes[0] - 1)
    return max(min(guess, codes[-1] + 16, CODES[-1]), codes[-1] + 1)


def nearest(widths, target):
    """The bracketed code nearest the target, its width and the step across the target."""
    if next_code(widths, target) is not None:
        raise CodeRecordError(f"no two neighbouring codes bracket {target:g}")
    low = max(c for c in widths if widths[c] <= target)
    high = low + 1
    code = low if target - widths[low] <= widths[high] - target else high
    return code, widths[code], widths[high] - widths[low]


# ---- record ----------------------------------------------------------------
def read_record(path):
    """Entries of a code record: comment lines start with #, then a header and rows."""
    path = Path(path)
    if not path.is_file():
        raise CodeRecordError(f"{path}: no code record")
    lines = [line.split() for line in path.read_text().splitlines()
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines or lines[0] != COLUMNS:
        raise CodeRecordError(f"{path}: the header must be {' '.join(COLUMNS)}")

    entries = []
    for fields in lines[1:]:
        if len(fields) != len(COLUMNS):
            raise CodeRecordError(f"{path}: row {' '.join(fields)!r} has {len(fields)} fields")
        try:
            temp, vdd, code, width, step = (float(field) for field in fields)
        except ValueError:
            raise CodeRecordError(f"{path}: unreadable row {' '.join(fields)!r}") from None
        if code != int(code) or int(code) not in CODES:
            raise CodeRecordError(f"{path}: code {fields[2]} is not a width code")
        entries.append(CodeEntry(temp, vdd, int(code), width, step))
    if not entries:
        raise CodeRecordError(f"{path}: no rows")
    return entries


def recorded_code(entries, temp, vdd):
    """The entry for one condition. Another condition has no code, so it fails."""
    found = [entry for entry in entries
             if abs(entry.temp - temp) < 0.5 and abs(entry.vdd - vdd) < 0.005]
    if len(found) != 1:
        state = "no" if not found else "more than one"
        raise CodeRecordError(f"{state} recorded code at {temp:g} C and {vdd:g} V")
    return found[0]


def format_record(entries):
    lines = ["  ".join(f"{name:<14s}" for name in COLUMNS).rstrip()]
    for entry in entries:
        values = [f"{entry.temp:g}", f"{entry.vdd:g}", f"{entry.code:d}",
                  f"{entry.width_ps:.1f}", f"{entry.step_ps:.1f}"]
        lines.append("  ".join(f"{value:<14s}" for value in values).rstrip())
    return "\n".join(lines) + "\n"
