# ============================================================================
#  test_sine_fit.py        sine fit and sine post tests
# ============================================================================
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from model import sine_post
from model.sine_fit import fit_sine
from model.waveform import WaveformError

CASES = Path(__file__).parent / "cases"


def channel_output(amplitude=0.2, frequency=100.0, sign=1.0, stop=12e-3):
    """OUT of a channel: midscale, the sine, clock ripple, uneven time steps."""
    generator = np.random.default_rng(7)
    steps = generator.uniform(0.2e-6, 0.8e-6, int(stop / 0.4e-6))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = np.concatenate([time[time < stop], [stop]])
    ripple = 2e-3 * np.sin(2 * math.pi * 14.28e3 * time)
    values = 1.65 + sign * amplitude * np.sin(2 * math.pi * frequency * time) + ripple
    return time, values


def test_known_amplitude():
    time, values = channel_output(amplitude=0.2)
    fit = fit_sine(time, values, 100.0, 2e-3)
    assert fit.amplitude == pytest.approx(0.2, rel=2e-3)
    assert fit.offset == pytest.approx(1.65, abs=1e-3)


def test_half_amplitude_is_not_mistaken():
    time, values = channel_output(amplitude=0.1)
    assert fit_sine(time, values, 100.0, 2e-3).amplitude == pytest.approx(0.1, rel=2e-3)


def test_inverted_sine_shows_in_phase():
    time, values = channel_output(sign=1.0)
    upright = fit_sine(time, values, 100.0, 2e-3).phase_deg
    time, values = channel_output(sign=-1.0)
    inverted = fit_sine(time, values, 100.0, 2e-3).phase_deg
    assert upright == pytest.approx(0.0, abs=1.0)
    assert abs(inverted) == pytest.approx(180.0, abs=1.0)


def test_wrong_frequency_fails():
    time, values = channel_output(frequency=150.0)
    with pytest.raises(WaveformError, match="AC power"):
        fit_sine(time, values, 100.0, 2e-3)


def test_clipped_sine_fails():
    time, values = channel_output(amplitude=0.2)
    values = np.clip(values, 1.65 - 0.15, 1.65 + 0.15)
    with pytest.raises(WaveformError, match="clipped"):
        fit_sine(time, values, 100.0, 2e-3)


def test_nan_fails():
    time, values = channel_output()
    values[1000] = np.nan
    with pytest.raises(WaveformError, match="NaN"):
        fit_sine(time, values, 100.0, 2e-3)


def test_time_axis_going_back_fails():
    time, values = channel_output()
    time[500], time[501] = time[501], time[500]
    with pytest.raises(WaveformError, match="rising"):
        fit_sine(time, values, 100.0, 2e-3)


def test_too_few_points_fail():
    time, values = channel_output()
    with pytest.raises(WaveformError, match="points"):
        fit_sine(time[:50], values[:50], 100.0, 2e-3)


def test_short_record_fails():
    time, values = channel_output(stop=8e-3)
    with pytest.raises(WaveformError, match="window"):
        fit_sine(time, values, 100.0, 2e-3)


def test_post_reads_the_bench_table(tmp_path, capsys):
    shutil.copy(CASES / "sine_good.txt", tmp_path / "sine.txt")
    sine_post.main(tmp_path)
    printed = capsys.readouterr().out
    amplitude = float(printed.split("amplitude_mv =")[1].split()[0])
    assert amplitude == pytest.approx(201.0, rel=2e-3)


@pytest.mark.parametrize("case", ["sine_empty.txt", "sine_garbled.txt", "sine_no_out.txt"])
def test_post_rejects_bad_tables(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "sine.txt")
    with pytest.raises(WaveformError):
        sine_post.main(tmp_path)


def test_post_rejects_a_missing_table(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        sine_post.main(tmp_path)
