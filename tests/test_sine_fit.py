# ============================================================================
#  test_sine_fit.py        sine fit and sine post tests
# ============================================================================
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from model import sine_post
from model.sine_fit import fit_sine
from model.waveform import WaveformError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def held_output(amplitude=0.2, frequency=100.0, sign=1.0, drift=0.0, period=70e-6, stop=12e-3):
    """Samples held at the NCLK edges: offset, the sine, a drift and 0.1 mV of noise."""
    generator = np.random.default_rng(7)
    time = np.arange(35e-6, stop, period)
    noise = 1e-4 * generator.standard_normal(len(time))
    values = 0.004 + sign * amplitude * np.sin(2 * math.pi * frequency * time) + drift * time + noise
    return time, values


# ----------------------------------------------------------------------------
#  Fit
# ----------------------------------------------------------------------------

def test_known_amplitude():
    time, values = held_output(amplitude=0.2)
    fit = fit_sine(time, values, 100.0, 2e-3)
    assert fit.amplitude == pytest.approx(0.2, rel=1e-3)
    assert fit.offset == pytest.approx(0.004, abs=1e-4)
    assert fit.explained == pytest.approx(1.0, abs=1e-3)


def test_half_amplitude_is_not_mistaken():
    time, values = held_output(amplitude=0.1)
    assert fit_sine(time, values, 100.0, 2e-3).amplitude == pytest.approx(0.1, rel=2e-3)


def test_inverted_sine_shows_in_phase():
    time, values = held_output(sign=1.0)
    upright = fit_sine(time, values, 100.0, 2e-3).phase_deg
    time, values = held_output(sign=-1.0)
    inverted = fit_sine(time, values, 100.0, 2e-3).phase_deg
    assert upright == pytest.approx(0.0, abs=0.5)
    assert abs(inverted) == pytest.approx(180.0, abs=0.5)


@pytest.mark.parametrize("drift", [2.0, -2.0])
def test_drift_leaves_the_amplitude_alone(drift):
    # 2 V/s is 20 mV over the window, which would move a fit without the drift term by 3 %
    time, values = held_output(amplitude=0.2, drift=drift)
    fit = fit_sine(time, values, 100.0, 2e-3)
    assert fit.amplitude == pytest.approx(0.2, rel=1e-3)
    assert fit.drift == pytest.approx(drift, rel=1e-2)


@pytest.mark.parametrize("frequency", [50.0, 150.0])
def test_wrong_frequency_fails(frequency):
    time, values = held_output(frequency=frequency)
    with pytest.raises(WaveformError, match="AC power"):
        fit_sine(time, values, 100.0, 2e-3)


def test_flat_samples_fail():
    time, _ = held_output()
    with pytest.raises(WaveformError, match="flat waveform"):
        fit_sine(time, np.full_like(time, 0.004), 100.0, 2e-3)


def test_clipped_sine_fails():
    time, values = held_output(amplitude=0.2)
    values = np.clip(values, 0.004 - 0.15, 0.004 + 0.15)
    with pytest.raises(WaveformError, match="clipped"):
        fit_sine(time, values, 100.0, 2e-3)


def test_nan_fails():
    time, values = held_output()
    values[100] = np.nan
    with pytest.raises(WaveformError, match="NaN"):
        fit_sine(time, values, 100.0, 2e-3)


def test_time_axis_going_back_fails():
    time, values = held_output()
    time[50], time[51] = time[51], time[50]
    with pytest.raises(WaveformError, match="goes back"):
        fit_sine(time, values, 100.0, 2e-3)


def test_too_few_samples_fail():
    time, values = held_output(period=220e-6)
    with pytest.raises(WaveformError, match="46 samples"):
        fit_sine(time, values, 100.0, 2e-3)


def test_short_record_fails():
    time, values = held_output(stop=8e-3)
    with pytest.raises(WaveformError, match="gap"):
        fit_sine(time, values, 100.0, 2e-3)


@pytest.mark.parametrize("first", [40, 120])
def test_missing_samples_leave_a_gap(first):
    time, values = held_output()
    keep = np.ones(len(time), dtype=bool)
    keep[first:first + 3] = False
    with pytest.raises(WaveformError, match="gap"):
        fit_sine(time[keep], values[keep], 100.0, 2e-3)


# ----------------------------------------------------------------------------
#  Post on bench tables
# ----------------------------------------------------------------------------

def test_post_reports_the_held_amplitude(tmp_path, capsys):
    # the case's tracking halves average 1 % low, the held value is 201 mV
    shutil.copy(CASES / "sine_good.txt", tmp_path / "sine.txt")
    sine_post.main(tmp_path)
    printed = capsys.readouterr().out
    amplitude = float(printed.split("amplitude_mv =")[1].split()[0])
    phase = float(printed.split("phase_deg =")[1].split()[0])
    assert amplitude == pytest.approx(201.0, rel=1e-4)
    assert phase == pytest.approx(0.0, abs=0.1)


@pytest.mark.parametrize("case", ["sine_swapped.txt", "sine_empty.txt", "sine_garbled.txt",
                                  "sine_no_sample.txt", "sine_short.txt"])
def test_post_rejects_bad_tables(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "sine.txt")
    with pytest.raises(WaveformError):
        sine_post.main(tmp_path)


def test_post_rejects_a_missing_table(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        sine_post.main(tmp_path)


# ----------------------------------------------------------------------------
#  Exit status of the post (R19)
# ----------------------------------------------------------------------------

def test_post_exits_cleanly_on_a_good_table(tmp_path, run_post):
    shutil.copy(CASES / "sine_good.txt", tmp_path / "sine.txt")
    result = run_post("model.sine_post", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "amplitude_mv = 200.99" in result.stdout


@pytest.mark.parametrize("case", ["sine_garbled.txt", "sine_swapped.txt", "sine_nan.txt",
                                  "sine_few_edges.txt", "sine_no_rising.txt"])
def test_post_exits_non_zero_on_a_bad_table(tmp_path, case, run_post):
    shutil.copy(CASES / case, tmp_path / "sine.txt")
    result = run_post("model.sine_post", tmp_path)
    assert result.returncode != 0
    assert result.stderr.startswith("sine_post: ")
    assert "amplitude_mv" not in result.stdout


def test_post_exits_non_zero_without_a_table(tmp_path, run_post):
    result = run_post("model.sine_post", tmp_path)
    assert result.returncode != 0
    assert result.stderr.startswith("sine_post: ")
    assert "no such file" in result.stderr
