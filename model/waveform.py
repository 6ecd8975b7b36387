# ============================================================================
#  waveform.py             ngspice waveform reading and checks
# ============================================================================
"""Read ngspice ``wrdata`` tables and reject waveforms that cannot be measured."""

from pathlib import Path

import numpy as np

SAMPLE = "v(xload.sample)"
CLOCK = "v(nclk)"
MIDSCALE = "v(vmid)"

EDGE_LOW = 0.1                # clock thresholds, fractions of its swing
EDGE_HIGH = 0.9
CLOCK_SWING_MINIMUM = 0.5     # V
MINIMUM_EDGES = 8
SPACING_TOLERANCE = 0.1       # edge spacing, relative to the median
RESET_TOLERANCE = 2e-3        # V, sample node from VMID at the end of reset


class WaveformError(ValueError):
    """A waveform is missing, garbled or unfit for the measurement."""


# ----------------------------------------------------------------------------
#  Tables
# ----------------------------------------------------------------------------

def read_table(path, columns):
    """Return the named columns of a ``wrdata`` file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: unreadable ({error})") from None
    lines = [line.split() for line in text.splitlines()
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
    """Reject NaN, a short record or a time axis that goes back.

    Equal neighbouring times are kept: wrdata prints ten digits, so two time
    points closer than 1e-13 s at a breakpoint print as one time.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise WaveformError("time and values differ in shape")
    if len(time) < minimum_points:
        raise WaveformError(f"{len(time)} points, at least {minimum_points} needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise WaveformError("NaN or infinite sample")
    if np.any(np.diff(time) < 0):
        raise WaveformError("time axis goes back")
    return time, values


# ----------------------------------------------------------------------------
#  Clock edges and held samples
# ----------------------------------------------------------------------------

def clock_edges(clock):
    """Indices of the last point before each rise through 10 % and each fall through 90 %.

    The two thresholds act as a hysteresis, so noise or a glitch that stays
    between them is never counted as an edge.
    """
    low, high = np.percentile(clock, [1, 99])
    swing = high - low
    if swing < CLOCK_SWING_MINIMUM:
        raise WaveformError(f"clock swings {swing:.3f} V and does not toggle")

    state = np.zeros(len(clock), dtype=int)
    state[clock <= low + EDGE_LOW * swing] = -1
    state[clock >= low + EDGE_HIGH * swing] = 1
    settled = np.flatnonzero(state)
    levels = state[settled]
    change = np.flatnonzero(np.diff(levels))
    rising = settled[change[levels[change] < 0]]
    falling = settled[change[levels[change] > 0]]
    return rising, falling


def held_samples(time, sample, clock, midscale):
    """Edge times and SAMPLE - VMID held just before each rising NCLK edge.

    The sample node must sit at VMID just before every falling edge, at the
    end of its reset.  A clock of the wrong polarity fails here instead of
    returning the reset level as the held value.
    """
    for values in (sample, clock, midscale):
        time, _ = check_time_axis(time, values)
    sample = np.asarray(sample, dtype=float)
    clock = np.asarray(clock, dtype=float)
    midscale = np.asarray(midscale, dtype=float)

    rising, falling = clock_edges(clock)
    if len(rising) == 0:
        raise WaveformError("no rising NCLK edge")
    if len(rising) < MINIMUM_EDGES:
        raise WaveformError(f"{len(rising)} rising NCLK edges, at least {MINIMUM_EDGES} needed")

    spacing = np.diff(time[rising])
    typical = np.median(spacing)
    worst = int(np.argmax(np.abs(spacing / typical - 1.0)))
    if abs(spacing[worst] / typical - 1.0) > SPACING_TOLERANCE:
        raise WaveformError(
            f"irregular NCLK: edges {spacing[worst]:.4g} s apart at {time[rising][worst]:.6g} s, "
            f"{typical:.4g} s elsewhere")

    reset = sample[falling] - midscale[falling]
    worst = int(np.argmax(np.abs(reset)))
    if abs(reset[worst]) > RESET_TOLERANCE:
        raise WaveformError(
            f"sample node {reset[worst] * 1e3:+.3f} mV from VMID before the NCLK fall at "
            f"{time[falling][worst]:.6g} s: clock inverted or reset broken")

    return time[rising], sample[rising] - midscale[rising]


def read_held(path, columns=()):
    """Held samples of a sampling-load table, with the table's other named columns."""
    table = read_table(path, ["time", SAMPLE, CLOCK, MIDSCALE, *columns])
    for name in columns:
        check_time_axis(table["time"], table[name])
    edge_time, held = held_samples(table["time"], table[SAMPLE], table[CLOCK], table[MIDSCALE])
    return edge_time, held, table
