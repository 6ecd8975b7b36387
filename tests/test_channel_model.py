# ============================================================================
#  test_channel_model.py   channel model equations and block tables
# ============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from model import channel
from model.model_bench import loop_folding, read_blocks, read_loops
from model.ngspice import SimulationError, check_log, read_phasors

CASES = Path(__file__).parent / "cases"
MODEL = CASES / "model"

IDEAL = channel.Network(r1=500e3, r2=50e6, c2=0.0, r3=500e3, r4=10e6, c4=0.0,
                        r3_reference=500e3, r4_reference=10e6, c4_reference=0.0, string=0.0)
HUGE = channel.Amplifier(1e12, (1e9,))
NONE = channel.Amplifier(0.0, (1.0,))


# ----------------------------------------------------------------------------
#  Amplifiers
# ----------------------------------------------------------------------------

def test_single_pole_response():
    gain = channel.Amplifier(1000.0, (10.0,)).response(10.0)
    assert abs(gain) == pytest.approx(1000 / math.sqrt(2), rel=1e-12)
    assert math.degrees(np.angle(gain)) == pytest.approx(-45.0, abs=1e-9)


@pytest.mark.parametrize("dc_gain", [2e5, -2e5])
def test_fit_recovers_gain_poles_and_sign(dc_gain):
    frequency = 10 ** np.arange(-1, 8.0001, 0.05)
    simulated = channel.Amplifier(dc_gain, (6.0, 1.4e6)).response(frequency)
    fitted = channel.fit_amplifier(frequency, simulated)
    assert fitted.dc_gain == pytest.approx(dc_gain, rel=0.01)
    assert fitted.poles[0] == pytest.approx(6.0, rel=0.02)
    assert fitted.poles[1] == pytest.approx(1.4e6, rel=0.1)


def test_fit_fails_without_a_pole():
    frequency = np.array([1.0, 10.0, 100.0])
    with pytest.raises(channel.ModelError):
        channel.fit_amplifier(frequency, np.full(3, 100.0 + 0j))


# ----------------------------------------------------------------------------
#  Gain
# ----------------------------------------------------------------------------

def test_ideal_gain_is_2020():
    assert channel.ideal_gain(IDEAL) == pytest.approx(2020.0, rel=1e-12)


def test_ideal_gain_tells_r3_from_r4():
    swapped = channel.Network(**{**IDEAL.__dict__, "r3": 10e6, "r4": 500e3})
    assert channel.ideal_gain(swapped) == pytest.approx(5.05, rel=1e-12)


def test_first_stage_inverts_by_r2_over_r1():
    assert channel.first_stage_gain(IDEAL, 1e15, 100.0) == pytest.approx(-100.0, rel=1e-9)


def test_first_stage_loses_its_noise_gain_over_a():
    assert channel.first_stage_gain(IDEAL, 1e4, 100.0) == pytest.approx(
        -100.0 / (1 + 101 / 1e4), rel=1e-9)


def test_composite_gain_adds_the_nulling_path():
    main = channel.Amplifier(1e4, (1e9,))
    nulling = channel.Amplifier(1e3, (1e9,))
    assert channel.composite_gain(main, nulling, 50.0, 0.0) == pytest.approx(2.1e5, rel=1e-9)
    assert channel.composite_gain(main, nulling, -50.0, 0.0) == pytest.approx(-1.9e5, rel=1e-9)


def test_second_stage_takes_act_minus_out1():
    out = channel.second_stage_gain(IDEAL, HUGE, 100.0, -100.0)
    assert out == pytest.approx(2020.0, rel=1e-9)


def test_second_stage_pole_of_r4_and_c4():
    network = channel.Network(**{**IDEAL.__dict__, "c4": 8e-12, "c4_reference": 8e-12})
    pole = 1 / (2 * math.pi * 10e6 * 8e-12)
    out = channel.second_stage_gain(network, HUGE, pole, -100.0)
    assert abs(out) == pytest.approx(2020.0 / math.sqrt(2), rel=1e-6)


def test_input_divider_of_r1_and_the_reference_leg():
    network = channel.Network(**{**IDEAL.__dict__, "string": 3.2e3})
    load = 1 / (1 / 500e3 + 1 / 10.5e6)
    assert channel.input_divider(network, 100.0) == pytest.approx(load / (load + 3.2e3), rel=1e-9)


def test_channel_gain_of_ideal_blocks():
    gain = channel.channel_gain(IDEAL, HUGE, NONE, 50.0, HUGE)
    assert gain == pytest.approx(2020.0, rel=1e-6)


# ----------------------------------------------------------------------------
#  Block tables
# ----------------------------------------------------------------------------

FIGURES = {"stage1_out_dc_v": 0.0101, "null_hold_v": 0.005}


def test_block_tables_give_the_known_parts():
    blocks = read_blocks(MODEL, FIGURES)
    network = blocks.network
    assert network.r1 == pytest.approx(500e3, rel=1e-6)
    assert network.r2 == pytest.approx(50e6, rel=1e-6)
    assert network.c2 == pytest.approx(0.36e-12, rel=1e-4)
    assert network.r3 == pytest.approx(500e3, rel=1e-6)
    assert network.r4 == pytest.approx(10e6, rel=1e-6)
    assert network.c4 == pytest.approx(8e-12, rel=1e-4)
    assert network.r4_reference == pytest.approx(10e6, rel=1e-6)
    assert network.string == pytest.approx(3.2e3, rel=1e-6)
    assert blocks.tap[0].real == pytest.approx(20e3, rel=1e-6)
    assert blocks.alpha == pytest.approx(50.0, rel=1e-6)
    assert blocks.main.dc_gain == pytest.approx(2e5, rel=0.01)
    assert blocks.nulling.dc_gain == pytest.approx(1e5, rel=0.01)
    assert blocks.stage2.dc_gain == pytest.approx(4e4, rel=0.01)
    assert blocks.main_offset == pytest.approx(1e-4, rel=1e-6)
    assert blocks.nulling_offset == pytest.approx(1e-4, rel=1e-3)


def test_block_tables_give_the_known_gain():
    # hand solution of the same parts at 100 Hz
    frequency = 100.0
    w = 2j * math.pi * frequency
    z2 = 50e6 / (1 + w * 50e6 * 0.36e-12)
    z4 = 10e6 / (1 + w * 10e6 * 8e-12)
    main = 2e5 / (1 + frequency / 6.0 * 1j) / (1 + frequency / 1.4e6 * 1j)
    nulling = 1e5 / (1 + frequency / 10.0 * 1j)
    stage2 = 4e4 / (1 + frequency / 20.0 * 1j) / (1 + frequency / 2e6 * 1j)
    amplifier = main * (1 + nulling / 50)
    out1 = -(z2 / 500e3) / (1 + (1 + z2 / 500e3) / amplifier)
    b = 500e3 / (500e3 + z4)
    out = stage2 / (1 + stage2 * b) * (z4 / (500e3 + z4) - (1 - b) * out1)
    load = 1 / (1 / 500e3 + 1 / (500e3 + z4))
    expected = 20 * math.log10(abs(out * load / (load + 3.2e3)))

    blocks = read_blocks(MODEL, FIGURES)
    gain = channel.channel_gain(blocks.network, blocks.main, blocks.nulling, blocks.alpha,
                                blocks.stage2)
    assert float(channel.db(gain)) == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("name", ["garbled", "nan", "backwards", "empty", "no_current"])
def test_garbled_block_table_fails(name):
    with pytest.raises(SimulationError):
        read_phasors(MODEL / f"first_stage_{name}.txt", ["in", "fb", "out", "i"])


def test_missing_block_table_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_blocks(tmp_path, FIGURES)


def test_missing_offset_figure_fails():
    with pytest.raises(SimulationError):
        read_blocks(MODEL, {"stage1_out_dc_v": 0.0})


# ----------------------------------------------------------------------------
#  Logs
# ----------------------------------------------------------------------------

GOOD_LOG = "block point with pivrel 0.1: error 0\nstage1_out_dc_v = -0.0135\nblocks_done = 1\n"


def test_log_gives_its_figures():
    figures = check_log(GOOD_LOG, "blocks", "blocks_done")
    assert figures["stage1_out_dc_v"] == pytest.approx(-0.0135)


@pytest.mark.parametrize("log", [
    GOOD_LOG.replace("blocks_done = 1\n", ""),
    GOOD_LOG + "Error: RHS \"vdd - 0.3\" invalid\n",
    GOOD_LOG + "doAnalyses: TRAN:  Timestep too small\n",
    GOOD_LOG + "Warning from checkvalid: vector vdd is not available or has zero length.\n",
    "",
])
def test_failed_log_fails(log):
    with pytest.raises(SimulationError):
        check_log(log, "blocks", "blocks_done")


def test_garbled_figure_is_not_a_number():
    figures = check_log("gain_db = 6.6.0\n", "channel", None)
    assert math.isnan(figures["gain_db"])


# ----------------------------------------------------------------------------
#  Offset
# ----------------------------------------------------------------------------

def test_ctaz_residual_divides_by_the_loop_gain():
    assert channel.ctaz_residual(15e-3, 0.1e-3, 1000.0) == pytest.approx(15.1e-6, rel=1e-12)


def test_positive_feedback_has_no_residual():
    with pytest.raises(channel.ModelError):
        channel.ctaz_residual(15e-3, 0.0, -1000.0)


def test_residual_offset_sums_the_budget():
    # 15.1 + 30 + 25 + 30 + 10 + 0.04 x 0.1 uA x 3.2 k
    assert channel.residual_offset_uv(15e-3, 0.1e-3, 1000.0, 3.2e3) == pytest.approx(
        122.9, abs=1e-9)


# ----------------------------------------------------------------------------
#  Noise
# ----------------------------------------------------------------------------

def test_held_density_of_a_whole_period_hold():
    density = channel.held_density(1e-16, 1e5, 0.0, 1.0, 14.28e3)
    assert density == pytest.approx(1e-16 * 2e5 / 14.28e3, rel=1e-12)
    assert channel.held_density(1e-16, 1e5, 14.28e3, 1.0, 14.28e3) == pytest.approx(0.0, abs=1e-30)


def test_held_density_of_a_half_period_hold():
    density = channel.held_density(1e-16, 1e5, 0.0, 0.5, 14.28e3)
    assert density == pytest.approx(1e-16 * 1e5 / (2 * 14.28e3), rel=1e-12)


def test_held_density_against_a_sampled_record():
    # uncorrelated samples of unit variance held for whole periods of 64 points
    generator = np.random.default_rng(3)
    points, periods = 64, 16384
    record = np.repeat(generator.standard_normal(periods), points)
    rate = 1.0
    segments = record.reshape(-1, 8192)
    spectrum = np.mean(np.abs(np.fft.rfft(segments, axis=1)) ** 2, axis=0) * 2 / (8192 * rate)
    frequency = np.fft.rfftfreq(8192, 1 / rate)
    clock = rate / points
    # sigma^2 = S B_n = 1, so S (2 B_n / f_s) = 2 / f_s
    expected = channel.held_density(1.0, 1.0, frequency[1:20], 1.0, clock)
    assert np.mean(spectrum[1:20]) == pytest.approx(np.mean(expected), rel=0.05)


def test_noise_bandwidth_of_one_pole():
    frequency = np.linspace(0, 1e8, 2_000_001)
    transfer = 1 / (1 + 1j * frequency / 1e3)
    assert channel.noise_bandwidth(frequency, transfer) == pytest.approx(math.pi / 2 * 1e3, rel=0.01)


def folding(phi1, phi2, density=1.0, main=1.0):
    return channel.Folding(phi1_bandwidth=phi1, phi2_bandwidth=phi2, nulling_phi1=density,
                           nulling_phi2=density, main_phi2=main)


def test_folding_factor_reproduces_the_frozen_bound():
    clock = 14.28e3
    assert channel.folding_factor(folding(clock / 2, clock), 1.0, clock) == pytest.approx(
        math.sqrt(2), rel=1e-12)
    assert channel.folding_factor(folding(0.0, 0.0), 1.0, clock) == pytest.approx(
        math.sqrt(0.5), rel=1e-12)


def test_folding_factor_weighs_each_loop_by_its_own_density():
    clock = 14.28e3
    phi1_only = channel.Folding(phi1_bandwidth=clock / 4, phi2_bandwidth=clock, nulling_phi1=2.0,
                                nulling_phi2=0.0, main_phi2=0.0)
    phi2_only = channel.Folding(phi1_bandwidth=clock / 4, phi2_bandwidth=clock, nulling_phi1=0.0,
                                nulling_phi2=2.0, main_phi2=0.0)
    assert channel.folding_factor(phi1_only, 1.0, clock) == pytest.approx(math.sqrt(1.5), rel=1e-12)
    assert channel.folding_factor(phi2_only, 1.0, clock) == pytest.approx(math.sqrt(1.5), rel=1e-12)
    assert channel.folding_factor(phi1_only, 2.0, clock) == pytest.approx(1.0, rel=1e-12)


def test_folding_density_of_a_flat_density_is_that_density():
    frequency = 10 ** np.arange(-1, 7.0001, 0.05)
    transfer = 1 / (1 + 1j * frequency / 2e4)
    assert channel.folding_density(frequency, np.full(frequency.shape, 3e-15), frequency, transfer,
                                   2e6) == pytest.approx(3e-15, rel=1e-9)


def test_folding_density_keeps_flicker_above_half_the_clock():
    frequency = 10 ** np.arange(-1, 7.0001, 0.01)
    transfer = np.where(frequency <= 1e5, 1.0, 0.0)
    density = 1e-15 * (1 + 2e4 / frequency)
    weighted = channel.folding_density(frequency, density, frequency, transfer, 1e6, 14.28e3)
    expected = 1e-15 * (1 + 2e4 * math.log(1e5 / 7.14e3) / (1e5 - 7.14e3))
    assert weighted == pytest.approx(expected, rel=0.01)
    # what lies above top or below half the clock carries no weight
    spike = np.where((frequency > 2e6) | (frequency < 5e3), 1e-9, density)
    assert channel.folding_density(frequency, spike, frequency, transfer, 1e6, 14.28e3) == (
        pytest.approx(expected, rel=0.01))


def test_folding_density_fails_past_its_grid():
    frequency = 10 ** np.arange(-1, 5.0001, 0.05)
    with pytest.raises(channel.ModelError):
        channel.folding_density(frequency, np.ones(frequency.shape), frequency,
                                np.ones(frequency.shape), 1e6)


def test_unity_frequency_of_a_falling_loop():
    frequency = 10 ** np.arange(0, 6.0001, 0.01)
    loop = 1e4 / (1 + 1j * frequency)
    assert channel.unity_frequency(frequency, loop) == pytest.approx(1e4, rel=0.03)
    with pytest.raises(channel.ModelError):
        channel.unity_frequency(frequency, np.full(frequency.shape, 0.5))


def test_noise_bandwidth_stops_at_top():
    frequency = np.linspace(0, 1e8, 2_000_001)
    transfer = np.full(frequency.shape, 0.1)
    assert channel.noise_bandwidth(frequency, transfer, 1e6) == pytest.approx(1e4, rel=1e-4)


def test_hold_ktc_of_the_four_holds():
    ktc = 1.380649e-23 * 300.15 / 2.5e-12
    density = channel.hold_density(0.0, 27.0, 50.0, 25.0, 2.5e-12, 14.28e3)
    # nulling holds a whole period, main holds half a period
    expected = 2 * 2 * ktc / 25.0 ** 2 / 14.28e3 + 2 * 2 * 0.25 * ktc / 50.0 ** 2 / 14.28e3
    assert density == pytest.approx(expected, rel=1e-12)
    swapped = channel.hold_density(0.0, 27.0, 25.0, 50.0, 2.5e-12, 14.28e3)
    assert swapped < density


def test_correlated_residue_of_a_slow_noise():
    assert channel.correlated_residue(1.0, 1e-5) == pytest.approx((2 * math.pi * 1e-5) ** 2, rel=1e-6)
    assert channel.correlated_residue(0.5, 1.0) == pytest.approx(4.0, rel=1e-12)


def test_white_level_is_the_floor_in_its_band():
    frequency = np.array([10.0, 1e3, 1e4, 1e5, 1e7])
    assert channel.white_level(frequency, np.array([1.0, 5.0, 3.0, 4.0, 0.5])) == 3.0
    assert channel.white_level(frequency, np.array([1.0, 4.0, 5.0, 3.0, 0.5])) == 3.0
    with pytest.raises(channel.ModelError):
        channel.white_level(frequency, np.ones(5), low=2e5, high=1e6)


def test_average_density_of_white_and_flicker_noise():
    frequency = 10 ** np.arange(-1, 7.0001, 0.05)
    assert channel.average_density(frequency, np.full(frequency.shape, 1e-14)) == pytest.approx(
        1e-7, rel=1e-6)
    power = channel.band_power(frequency, 1e-12 / frequency)
    assert power == pytest.approx(1e-12 * math.log(1000), rel=1e-3)


def test_resolution_of_100_nv():
    frequency = 10 ** np.arange(-1, 7.0001, 0.05)
    density = np.full(frequency.shape, 1e-14)
    assert channel.resolution_mk(frequency, density) == pytest.approx(
        1e-7 * math.sqrt(999) / 7.92e-3 * 1e3, rel=1e-6)


def test_band_outside_the_grid_fails():
    frequency = 10 ** np.arange(1, 7.0001, 0.05)
    with pytest.raises(channel.ModelError):
        channel.band_power(frequency, np.full(frequency.shape, 1e-14))


def test_input_noise_folds_the_nulling_amplifier():
    frequency = 10 ** np.arange(-1, 7.0001, 0.05)
    white = np.full(frequency.shape, 1e-15)
    clock = 14.28e3
    loops = folding(2e4, 3e4, 1e-15, 1e-15)
    parts = channel.input_noise(frequency, IDEAL, 27.0, white, white, loops, (50.0, 50.0), -100.0,
                                0 * white, 0 * white, 0 * white, clock)
    noise_gain = (101 / 100) ** 2
    low = frequency < 1
    folded = 1e-15 * noise_gain * channel.folding_factor(loops, 1e-15, clock) ** 2
    assert np.allclose(parts.nulling[low], folded, rtol=1e-4)
    assert np.allclose(parts.main[low], 1e-15 * noise_gain * (0.5 + 3e4 / (2 * clock)), rtol=1e-4)
    assert np.allclose(parts.holds[low], noise_gain * channel.hold_density(
        0.0, 27.0, 50.0, 50.0, clock=clock), rtol=1e-4)
    assert parts.resistors[0] == pytest.approx(
        4 * 1.380649e-23 * 300.15 * (500e3 + 500e3 ** 2 / 50e6), rel=1e-12)


# ----------------------------------------------------------------------------
#  Loop benches
# ----------------------------------------------------------------------------

def test_loop_tables_give_the_noise_bandwidths(tmp_path):
    for name in ("autozero_loop", "nulling_loop"):
        (tmp_path / f"{name}.txt").write_text((MODEL / f"{name}.txt").read_text())
    loops = read_loops(tmp_path)
    assert abs(loops.phi1[0]) == pytest.approx(5000, rel=1e-3)
    assert abs(loops.phi2[0]) == pytest.approx(2500, rel=1e-3)
    grid = 10 ** np.arange(-1, 7.0001, 0.05)
    white = np.full(grid.shape, 1e-15)
    folding = loop_folding(grid, white, white, loops)
    # one pole at 3 Hz times 5000 and 2500: closed loops of 15 and 7.5 kHz
    assert folding.phi1_bandwidth == pytest.approx(math.pi / 2 * 15e3, rel=0.03)
    assert folding.phi2_bandwidth == pytest.approx(math.pi / 2 * 7.5e3, rel=0.03)
    assert folding.nulling_phi2 == pytest.approx(1e-15, rel=1e-9)


def test_positive_loop_fails(tmp_path):
    (tmp_path / "autozero_loop.txt").write_text((MODEL / "autozero_loop.txt").read_text())
    (tmp_path / "nulling_loop.txt").write_text((MODEL / "nulling_loop_positive.txt").read_text())
    with pytest.raises(channel.ModelError):
        read_loops(tmp_path)


def test_missing_loop_table_fails(tmp_path):
    (tmp_path / "autozero_loop.txt").write_text((MODEL / "autozero_loop.txt").read_text())
    with pytest.raises(SimulationError):
        read_loops(tmp_path)
