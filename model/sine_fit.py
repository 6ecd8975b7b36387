# ============================================================================
#  sine_fit.py             amplitude of a known-frequency sine
# ============================================================================
"""Least-squares fit of offset + a*sin + b*cos at a known frequency."""

import math
from dataclasses import dataclass

import numpy as np

from .waveform import WaveformError, check_time_axis, resample, whole_periods

POINTS_PER_PERIOD = 20000
EXPLAINED_MINIMUM = 0.8       # share of the AC power that the sine must carry
CLIP_MARGIN = 1.03            # fitted amplitude over the waveform's own half range


@dataclass
class SineFit:
    amplitude: float
    phase_deg: float
    offset: float
    explained: float


def fit_sine(time, values, frequency, start, periods=1):
    """Fit a sine of the given frequency over whole periods from ``start``."""
    time, values = check_time_axis(time, values)
    period = 1.0 / frequency
    window = whole_periods(start, start + periods * period, period)
    grid, samples = resample(time, values, *window, POINTS_PER_PERIOD * periods)

    angle = 2 * math.pi * frequency * grid
    basis = np.column_stack([np.ones_like(grid), np.sin(angle), np.cos(angle)])
    (offset, sine, cosine), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    amplitude = math.hypot(sine, cosine)

    alternating = samples - offset
    power = float(np.mean(alternating ** 2))
    if power <= 0:
        raise WaveformError("flat waveform")
    explained = (amplitude ** 2 / 2) / power
    if explained < EXPLAINED_MINIMUM:
        raise WaveformError(
            f"only {explained:.0%} of the AC power is at {frequency:g} Hz: wrong frequency or noise")

    low, high = np.percentile(samples, [0.5, 99.5])
    if amplitude > CLIP_MARGIN * (high - low) / 2:
        raise WaveformError("flat tops: the sine is clipped")

    phase = math.degrees(math.atan2(cosine, sine))
    return SineFit(amplitude, phase, float(offset), explained)
