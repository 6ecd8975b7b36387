# ============================================================================
#  sine_fit.py             amplitude of a known-frequency sine
# ============================================================================
"""Least-squares fit of offset + drift + a*sin + b*cos to held samples."""

import math
from dataclasses import dataclass

import numpy as np

from .waveform import WaveformError, check_time_axis

MINIMUM_SAMPLES = 50          # held samples in the fitted window
GAP_LIMIT = 1.5               # largest gap over the median sample spacing
FLAT_RMS = 1e-6               # V
CLIP_MARGIN = 1.03            # fitted amplitude over the samples' own half range

# Over a single period the drift term takes up much of a sine at a wrong
# frequency (a 150 Hz sine is 95 % explained), so the share of the AC power
# that the fitted sine must carry is set close to 1.
EXPLAINED_MINIMUM = 0.98


@dataclass
class SineFit:
    amplitude: float
    phase_deg: float
    offset: float
    drift: float
    explained: float


def fit_sine(time, values, frequency, start, periods=1):
    """Fit a sine of the given frequency to the samples in whole periods from ``start``.

    A linear drift term is fitted with the offset.  Over a single period a
    drift is not orthogonal to the sine, and left out it would bias the
    amplitude.
    """
    time, values = check_time_axis(time, values, MINIMUM_SAMPLES)
    stop = start + periods / frequency
    inside = (time >= start) & (time < stop)
    time, values = time[inside], values[inside]
    if len(time) < MINIMUM_SAMPLES:
        raise WaveformError(
            f"{len(time)} samples in the window {start:g} to {stop:g} s, at least {MINIMUM_SAMPLES} needed")

    # window coverage
    spacing = np.median(np.diff(time))
    gaps = np.diff(np.concatenate([[start], time, [stop]]))
    if np.max(gaps) > GAP_LIMIT * spacing:
        raise WaveformError(
            f"the samples leave a gap of {np.max(gaps):.4g} s in the window {start:g} to {stop:g} s")

    # least squares
    angle = 2 * math.pi * frequency * time
    centred = time - (start + stop) / 2
    basis = np.column_stack([np.ones_like(time), centred, np.sin(angle), np.cos(angle)])
    (offset, drift, sine, cosine), *_ = np.linalg.lstsq(basis, values, rcond=None)
    amplitude = math.hypot(sine, cosine)

    # plausibility
    alternating = values - offset - drift * centred
    power = float(np.mean(alternating ** 2))
    if power < FLAT_RMS ** 2:
        raise WaveformError("flat waveform")
    fitted = sine * np.sin(angle) + cosine * np.cos(angle)
    explained = float(np.mean(fitted ** 2)) / power
    if explained < EXPLAINED_MINIMUM:
        raise WaveformError(
            f"only {explained:.0%} of the AC power is at {frequency:g} Hz: wrong frequency or noise")

    low, high = np.percentile(alternating, [0.5, 99.5])
    if amplitude > CLIP_MARGIN * (high - low) / 2:
        raise WaveformError("flat tops: the sine is clipped")

    phase = math.degrees(math.atan2(cosine, sine))
    return SineFit(amplitude, phase, float(offset), float(drift), explained)
