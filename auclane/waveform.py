# ---------------------------------------------------------------------------
# waveform.py   ngspice wrdata reader and level crossings
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np


class WaveformError(RuntimeError):
    pass


def read_wrdata(path, names):
    """Return time and the named columns of a file written by wrdata.

    The deck must set wr_singlescale and wr_vecnames, so the file has one time
    column and a header line of vector names.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two samples")

    header = lines[0].split()
    wanted = [name.lower() for name in names]
    columns = [name.lower() for name in header]
    missing = [name for name in wanted if name not in columns]
    if missing:
        raise WaveformError(f"{path}: no column for {', '.join(missing)} (header: {lines[0]!r})")

    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise WaveformError(f"{path}: unreadable sample ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise WaveformError(f"{path}: rows do not match the header's {len(header)} columns")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a sample is not a finite number")

    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return time, {name: data[:, columns.index(name.lower())] for name in names}


def crossings(time, value, level, edge):
    """Times at which value crosses level, rising or falling, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
