# ============================================================================
#  test_held_samples.py    NCLK edges and held-sample tests
# ============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from model.waveform import WaveformError, clock_edges, held_samples, read_held

CASES = Path(__file__).parent / "cases"
VMID = 1.65
PERIOD = 70e-6
FIRST_EDGE = 35e-6


def square_record(held, resets=None, vddd=1.2, skipped=()):
    """SAMPLE, NCLK and VMID with the given held values and reset errors, 5 ns edges."""
    resets = np.zeros(len(held)) if resets is None else np.asarray(resets)
    time, sample, clock = [], [], []
    start = 0.0
    for index, value in enumerate(held):
        edge = FIRST_EDGE + index * PERIOD
        for moment in np.linspace(start, edge, 10):
            time.append(moment)
            sample.append(VMID + value)
            clock.append(0.0)
        high = 0.0 if index in skipped else vddd
        for moment in np.linspace(edge + 5e-9, edge + PERIOD / 2, 6):
            time.append(moment)
            sample.append(VMID)
            clock.append(high)
        sample[-1] = VMID + resets[index]
        start = edge + PERIOD / 2 + 5e-9
    time, sample, clock = map(np.array, (time, sample, clock))
    return time, sample, clock, np.full_like(time, VMID)


def tracking_averages(time, sample, clock, midscale):
    """SAMPLE - VMID averaged over each whole tracking half, linear between points."""
    level = sample - midscale
    low = clock < 0.5 * np.max(clock)
    starts = np.flatnonzero(low[1:] & ~low[:-1]) + 1
    stops = np.flatnonzero(low[:-1] & ~low[1:])
    stops = stops[stops > starts[0]]
    averages = []
    for first, last in zip(starts, stops):
        span = slice(first, last + 1)
        area = np.sum(np.diff(time[span]) * (level[span][1:] + level[span][:-1]) / 2)
        averages.append((time[last], area / (time[last] - time[first])))
    return np.array(averages)


# ----------------------------------------------------------------------------
#  Known answers
# ----------------------------------------------------------------------------

def test_held_values_are_read_before_each_rising_edge():
    edge_time, held, _ = read_held(CASES / "sine_good.txt")
    expected_times = FIRST_EDGE + PERIOD * np.arange(len(edge_time))
    assert len(edge_time) == 171
    assert edge_time == pytest.approx(expected_times, abs=1e-12)
    expected = 0.201 * np.sin(2 * math.pi * 100.0 * edge_time)
    assert held == pytest.approx(expected, abs=3e-6)


def test_case_tracking_average_is_one_percent_below_the_held_value():
    edge_time, held, table = read_held(CASES / "sweep_compressed_top.txt")
    averages = tracking_averages(table["time"], table["v(xload.sample)"], table["v(nclk)"], table["v(vmid)"])
    ends = np.isin(averages[:, 0], edge_time)
    matched = np.isin(edge_time, averages[:, 0])
    assert np.count_nonzero(ends) == len(edge_time) - 1
    signal = np.abs(held[matched]) > 0.1
    assert np.count_nonzero(signal) > 50
    assert averages[ends, 1][signal] / held[matched][signal] == pytest.approx(0.99, abs=1e-5)


def test_square_record_gives_its_values():
    held = np.linspace(-0.3, 0.5, 12)
    edge_time, values = held_samples(*square_record(held))
    assert values == pytest.approx(held, abs=1e-12)
    assert edge_time == pytest.approx(FIRST_EDGE + PERIOD * np.arange(12), abs=1e-12)


@pytest.mark.parametrize("vddd", [1.08, 1.32])
def test_slow_edge_is_read_at_ten_percent(vddd):
    # 1 us edges on a 40 ns grid, SAMPLE falling by 0.25 V over the rising edge
    ramp = 25
    index = np.arange(875 + 12 * 1750)
    phase = np.where(index < 875, 1750 - ramp, (index - 875) % 1750)
    clock = vddd * np.interp(phase, [0, ramp, 875, 875 + ramp], [0.0, 1.0, 1.0, 0.0])
    level = 0.25 * np.interp(phase, [0, ramp, 875 + ramp], [1.0, 0.0, 0.0], right=1.0)
    time = index * 40e-9
    edge_time, values = held_samples(time, VMID + level, clock, np.full_like(time, VMID))

    # the last point at or below 10 % is two grid steps into the edge
    assert edge_time == pytest.approx(FIRST_EDGE + PERIOD * np.arange(12) + 80e-9, abs=1e-12)
    assert values == pytest.approx(np.full(12, 0.25 * (1 - 2 / ramp)), abs=1e-9)


def test_glitch_between_the_thresholds_is_no_edge():
    time, sample, clock, midscale = square_record(np.full(12, 0.1))
    clock[3] = 0.6
    edge_time, values = held_samples(time, sample, clock, midscale)
    assert len(edge_time) == 12


# ----------------------------------------------------------------------------
#  Wrong polarity and broken reset
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["sine_swapped.txt", "sweep_swapped.txt"])
def test_inverted_clock_fails(case):
    with pytest.raises(WaveformError, match="clock inverted"):
        read_held(CASES / case)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_reset_error_is_reported_in_either_order(order):
    resets = np.zeros(12)
    resets[2], resets[9] = np.array([1e-3, -3e-3])[::order]
    with pytest.raises(WaveformError, match=r"-3\.000 mV"):
        held_samples(*square_record(np.full(12, 0.2), resets))


def test_reset_error_within_tolerance_passes():
    resets = np.zeros(12)
    resets[5] = 1e-3
    edge_time, values = held_samples(*square_record(np.full(12, 0.2), resets))
    assert values == pytest.approx(np.full(12, 0.2))


# ----------------------------------------------------------------------------
#  Clock faults
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("skipped", [(2,), (9,)])
def test_missing_pulse_fails_early_or_late(skipped):
    with pytest.raises(WaveformError, match="irregular NCLK"):
        held_samples(*square_record(np.full(14, 0.2), skipped=skipped))


def test_flat_clock_fails():
    time, sample, clock, midscale = square_record(np.full(12, 0.2))
    with pytest.raises(WaveformError, match="does not toggle"):
        held_samples(time, sample, np.zeros_like(clock), midscale)


def test_clock_without_rising_edge_fails():
    with pytest.raises(WaveformError, match="no rising NCLK edge"):
        read_held(CASES / "sine_no_rising.txt")


def test_too_few_edges_fail():
    with pytest.raises(WaveformError, match="3 rising NCLK edges"):
        read_held(CASES / "sine_few_edges.txt")


def test_edges_of_a_falling_only_clock():
    rising, falling = clock_edges(np.concatenate([np.full(50, 1.2), np.zeros(50)]))
    assert len(rising) == 0
    assert list(falling) == [49]


# ----------------------------------------------------------------------------
#  Garbled records
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("sine_no_sample.txt", r"no column v\(xload.sample\)"),
    ("sine_nan.txt",       "NaN"),
    ("sine_time_back.txt", "time axis goes back"),
    ("sine_garbled.txt",   "unparsed line"),
    ("sine_empty.txt",     "empty table"),
    ("absent.txt",         "no such file"),
])
def test_garbled_record_fails(case, message):
    with pytest.raises(WaveformError, match=message):
        read_held(CASES / case)


def test_missing_extra_column_fails():
    with pytest.raises(WaveformError, match=r"no column v\(vin\)"):
        read_held(CASES / "sine_good.txt", ["v(vin)"])


def test_nan_in_extra_column_fails(tmp_path):
    lines = (CASES / "sweep_compressed_top.txt").read_text().splitlines()
    fields = lines[500].split()
    fields[4] = "nan"
    lines[500] = " ".join(fields)
    (tmp_path / "sweep.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match="NaN"):
        read_held(tmp_path / "sweep.txt", ["v(vin)"])


def test_repeated_time_reads_as_the_record_without_it():
    # wrdata prints ten digits, so two points at a breakpoint can share a time
    edge_time, held, _ = read_held(CASES / "sine_repeated_time.txt")
    plain_time, plain_held, _ = read_held(CASES / "sine_short.txt")
    assert len(edge_time) == len(plain_time) > 10
    assert np.allclose(edge_time, plain_time)
    assert np.allclose(held, plain_held)
