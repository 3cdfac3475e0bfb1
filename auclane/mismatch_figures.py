# ---------------------------------------------------------------------------
# mismatch_figures.py   Start-up and width figures of one mismatch sample
# ---------------------------------------------------------------------------
import re

from .row_figures import steady_window, tap_pulse
from .waveform import WaveformError, read_wrdata

MISMATCH_SECTION = re.compile(r"^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", re.I | re.M)


def twin_header(header):
    """The same corner header with every _mismatch library section dropped."""
    twin, count = MISMATCH_SECTION.subn(r"\1", header)
    if count == 0:
        raise WaveformError("the header has no _mismatch library section")
    return twin


def started(iref, iref_twin):
    """1 where the sample's reference current is above half of its twin's."""
    if iref_twin <= 0:
        raise WaveformError(f"the mismatch-free reference did not start ({iref_twin:g})")
    return 1 if iref > 0.5 * iref_twin else 0


def far_width(path, vdd):
    """Far-tap gate width in the second gating period, or None without a pulse."""
    time, waves = read_wrdata(path, ["v(gate_in)", "v(gpix)"])
    start, stop = steady_window(time, waves["v(gate_in)"], vdd)
    pulse = tap_pulse(time, waves["v(gpix)"], vdd, start, stop)
    return None if pulse is None else pulse.width


def width_deviation_pct(width, width_twin):
    if width_twin is None or width_twin <= 0:
        raise WaveformError("the mismatch-free run gave no gate pulse")
    return 100.0 * (width - width_twin) / width_twin
