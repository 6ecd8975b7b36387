# ============================================================================
#  make_cases.py           writes the waveform cases in tests/cases
# ============================================================================
"""Generator of the committed test cases (python3 tests/make_cases.py)."""

import math
from pathlib import Path

import numpy as np

CASES = Path(__file__).parent / "cases"
NOISE = CASES / "noise"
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


# ----------------------------------------------------------------------------
#  Model block tables
# ----------------------------------------------------------------------------
# The tables blocks_ac.sp writes, solved by hand for known parts: R1 500 k,
# R2 50 M with 0.36 pF, R3 500 k, R4 10 M with 8 pF (both legs), a 3.2 k
# string, a 20 k DAC tap, a main amplifier of 2e5 with poles at 6 Hz and 1.4 MHz, alpha 50,
# a nulling amplifier of 1e5 with a pole at 10 Hz, and a second stage of
# 4e4 with poles at 20 Hz and 2 MHz.
MODEL = CASES / "model"
MODEL_PARTS = {"r1": 500e3, "r2": 50e6, "c2": 0.36e-12, "r3": 500e3, "r4": 10e6, "c4": 8e-12,
               "string": 3.2e3, "tap": 20e3, "alpha": 50.0}


def response(frequency, dc_gain, poles):
    gain = np.full(frequency.shape, dc_gain, dtype=complex)
    for pole in poles:
        gain = gain / (1 + 1j * frequency / pole)
    return gain


def phasor_table(path, frequency, columns):
    names = ["frequency"] + [f"{name}_{part}" for name in columns for part in ("re", "im")]
    values = [frequency]
    for phasor in columns.values():
        values += [phasor.real, phasor.imag]
    table(path, names, values)


def model_cases():
    frequency = 10 ** np.arange(-1, 8.0001, 0.05)
    omega = 2j * math.pi * frequency
    parts = MODEL_PARTS
    z1 = np.full(frequency.shape, parts["r1"], dtype=complex)
    z2 = parts["r2"] / (1 + omega * parts["r2"] * parts["c2"])
    z3 = np.full(frequency.shape, parts["r3"], dtype=complex)
    z4 = parts["r4"] / (1 + omega * parts["r4"] * parts["c4"])
    main = response(frequency, 2e5, (6.0, 1.4e6))
    aux = main / parts["alpha"]
    nulling = response(frequency, 1e5, (10.0,))
    stage2 = response(frequency, 4e4, (20.0, 2e6))
    one = np.ones(frequency.shape, dtype=complex)
    zero = np.zeros(frequency.shape, dtype=complex)

    # ACT = 1 with TAP still: (1 - fb)/Z1 = fb (1 + A)/Z2
    fb = (1 / z1) / (1 / z1 + (1 + main) / z2)
    phasor_table(MODEL / "first_stage.txt", frequency,
                 {"in": one, "fb": fb, "out": -main * fb, "i": -(1 - fb) / z1})
    # AUXP = 1: out1 = fb (1 + Z2/Z1) = A_x - A fb
    fb = aux / (1 + z2 / z1 + main)
    phasor_table(MODEL / "main_aux.txt", frequency,
                 {"in": one, "fb": fb, "out": fb * (1 + z2 / z1)})
    inn = (1 / z3) / (1 / z3 + (1 + stage2) / z4)
    phasor_table(MODEL / "second_stage.txt", frequency,
                 {"in": one, "inn": inn, "inp": zero, "out": -stage2 * inn, "i": -(1 - inn) / z3})
    phasor_table(MODEL / "reference_divider.txt", frequency,
                 {"in": one, "inp": z4 / (z3 + z4), "mid": zero, "i": -1 / (z3 + z4)})
    phasor_table(MODEL / "nulling_amp.txt", frequency, {"in": one, "out": nulling})
    phasor_table(MODEL / "nulling_aux.txt", frequency, {"in": one, "out": nulling / parts["alpha"]})
    phasor_table(MODEL / "string.txt", frequency, {"z": parts["string"] * one})
    phasor_table(MODEL / "tap.txt", frequency, {"z": parts["tap"] * one})

    # loop benches' return ratios, negative feedback positive at DC
    loop = 5000 / (1 + 1j * frequency / 3.0)
    phasor_table(MODEL / "autozero_loop.txt", frequency, {"loop": loop})
    phasor_table(MODEL / "nulling_loop.txt", frequency, {"loop": loop / 2})
    phasor_table(MODEL / "nulling_loop_positive.txt", frequency, {"loop": -loop / 2})

    # garbled copies of the first stage
    good = MODEL / "first_stage.txt"
    edited(good, MODEL / "first_stage_garbled.txt", 40, "1.0e+01 1.0 0.0 garbage")
    edited(good, MODEL / "first_stage_nan.txt", 40,
           good.read_text().splitlines()[40].split()[0] + " nan" * 8)
    lines = good.read_text().splitlines()
    lines[40], lines[41] = lines[41], lines[40]
    (MODEL / "first_stage_backwards.txt").write_text("\n".join(lines) + "\n")
    (MODEL / "first_stage_empty.txt").write_text(HEADER + "\n")
    phasor_table(MODEL / "first_stage_no_current.txt", frequency,
                 {"in": one, "fb": fb, "out": -main * fb})


# ----------------------------------------------------------------------------
#  Frozen noise spectra
# ----------------------------------------------------------------------------
# Output densities of each device at three points, with a gain of 10 from
# the input.  Powers: nulling 25e-14 (two devices), R1 4e-14, main 1e-14,
# strings 2e-14, bench 1e-14.  The _sid and _nr1_end vectors are parts under
# a device's name, and the kit's resistor model repeats such names.
NOISE_NAMES = ["frequency", "inoise_spectrum", "onoise_spectrum",
               "onoise_n.xchan.xnull.x1.nsg13_hv_nmos", "onoise_n.xchan.xnull.x1.nsg13_hv_nmos_sid",
               "onoise_n.xchan.xnull.x2.nsg13_hv_pmos", "onoise_r.xchan.xfb.xr1.r",
               "onoise_r.xchan.xfb.xr1.r_nr1_end", "onoise_r.xchan.xfb.xr1.r_nr1_end",
               "onoise_n.xchan.xmain.x1.m", "onoise_d.xact.d1", "onoise_d.xblind.d1", "onoise_rclk"]
NOISE_OUTPUT = math.sqrt(33e-14)


def raw(path, rows, names=NOISE_NAMES, flags="real"):
    lines = ["Title: * frozen spectra test case", "Plotname: Noise Spectral Density Curves",
             f"Flags: {flags}", f"No. Variables: {len(names)}", f"No. Points: {len(rows)}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


def noise_cases():
    rows = [[frequency, NOISE_OUTPUT / 10, NOISE_OUTPUT, 3e-7, 9.0, 4e-7, 2e-7, 5.0, 6.0,
             1e-7, 1e-7, 1e-7, 1e-7] for frequency in (1.0, 10.0, 100.0)]
    raw(NOISE / "frozen_spectra.raw", rows)
    raw(NOISE / "frozen_spectra_short.raw", rows[:2] + [rows[2][:-1]])
    raw(NOISE / "frozen_spectra_complex.raw", rows, flags="complex")
    # noise bench logs: every figure of a corner is its index plus 1, 2 or 3
    names = ["noise_nv", "model_noise_nv", "model_ratio", "frozen_noise_nv", "folding_factor",
             "phi1_bandwidth_khz", "phi2_bandwidth_khz", "nulling_white_nv"]
    for part in ("nulling", "resistors", "main", "dac", "second_stage", "strings", "other"):
        names += [f"frozen_{part}_nv", f"noise_{part}_nv"]
        if part != "other":
            names.append(f"model_{part}_nv")
    names += ["noise_holds_nv", "model_holds_nv"]
    for offset, corner in enumerate(("typical", "slow", "fast"), start=1):
        folder = NOISE / "run" / "spec" / "noise" / corner
        folder.mkdir(parents=True, exist_ok=True)
        lines = ["noise bench log"] + [f"{name} = {index + offset}" for index, name in enumerate(names)]
        (folder / "command.log").write_text("\n".join(lines) + "\n")
    garbled = NOISE / "garbled_run" / "spec" / "noise"
    for corner in ("typical", "slow", "fast"):
        (garbled / corner).mkdir(parents=True, exist_ok=True)
        text = (NOISE / "run" / "spec" / "noise" / corner / "command.log").read_text()
        (garbled / corner / "command.log").write_text(text.replace("folding_factor = 6", "folding_factor = 6x"))

    good = (NOISE / "frozen_spectra.raw").read_text()
    (NOISE / "frozen_spectra_garbled.raw").write_text(
        good.replace("4.000000000000000e-07", "4.00000000000000e-O7", 1))


if __name__ == "__main__":
    CASES.mkdir(exist_ok=True)
    MODEL.mkdir(exist_ok=True)
    NOISE.mkdir(exist_ok=True)

    # stale cases
    for stale in [*CASES.glob("*.txt"), *MODEL.glob("*.txt"), *NOISE.glob("*.raw"),
                  *NOISE.glob("*run/spec/noise/*/command.log")]:
        stale.unlink()

    sine_cases()
    sweep_cases()
    model_cases()
    noise_cases()
