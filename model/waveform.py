# ============================================================================
#  waveform.py             ngspice waveform reading and checks
# ============================================================================
"""Read ngspice ``wrdata`` tables and reject waveforms that cannot be measured."""

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform is missing, garbled or unfit for the measurement."""


def read_table(path, columns):
    """Return the named columns of a ``wrdata`` file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    if len(lines) < 2:
        raise WaveformError(f"{path}: empty table")

    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)} in {' '.join(header)}")

    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError as error:
        raise WaveformError(f"{path}: unparsed line ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise WaveformError(f"{path}: ragged table")
    return {name: rows[:, header.index(name)] for name in columns}


def check_time_axis(time, values, minimum_points=100):
    """Reject NaN, a short record or a time axis that does not rise."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise WaveformError("time and values differ in shape")
    if len(time) < minimum_points:
        raise WaveformError(f"{len(time)} points, at least {minimum_points} needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise WaveformError("NaN or infinite sample")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time axis is not strictly rising")
    return time, values


def resample(time, values, start, stop, points):
    """Linear interpolation onto a uniform grid over [start, stop)."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise WaveformError(
            f"window {start:g} to {stop:g} s is not inside the record {time[0]:g} to {time[-1]:g} s")
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, values)


def whole_periods(start, stop, period):
    """Largest window from start that holds a whole number of periods."""
    count = math.floor((stop - start) / period + 1e-9)
    if count < 1:
        raise WaveformError("window shorter than one period")
    return start, start + count * period
