# ============================================================================
#  make_cases.py           writes the waveform cases in tests/cases
# ============================================================================
"""Generator of the committed test cases (python3 tests/make_cases.py)."""

import math
from pathlib import Path

import numpy as np

CASES = Path(__file__).parent / "cases"
HEADER = "# written by tests/make_cases.py"

PERIOD = 70e-6
FIRST_EDGE = 35e-6
EDGE = 5e-9
VDDD = 1.2
VMID = 1.65

# Each tracking half starts with a kick toward VMID that recovers with TAU.
# KICK is set so that SAMPLE - VMID, linear between the written points and
# averaged over a tracking half, is exactly 1 % below a constant target,
# while the held value is within 5 ppm of it.
TAU = 3.5e-6
HALF = PERIOD / 2
RECOVERY_STEPS = np.array([0.0, 0.25, 0.5, 0.75, 1.0, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 6.0, 8.0]) * TAU
TRACKING_GRID = np.append(RECOVERY_STEPS, HALF - EDGE)
AVERAGE_DEFICIT = 0.01
KICK = AVERAGE_DEFICIT * (HALF - EDGE) / np.sum(
    np.diff(TRACKING_GRID) * (np.exp(-TRACKING_GRID[1:] / TAU) + np.exp(-TRACKING_GRID[:-1] / TAU)) / 2)

SINE_AMPLITUDE = 0.201
SINE_STOP = 12e-3
SWEEP_GAIN = 2000.0
SWEEP_COMPRESSION = 0.02
SWEEP_LEVELS = np.array([-495.05, -247.52, -123.76, 0.0, 123.76, 247.52, 495.05]) * 1e-6
SWEEP_ENDS = np.array([1305, 2005, 2705, 3405, 4105, 4805, 5505]) * 1e-6
SWEEP_RAMP = 1e-6

SAMPLE_NAMES = ["time", "v(xload.sample)", "v(nclk)", "v(vmid)"]


# ----------------------------------------------------------------------------
#  Writers
# ----------------------------------------------------------------------------

def table(path, names, columns):
    rows = np.column_stack(columns)
    lines = [HEADER, " ".join(names)]
    lines += [f"{row[0]:.10e} " + " ".join(f"{value:.8e}" for value in row[1:]) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def edited(source, target, line, text):
    lines = source.read_text().splitlines()
    lines[line] = text
    target.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
#  Sampling-load record
# ----------------------------------------------------------------------------

def between(times, start, stop):
    times = np.asarray(times, dtype=float)
    return list(times[(times > start) & (times < stop)])


def sampling_record(stop, target, extra_times=(), pulses=None):
    """Time, SAMPLE, NCLK, VMID of the sampling load tracking ``target(t)``.

    NCLK is low while SAMPLE tracks and high while it is reset to VMID.  With
    ``pulses`` given, NCLK stays low after that many pulses.
    """
    extra_times = list(extra_times) + [stop]
    time, clock, tracking_start = [], [], []
    start = 0.0
    edge = FIRST_EDGE
    count = 0
    while start < stop:
        if pulses is not None and count >= pulses:
            edge = math.inf
        tracking = sorted(set(between(start + RECOVERY_STEPS, start - EDGE, edge)
                              + between(extra_times, start, edge) + [min(edge, stop)]))
        time += tracking
        clock += [0.0] * len(tracking)
        tracking_start += [start] * len(tracking)

        reset = sorted(set([edge + EDGE] + between(extra_times, edge + EDGE, edge + HALF)
                           + [edge + HALF]))
        time += reset
        clock += [VDDD] * len(reset)
        tracking_start += [math.nan] * len(reset)
        start = edge + HALF + EDGE
        edge += PERIOD
        count += 1

    time = np.array(time)
    keep = time <= stop
    time = time[keep]
    clock = np.array(clock)[keep]
    tracking_start = np.array(tracking_start)[keep]

    resetting = np.isnan(tracking_start)
    elapsed = time - np.where(resetting, time, tracking_start)
    recovered = 1 - KICK * np.exp(-elapsed / TAU)
    sample = VMID + np.where(resetting, 0.0, (target(time) - VMID) * recovered)
    return time, sample, clock, np.full_like(time, VMID)


def inverted(record):
    time, sample, clock, midscale = record
    return time, sample, VDDD - clock, midscale


# ----------------------------------------------------------------------------
#  Sine bench cases
# ----------------------------------------------------------------------------

def sine_target(time):
    return VMID + SINE_AMPLITUDE * np.sin(2 * math.pi * 100.0 * time)


def sine_cases():
    record = sampling_record(SINE_STOP, sine_target)
    table(CASES / "sine_good.txt", SAMPLE_NAMES, record)
    table(CASES / "sine_swapped.txt", SAMPLE_NAMES, inverted(record))
    (CASES / "sine_empty.txt").write_text(HEADER + "\n")

    # garbled copies of a 2 ms record
    short = sampling_record(2e-3, sine_target)
    time, sample, clock, midscale = short
    table(CASES / "sine_short.txt", SAMPLE_NAMES, short)
    edited(CASES / "sine_short.txt", CASES / "sine_garbled.txt", 300, "1.2e-3 garbage")
    table(CASES / "sine_no_sample.txt", ["time", "v(xload.out)", "v(nclk)", "v(vmid)"], short)

    with_nan = sample.copy()
    with_nan[len(time) // 2] = math.nan
    table(CASES / "sine_nan.txt", SAMPLE_NAMES, [time, with_nan, clock, midscale])

    going_back = time.copy()
    going_back[200], going_back[201] = time[201], time[200]
    table(CASES / "sine_time_back.txt", SAMPLE_NAMES, [going_back, sample, clock, midscale])

    # two points printed with the same time, as wrdata does at a breakpoint
    repeated = time.copy()
    repeated[201] = time[200]
    table(CASES / "sine_repeated_time.txt", SAMPLE_NAMES, [repeated, sample, clock, midscale])

    # clock faults, with a 10 us grid to keep the point count up
    grid = np.arange(0.0, 2e-3, 10e-6)
    table(CASES / "sine_few_edges.txt", SAMPLE_NAMES,
          sampling_record(2e-3, sine_target, extra_times=grid, pulses=3))

    time, sample, clock, midscale = sampling_record(2e-3, sine_target, extra_times=grid, pulses=0)
    clock = np.where(time < 100e-6, VDDD, 0.0)
    table(CASES / "sine_no_rising.txt", SAMPLE_NAMES, [time, sample, clock, midscale])


# ----------------------------------------------------------------------------
#  Sweep bench cases
# ----------------------------------------------------------------------------

def staircase(time):
    level = np.full_like(time, SWEEP_LEVELS[0])
    for end, before, after in zip(SWEEP_ENDS[:-1], SWEEP_LEVELS[:-1], SWEEP_LEVELS[1:]):
        ramp = np.clip((time - end) / SWEEP_RAMP, 0.0, 1.0)
        level = np.where(time > end, before + (after - before) * ramp, level)
    return level


def sweep_target(time):
    level = staircase(time)
    # 2000 V/V with 2 % compression at the top end only
    return VMID + SWEEP_GAIN * level - SWEEP_GAIN * SWEEP_COMPRESSION * np.where(level > 400e-6, level, 0.0)


def sweep_cases():
    corners = np.concatenate([SWEEP_ENDS[:-1], SWEEP_ENDS[:-1] + SWEEP_RAMP])
    record = sampling_record(SWEEP_ENDS[-1], sweep_target, extra_times=corners)
    level = staircase(record[0])
    names = SAMPLE_NAMES + ["v(vin)"]
    table(CASES / "sweep_compressed_top.txt", names, [*record, level])
    table(CASES / "sweep_swapped.txt", names, [*inverted(record), level])


if __name__ == "__main__":
    CASES.mkdir(exist_ok=True)

    # stale cases
    for stale in CASES.glob("*.txt"):
        stale.unlink()

    sine_cases()
    sweep_cases()
