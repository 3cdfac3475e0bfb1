# ---------------------------------------------------------------------------
# row_figures.py   Gate width, skew and coverage from the row's taps
# ---------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from .waveform import WaveformError, crossings, read_wrdata

FULL_SWING = 0.9


@dataclass
class Pulse:
    rise: float
    fall: float

    @property
    def width(self):
        return self.fall - self.rise


def window(time, value, start, stop):
    """The samples of one output inside [start, stop); fewer than two raise."""
    inside = (time >= start) & (time < stop)
    if np.count_nonzero(inside) < 2:
        raise WaveformError(f"no samples between {start:g} s and {stop:g} s")
    return time[inside], value[inside]


def tap_pulse(time, value, vdd, start, stop):
    """The first gate pulse of one tap inside [start, stop), or None.

    A pulse counts only where the tap output rises through half supply, reaches
    FULL_SWING of the supply and falls back through half supply in the window.
    """
    t, v = window(time, value, start, stop)

    rises = crossings(t, v, vdd / 2, "rise")
    if rises.size == 0:
        return None
    falls = crossings(t, v, vdd / 2, "fall")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        return None

    during = (t >= rises[0]) & (t <= falls[0])
    if np.max(v[during], initial=vdd / 2) < FULL_SWING * vdd:
        return None
    return Pulse(rises[0], falls[0])


def pulse_count(time, value, vdd, start, stop):
    """Rising half-supply crossings of one tap output inside [start, stop)."""
    t, v = window(time, value, start, stop)
    return int(crossings(t, v, vdd / 2, "rise").size)


def code_figures(pulses, gate_fall=None, counts=None):
    """Figures of one code from the ten taps' pulses (None where a tap had none).

    gate_fall is GATE_IN's falling edge in the same period. Every tap whose pulse
    has ended before it cannot have had its gate cut by GATE falling, so the
    high-time margin is that edge less the latest pulse end. counts holds each
    tap's rising crossings over the whole period, which a second pulse at
    GATE_IN's fall would raise to two.
    """
    gated = [pulse for pulse in pulses if pulse is not None]
    result = {"gated_taps": len(gated)}
    if counts is not None:
        result["pulses_min"] = min(counts)
        result["pulses_max"] = max(counts)
    if gate_fall is not None and gated:
        result["high_margin"] = gate_fall - max(pulse.fall for pulse in gated)
    if len(gated) >= 2:
        rises = [pulse.rise for pulse in gated]
        widths = [pulse.width for pulse in gated]
        result["skew"] = max(rises) - min(rises)
        result["width_spread"] = max(widths) - min(widths)
    if pulses[-1] is not None:
        result["far_width"] = pulses[-1].width
    return result


def row_figures(short, long):
    """The row bench's figures from the code-0 and code-63 results, in ps and counts."""
    figures = {"gated_taps": min(short["gated_taps"], long["gated_taps"])}
    if "far_width" in short:
        figures["width_short_ps"] = short["far_width"] * 1e12
    if "far_width" in long:
        figures["width_long_ps"] = long["far_width"] * 1e12
    for name in ("skew", "width_spread"):
        if name in short and name in long:
            figures[f"{name}_ps"] = max(short[name], long[name]) * 1e12
    if "high_margin" in short and "high_margin" in long:
        figures["high_margin_ps"] = min(short["high_margin"], long["high_margin"]) * 1e12
    if "pulses_min" in short and "pulses_min" in long:
        figures["pulses_min"] = min(short["pulses_min"], long["pulses_min"])
        figures["pulses_max"] = max(short["pulses_max"], long["pulses_max"])
    return figures


def extra_code_figures(figures):
    """The row bench's figures of its one extra code, in ps and counts."""
    result = {"code_gated_taps": figures["gated_taps"]}
    for name, printed in (("far_width", "width_code_ps"), ("skew", "skew_code_ps"),
                          ("width_spread", "width_spread_code_ps")):
        if name in figures:
            result[printed] = figures[name] * 1e12
    return result


def steady_window(time, gate_in, vdd):
    """The gating period that starts at the second GATE_IN rising edge."""
    rises = crossings(time, gate_in, vdd / 2, "rise")
    if rises.size < 2:
        raise WaveformError(f"GATE_IN rose {rises.size} times; the bench needs two periods")
    stop = rises[2] if rises.size > 2 else time[-1]
    return rises[1], stop


def gate_fall_time(time, gate_in, vdd, start, stop):
    """GATE_IN's falling edge inside the window."""
    falls = crossings(time, gate_in, vdd / 2, "fall")
    falls = falls[(falls > start) & (falls < stop)]
    if falls.size == 0:
        raise WaveformError("GATE_IN does not fall inside the gating period")
    return falls[0]


def code_from_file(path, vdd, taps=10):
    """Figures of one code from the row bench's wrdata file."""
    names = ["v(gate_in)"] + [f"v(gpix{k})" for k in range(1, taps + 1)]
    time, waves = read_wrdata(path, names)
    start, stop = steady_window(time, waves["v(gate_in)"], vdd)
    gate_fall = gate_fall_time(time, waves["v(gate_in)"], vdd, start, stop)
    outputs = [waves[f"v(gpix{k})"] for k in range(1, taps + 1)]
    pulses = [tap_pulse(time, value, vdd, start, stop) for value in outputs]
    counts = [pulse_count(time, value, vdd, start, stop) for value in outputs]
    return code_figures(pulses, gate_fall, counts)
