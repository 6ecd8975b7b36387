# ============================================================================
#  sweep_post.py           gain deviation from the output staircase
# ============================================================================
"""Average the held output on each input plateau and compare chord gains with midscale."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from .waveform import WaveformError, read_held

AVERAGED_PERIODS = 4
LEVEL_RESOLUTION = 1e-6       # input levels closer than this are one plateau


def plateaus(time, level):
    """(level, start, stop) for each run of a constant input level."""
    edges = np.flatnonzero(np.abs(np.diff(level)) > LEVEL_RESOLUTION) + 1
    starts = np.concatenate([[0], edges])
    stops = np.concatenate([edges, [len(level)]])
    runs = []
    for first, last in zip(starts, stops):
        if last - first < 2:
            continue
        runs.append((float(np.median(level[first:last])), time[first], time[last - 1]))
    return runs


def plateau_average(edge_time, held, start, stop):
    """Mean of the samples held in the last clock periods before ``stop``.

    A sample counts only if its whole tracking half, the half period before
    its edge, lies on the plateau.
    """
    half_period = np.median(np.diff(edge_time)) / 2
    inside = (edge_time - half_period >= start) & (edge_time <= stop)
    chosen = held[inside][-AVERAGED_PERIODS:]
    if len(chosen) < AVERAGED_PERIODS:
        raise WaveformError(
            f"plateau {start:g} to {stop:g} s holds {len(chosen)} clock periods, {AVERAGED_PERIODS} needed")
    return float(np.mean(chosen))


def chord_deviations(levels, outputs):
    """Sorted levels and each level's chord-gain deviation from midscale, in percent.

    The midscale level itself gets 0.  The gain about midscale is returned
    as well.
    """
    levels = np.asarray(levels, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if len(levels) < 3 or len(levels) != len(outputs):
        raise WaveformError("at least three levels are needed")
    order = np.argsort(levels)
    levels, outputs = levels[order], outputs[order]
    middle = int(np.argmin(np.abs(levels)))
    if middle == 0 or middle == len(levels) - 1:
        raise WaveformError("midscale level must have a level on each side")

    reference = (outputs[middle + 1] - outputs[middle - 1]) / (levels[middle + 1] - levels[middle - 1])
    if not np.isfinite(reference) or reference == 0:
        raise WaveformError("no gain about midscale")
    deviations = np.zeros(len(levels))
    for index in range(len(levels)):
        if index == middle:
            continue
        chord = (outputs[index] - outputs[middle]) / (levels[index] - levels[middle])
        deviations[index] = 100.0 * (chord / reference - 1.0)
    return levels, deviations, reference


def deviation_pct(levels, outputs):
    """Largest chord-gain deviation from the gain about midscale, in percent."""
    _, deviations, reference = chord_deviations(levels, outputs)
    return float(np.max(np.abs(deviations))), reference


def main(folder):
    edge_time, held, table = read_held(Path(folder) / "sweep.txt", ["v(vin)"])
    runs = plateaus(table["time"], table["v(vin)"])
    if len(runs) < 3:
        raise WaveformError(f"{len(runs)} input plateaus found, the staircase has seven")
    levels = [level for level, _, _ in runs]
    outputs = [plateau_average(edge_time, held, start, stop) for _, start, stop in runs]
    deviation, gain = deviation_pct(levels, outputs)
    print(f"deviation_pct = {deviation:.4f}")
    print(f"midscale_gain_db = {20 * math.log10(abs(gain)):.4f}")
    for level, value in zip(levels, outputs):
        print(f"level {level * 1e6:+9.2f} uV  out {value:+.5f} V")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except WaveformError as error:
        sys.exit(f"sweep_post: {error}")
