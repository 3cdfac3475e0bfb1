# ---------------------------------------------------------------------------
# model_figures.py   Figures of the model's block decks
# ---------------------------------------------------------------------------
import math
import re

import numpy as np

from .waveform import WaveformError, crossings

FIGURE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*(\S+)\s*$")
TAP_THRESHOLD = re.compile(r'^tap_vm(\d+)(?:"")?_mv\s*=\s*(\S+)\s*$')


def read_figures(text, names):
    """The named "name = number" lines of an ngspice log, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            name, value = match.groups()
            if name in found:
                raise WaveformError(f"{name} is printed twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise WaveformError(f"{name} is not a number ({value!r})") from None
            if not math.isfinite(found[name]):
                raise WaveformError(f"{name} is not finite ({value!r})")
    missing = [name for name in names if name not in found]
    if missing:
        raise WaveformError(f"not printed: {', '.join(missing)}")
    return found


def first_crossing(time, value, level, edge, after=0.0):
    times = crossings(time, value, level, edge)
    times = times[times >= after]
    if times.size == 0:
        raise WaveformError(f"no {edge} through {level:g} V after {after:g} s")
    return float(times[0])


def slope_at(time, value, level, span, edge="rise"):
    """Mean slope of the first edge between level - span and level + span, in V/s."""
    if span <= 0:
        raise ValueError(f"span must be positive, not {span:g}")
    low, high = level - span, level + span
    if edge == "rise":
        t_low = first_crossing(time, value, low, "rise")
        t_high = first_crossing(time, value, high, "rise", after=t_low)
        return 2 * span / (t_high - t_low)
    if edge == "fall":
        t_high = first_crossing(time, value, high, "fall")
        t_low = first_crossing(time, value, low, "fall", after=t_high)
        return 2 * span / (t_low - t_high)
    raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")


def first_stage_delays(time, stage_in, stage_mid, vdd):
    """Half-supply delays of a cell's first stage for one rising and the next falling input.

    A rising input is pulled down through the NMOS starving device and a falling one up
    through the PMOS, both timed from the sharp input edge.
    """
    half = vdd / 2
    rise_in = first_crossing(time, stage_in, half, "rise")
    mid_fall = first_crossing(time, stage_mid, half, "fall", after=rise_in)
    fall_in = first_crossing(time, stage_in, half, "fall", after=mid_fall)
    mid_rise = first_crossing(time, stage_mid, half, "rise", after=fall_in)
    return {"nmos_first": mid_fall - rise_in, "pmos_first": mid_rise - fall_in}


def stage_delays(time, stage_in, stage_mid, stage_out, vdd):
    """Half-supply delays of a two-stage cell for one rising and the next falling input.

    A rising input is pulled through the first stage's NMOS and the second stage's
    PMOS, a falling one through the other two, so the result is keyed by the
    starving device of each transition. The first stage is timed from the sharp
    input edge and the second stage is the rest of the cell's delay. A second stage
    that switches before the first stage's output crosses half supply, as it does
    when one starving device is much weaker than the other, has no delay of its own
    to give, so it raises.
    """
    half = vdd / 2
    rise_in = first_crossing(time, stage_in, half, "rise")
    mid_fall = first_crossing(time, stage_mid, half, "fall", after=rise_in)
    out_rise = first_crossing(time, stage_out, half, "rise", after=rise_in)
    fall_in = first_crossing(time, stage_in, half, "fall", after=max(mid_fall, out_rise))
    mid_rise = first_crossing(time, stage_mid, half, "rise", after=fall_in)
    out_fall = first_crossing(time, stage_out, half, "fall", after=fall_in)
    delays = {
        "nmos_first": mid_fall - rise_in,
        "pmos_second": out_rise - mid_fall,
        "pmos_first": mid_rise - fall_in,
        "nmos_second": out_fall - mid_rise,
        "rise": out_rise - rise_in,
        "fall": out_fall - fall_in,
    }
    negative = [f"{name} {value * 1e12:.1f} ps" for name, value in delays.items() if value < 0]
    if negative:
        raise WaveformError(f"negative stage delay: {', '.join(negative)}")
    return delays


def pulse_width(time, value, vdd):
    """Half-supply width of the first pulse."""
    rise = first_crossing(time, value, vdd / 2, "rise")
    return first_crossing(time, value, vdd / 2, "fall", after=rise) - rise


def require_rising(name, values):
    values = np.asarray(values, dtype=float)
    if np.any(np.diff(values) <= 0):
        raise WaveformError(f"{name} does not rise with the code: {values.tolist()}")
    return values


def offset_at(widths, gaps, offsets):
    """Receiver path offset at each generator width, linear between the measured gaps.

    A width outside the measured gaps raises, because the offset is not known there.
    """
    widths = np.atleast_1d(np.asarray(widths, dtype=float))
    gaps = np.asarray(gaps, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if gaps.ndim != 1 or gaps.shape != offsets.shape or gaps.size < 2:
        raise WaveformError("the path offset needs one offset for each of at least two gaps")
    if np.any(np.diff(gaps) <= 0) or not np.all(np.isfinite(offsets)):
        raise WaveformError(f"the gaps must rise and the offsets be finite: {gaps.tolist()}")
    outside = widths[(widths < gaps[0]) | (widths > gaps[-1]) | ~np.isfinite(widths)]
    if outside.size:
        raise WaveformError(f"generator width {outside[0] * 1e12:.1f} ps is outside the measured gaps, "
                            f"{gaps[0] * 1e12:.1f} to {gaps[-1] * 1e12:.1f} ps")
    return np.interp(widths, gaps, offsets)


def tap_thresholds(text, taps=10):
    """Switching points of the taps bench in volts, tap 1 first.

    The bench's echo keeps the quotes that split its names, so a line reads
    tap_vm3""_mv = 549.5.
    """
    found = {}
    for line in text.splitlines():
        match = TAP_THRESHOLD.match(line.strip())
        if match:
            tap = int(match.group(1))
            if tap in found:
                raise WaveformError(f"switching point of tap {tap} is printed twice")
            try:
                found[tap] = float(match.group(2)) / 1000
            except ValueError:
                raise WaveformError(f"switching point of tap {tap} is not a number") from None
    if sorted(found) != list(range(1, taps + 1)):
        raise WaveformError(f"switching points printed for taps {sorted(found)}, not 1 to {taps}")
    return np.array([found[k] for k in range(1, taps + 1)])


def format_curve(title, widths, ring_step):
    """The width-code table that the tester procedure reads, widths in seconds."""
    widths = np.asarray(widths, dtype=float)
    if widths.size != 64 or not np.all(np.isfinite(widths)) or np.any(widths <= 0):
        raise WaveformError("the width curve needs 64 positive widths")
    if not math.isfinite(ring_step) or ring_step <= 0:
        raise WaveformError(f"ring step must be positive, not {ring_step}")
    lines = [title, f"# ring_step_ps = {ring_step * 1e12:.2f}", "code,width_ps"]
    lines += [f"{code},{width * 1e12:.1f}" for code, width in enumerate(widths)]
    return "\n".join(lines) + "\n"
