# ---------------------------------------------------------------------------
# tester.py   Width-code table from the test ring's frequencies
# ---------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass
from pathlib import Path

CODES = range(64)
DIVIDE = 64
HEADER = "code,width_ps"
RING_STEP = re.compile(r"^#\s*ring_step_ps\s*=\s*(\S+)\s*$")

# ---- procedure constants ---------------------------------------------------
# Added to every scaled width. About 59 ps of the typical W = 0 width is unstarved
# gate delay in the drivers, lines and tap, which follows neither the starved current
# nor the ring. At ss_hot and ff_cold the rings run within 0.2 % of each other, yet
# the W = 0 widths are 190.6 and 147.5 ps, so the offset splits the error between
# them (13.4 % each). The five corners of the tester bench admit 2.4 to 7.9 ps, and
# 5.5 ps was set from those same runs.
OFFSET_PS = 5.5

# Sign-off corners give a scale of 0.75 to 1.46. Outside 0.5 to 2 the reading is
# taken as garbled.
SCALE_RANGE = (0.5, 2.0)

# T63 / (T63 - T62) is set by the bank's base count and the loop delay, 14.1 to 14.5
# at the sign-off corners with a base of 11 units. A misread digit in either frequency
# moves it far more than the corners do.
SHAPE_RANGE = (12.0, 16.5)


class ProcedureError(ValueError):
    pass


@dataclass(frozen=True)
class Curve:
    ring_step_ps: float
    width_ps: tuple


# ---- curve file --------------------------------------------------------------
def _number(text, what, path):
    try:
        value = float(text)
    except ValueError:
        raise ProcedureError(f"{path}: {what} {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise ProcedureError(f"{path}: {what} {text!r} must be a positive finite number")
    return value


def read_curve(path):
    """Typical far-tap width against code, and the typical ring step, from a curve file."""
    path = Path(path)
    if not path.is_file():
        raise ProcedureError(f"{path}: no typical curve file")

    steps = []
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        if line.lstrip().startswith("#"):
            match = RING_STEP.match(line.strip())
            if match:
                steps.append(_number(match.group(1), "ring_step_ps", path))
            continue
        rows.append(line.strip())

    if len(steps) != 1:
        raise ProcedureError(f"{path}: needs exactly one '# ring_step_ps = ...' line, found {len(steps)}")
    if not rows or rows[0].replace(" ", "") != HEADER:
        raise ProcedureError(f"{path}: the header must be {HEADER}")

    widths = {}
    for row in rows[1:]:
        fields = [field.strip() for field in row.split(",")]
        if len(fields) != 2:
            raise ProcedureError(f"{path}: row {row!r} must have two fields")
        if not re.fullmatch(r"\d+", fields[0]) or int(fields[0]) not in CODES:
            raise ProcedureError(f"{path}: {fields[0]!r} is not a width code")
        code = int(fields[0])
        if code in widths:
            raise ProcedureError(f"{path}: code {code} appears twice")
        widths[code] = _number(fields[1], f"width of code {code}", path)

    missing = [code for code in CODES if code not in widths]
    if missing:
        raise ProcedureError(f"{path}: no width for code {', '.join(str(code) for code in missing)}")
    table = tuple(widths[code] for code in CODES)
    falling = [code for code in CODES[1:] if table[code] <= table[code - 1]]
    if falling:
        raise ProcedureError(f"{path}: width does not rise into code {falling[0]}")
    return Curve(steps[0], table)


# ---- ring readings ------------------------------------------------------------
def ring_period(div_frequency):
    """Ring period in seconds from the DIV_OUT frequency in hertz."""
    try:
        frequency = float(div_frequency)
    except (TypeError, ValueError):
        raise ProcedureError(f"DIV_OUT frequency {div_frequency!r} is not a number") from None
    if not math.isfinite(frequency) or frequency <= 0:
        raise ProcedureError(f"DIV_OUT frequency {div_frequency!r} must be positive and finite")
    return 1.0 / (DIVIDE * frequency)


def div_frequency(period):
    """DIV_OUT frequency in hertz for a ring period in seconds."""
    if not math.isfinite(period) or period <= 0:
        raise ProcedureError(f"ring period {period!r} must be positive and finite")
    return 1.0 / (DIVIDE * period)


# ---- procedure ------------------------------------------------------------------
def scale(f62, f63, curve):
    """Ratio of the measured ring step (W = 62 to 63) to the typical one."""
    period_62 = ring_period(f62)
    period_63 = ring_period(f63)
    if period_63 <= period_62:
        raise ProcedureError(f"the ring must run slower at W = 63 than at W = 62 "
                          f"(DIV_OUT {f63!r} Hz against {f62!r} Hz)")

    step = period_63 - period_62
    shape = period_63 / step
    if not SHAPE_RANGE[0] <= shape <= SHAPE_RANGE[1]:
        raise ProcedureError(f"ring period over ring step is {shape:.3g}, outside "
                          f"{SHAPE_RANGE[0]:g} to {SHAPE_RANGE[1]:g}, so a reading is garbled")

    ratio = step * 1e12 / curve.ring_step_ps
    if not SCALE_RANGE[0] <= ratio <= SCALE_RANGE[1]:
        raise ProcedureError(f"scale {ratio:.3g} is outside {SCALE_RANGE[0]:g} to {SCALE_RANGE[1]:g}, "
                          f"so a reading is garbled")
    return ratio


def width_table(f62, f63, curve):
    """Predicted far-tap width in ps for every code."""
    ratio = scale(f62, f63, curve)
    return [ratio * width + OFFSET_PS for width in curve.width_ps]


# ---- comparison -----------------------------------------------------------------
def error_pct(predicted, measured):
    if not math.isfinite(measured) or measured <= 0:
        raise ProcedureError(f"transistor width {measured!r} must be positive and finite")
    return 100.0 * (predicted - measured) / measured


def worst_error(errors):
    """The code and signed error of the largest absolute error in a code-to-error map."""
    if not errors:
        raise ProcedureError("no errors to compare")
    code = max(errors, key=lambda key: abs(errors[key]))
    return code, errors[code]
