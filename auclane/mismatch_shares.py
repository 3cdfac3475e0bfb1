# ---------------------------------------------------------------------------
# mismatch_shares.py   Mismatch switched off per block, and sample summaries
# ---------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass
from pathlib import Path

KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rsil", "cap_cmim")
DEVICE_LINE = re.compile(r"^(\s*X\S*\s[^$;]*?\b(?:%s)\b[^$;]*?)(\s*(?:\$.*)?)$" % "|".join(KIT_DEVICES),
                         re.I)


class ShareError(RuntimeError):
    pass


@dataclass
class Summary:
    count: int
    mean: float
    sigma: float
    worst: float


def without_mismatch(text):
    """The netlist text with mm_ok=0 on every kit device instance, and how many were set.

    Each instance must sit on one line, because a parameter added to a line
    that continues on a '+' line would land in the middle of the instance.
    """
    lines = text.splitlines(keepends=True)
    count = 0
    for index, line in enumerate(lines):
        body = line.rstrip("\n")
        match = DEVICE_LINE.match(body)
        if not match:
            continue
        if "mm_ok" in match.group(1).lower():
            raise ShareError(f"line {index + 1} already sets mm_ok: {body.strip()}")
        following = lines[index + 1] if index + 1 < len(lines) else ""
        if following.lstrip().startswith("+"):
            raise ShareError(f"line {index + 1} continues on the next line: {body.strip()}")
        lines[index] = match.group(1) + " mm_ok=0" + match.group(2) + line[len(body):]
        count += 1
    return "".join(lines), count


def summary(values):
    """Count, mean, sample sigma and the value farthest from zero (sign kept)."""
    values = list(values)
    if len(values) < 2:
        raise ShareError(f"a summary needs two samples or more, not {len(values)}")
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise ShareError("a sample value is missing or not a finite number")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    worst = max(values, key=abs)
    return Summary(len(values), mean, sigma, worst)


def sample_deviation(log):
    """The one width_dev_pct that a mismatch run printed."""
    log = Path(log)
    if not log.is_file():
        raise ShareError(f"{log}: no output")
    values = [line.split("=", 1)[1] for line in log.read_text().splitlines()
              if line.startswith("width_dev_pct")]
    if len(values) != 1:
        raise ShareError(f"{log}: {len(values)} width deviations printed")
    try:
        return float(values[0])
    except ValueError:
        raise ShareError(f"{log}: unreadable width deviation {values[0]!r}") from None
