# ============================================================================
#  model_bench.py          model bench: block runs, model and transistors
# ============================================================================
"""Print the channel model's figures at one corner beside the transistors' gain."""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import channel
from .ngspice import ROOT, SimulationError, assemble, read_phasors, read_spectrum, run

BLOCK_RESPONSES = ROOT / "benches/model/blocks_ac.sp"
BLOCK_NOISE = ROOT / "benches/model/blocks_noise.sp"
CHANNEL_AC = ROOT / "benches/ac.sp"
AUTOZERO_LOOP = ROOT / "benches/loop_autozero.sp"
NULLING_LOOP = ROOT / "benches/loop_nulling.sp"

# The nulling amplifier's pole is fitted where its lag is near 70 deg, above
# the few hertz where the leakage of its open AZN switch closes its own loop.
NULLING_LAG = 70.0
MAIN_OFFSET_RANGE = 15e-3          # V, correction range of the architecture, section 3
TAIL = 100.0                       # noise bandwidth integrated to this times the unity-gain frequency


@dataclass(frozen=True)
class Blocks:
    """Block figures at one corner, fitted, with the responses the noise needs."""
    network: channel.Network
    main: channel.Amplifier
    nulling: channel.Amplifier
    alpha: float
    stage2: channel.Amplifier
    frequency: np.ndarray
    tap: np.ndarray
    main_offset: float
    nulling_offset: float
    nulling_alpha: float


@dataclass(frozen=True)
class Loops:
    """Return ratios of the phi1 (autozero) and phi2 (nulling) loops, from the loop benches."""
    phi1_frequency: np.ndarray
    phi1: np.ndarray
    phi2_frequency: np.ndarray
    phi2: np.ndarray


def at(frequency, values, point):
    """Value of a response at one frequency, interpolated in log frequency."""
    logf = np.log(frequency)
    return np.interp(math.log(point), logf, values.real) + 1j * np.interp(math.log(point), logf,
                                                                         values.imag)


def capacitance(impedance, frequency):
    """C of an R || C impedance, from its admittance."""
    return (1 / impedance).imag / (2 * math.pi * frequency)


# ----------------------------------------------------------------------------
#  Block figures
# ----------------------------------------------------------------------------

def read_blocks(folder, figures):
    """Fit the block responses that blocks_ac.sp left in folder."""
    folder = Path(folder)
    row = channel.ROW_FREQUENCY

    # first stage, AC on ACT, then on AUXP
    frequency, first = read_phasors(folder / "first_stage.txt", ["in", "fb", "out", "i"])
    z1 = (first["in"] - first["fb"]) / -first["i"]
    z2 = (first["fb"] - first["out"]) / -first["i"]
    main_gain = first["out"] / -first["fb"]
    aux_frequency, aux = read_phasors(folder / "main_aux.txt", ["in", "fb", "out"])
    same_grid(frequency, aux_frequency)
    aux_gain = (aux["out"] + main_gain * aux["fb"]) / aux["in"]
    alpha = (main_gain / aux_gain)[0].real

    # second stage, AC on its input, then on its reference
    stage2_frequency, stage2 = read_phasors(folder / "second_stage.txt",
                                            ["in", "inn", "inp", "out", "i"])
    same_grid(frequency, stage2_frequency)
    z3 = (stage2["in"] - stage2["inn"]) / -stage2["i"]
    z4 = (stage2["inn"] - stage2["out"]) / -stage2["i"]
    stage2_gain = stage2["out"] / (stage2["inp"] - stage2["inn"])
    leg_frequency, leg = read_phasors(folder / "reference_divider.txt", ["in", "inp", "mid", "i"])
    same_grid(frequency, leg_frequency)
    z3_reference = (leg["in"] - leg["inp"]) / -leg["i"]
    z4_reference = (leg["inp"] - leg["mid"]) / -leg["i"]

    # nulling amplifier, AC on its input, then on its own aux input
    null_frequency, null = read_phasors(folder / "nulling_amp.txt", ["in", "out"])
    same_grid(frequency, null_frequency)
    nulling_gain = null["out"] / null["in"]
    az_frequency, az = read_phasors(folder / "nulling_aux.txt", ["in", "out"])
    same_grid(frequency, az_frequency)
    own_aux_gain = az["out"] / az["in"]

    string_frequency, string = read_phasors(folder / "string.txt", ["z"])
    same_grid(frequency, string_frequency)
    tap_frequency, tap = read_phasors(folder / "tap.txt", ["z"])
    same_grid(frequency, tap_frequency)

    network = channel.Network(
        r1=z1[0].real, r2=z2[0].real, c2=capacitance(at(frequency, z2, row), row),
        r3=z3[0].real, r4=z4[0].real, c4=capacitance(at(frequency, z4, row), row),
        r3_reference=z3_reference[0].real, r4_reference=z4_reference[0].real,
        c4_reference=capacitance(at(frequency, z4_reference, row), row),
        string=string["z"][0].real)
    main = channel.fit_amplifier(frequency, main_gain)
    nulling = channel.fit_amplifier(frequency, nulling_gain, second_pole=False,
                                    lag_target=NULLING_LAG)
    stage2_amplifier = channel.fit_amplifier(frequency, stage2_gain)

    # offsets from the operating point
    nulling_alpha = abs(at(frequency, nulling_gain, row) / at(frequency, own_aux_gain, row))
    main_offset = figure(figures, "stage1_out_dc_v") / (1 + network.r2 / network.r1)
    nulling_offset = figure(figures, "null_hold_v") / nulling_alpha

    return Blocks(network, main, nulling, alpha, stage2_amplifier, frequency, tap=tap["z"],
                  main_offset=main_offset, nulling_offset=nulling_offset,
                  nulling_alpha=nulling_alpha)


def same_grid(reference, frequency):
    if len(reference) != len(frequency) or not np.allclose(reference, frequency, rtol=1e-6):
        raise SimulationError("block tables differ in their frequency grids")


def figure(figures, name):
    if name not in figures:
        raise SimulationError(f"no figure {name} in the log")
    value = figures[name]
    if not math.isfinite(value):
        raise SimulationError(f"figure {name} is not finite")
    return value


# ----------------------------------------------------------------------------
#  Loops
# ----------------------------------------------------------------------------

def read_loops(folder):
    """Return ratios that loop_autozero.sp and loop_nulling.sp left in folder.

    Both decks define the ratio so that negative feedback is positive at DC.
    """
    folder = Path(folder)
    tables = []
    for name in ("autozero_loop", "nulling_loop"):
        frequency, table = read_phasors(folder / f"{name}.txt", ["loop"])
        if table["loop"][0].real <= 0:
            raise channel.ModelError(f"{name}: the loop is not negative feedback at DC")
        tables += [frequency, table["loop"]]
    return Loops(*tables)


def run_loops(folder, header, netlist):
    """Run both loop benches at the corner; each must reach its phase margin."""
    for deck, name in ((AUTOZERO_LOOP, "autozero_loop"), (NULLING_LOOP, "nulling_loop")):
        figures = run(assemble(deck, header, netlist), folder, name, None)
        figure(figures, "pm_deg")
    return read_loops(folder)


# ----------------------------------------------------------------------------
#  Noise
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class BlockNoise:
    """Block densities on the noise grid (V^2/Hz) and what the model makes of them."""
    frequency: np.ndarray
    main: np.ndarray
    nulling: np.ndarray
    folding: channel.Folding
    parts: channel.NoiseParts

    @property
    def nulling_white(self):
        return channel.white_level(self.frequency, self.nulling)

    @property
    def folding_factor(self):
        return channel.folding_factor(self.folding, self.nulling_white)


def loop_folding(frequency, main, nulling, loops):
    """Noise bandwidths of the two loops and the densities that their samples hold.

    The aux gate's capacitance leaves about 2 % of the nulling loop's return
    ratio above a few megahertz, a passive path that carries no amplifier
    noise, so each loop is integrated to TAIL times its unity-gain frequency,
    where a one-pole tail would leave under 1 % of the bandwidth.
    """
    phi1 = channel.closed_loop(loops.phi1)
    phi2 = channel.closed_loop(loops.phi2)
    top1 = TAIL * channel.unity_frequency(loops.phi1_frequency, loops.phi1)
    top2 = TAIL * channel.unity_frequency(loops.phi2_frequency, loops.phi2)
    return channel.Folding(
        phi1_bandwidth=channel.noise_bandwidth(loops.phi1_frequency, phi1, top1),
        phi2_bandwidth=channel.noise_bandwidth(loops.phi2_frequency, phi2, top2),
        nulling_phi1=channel.folding_density(frequency, nulling, loops.phi1_frequency, phi1, top1),
        nulling_phi2=channel.folding_density(frequency, nulling, loops.phi2_frequency, phi2, top2),
        main_phi2=channel.folding_density(frequency, main, loops.phi2_frequency, phi2, top2))


def read_noise(folder, blocks, loops, temperature_c):
    """Input noise parts of the model from the block spectra in folder."""
    folder = Path(folder)
    frequency, main = read_spectrum(folder / "main_noise.txt", "inoise_spectrum")
    spectra = {}
    for name, column in (("nulling_noise", "inoise_spectrum"),
                         ("second_stage_noise", "inoise_spectrum"),
                         ("string_noise", "onoise_spectrum")):
        grid, density = read_spectrum(folder / f"{name}.txt", column)
        same_grid(frequency, grid)
        spectra[name] = density
    main = main ** 2
    nulling = spectra["nulling_noise"] ** 2
    folding = loop_folding(frequency, main, nulling, loops)

    # The DAC path to the main amplifier's gate carries no current, so its
    # noise is taken as the thermal noise of its resistance.
    tap_resistance = np.interp(np.log(frequency), np.log(blocks.frequency), blocks.tap.real)
    tap = channel.thermal_density(tap_resistance, temperature_c)

    amplifier = channel.composite_gain(blocks.main, blocks.nulling, blocks.alpha, frequency)
    stage1 = channel.first_stage_gain(blocks.network, amplifier, frequency)
    parts = channel.input_noise(
        frequency, blocks.network, temperature_c, main, nulling, folding,
        (blocks.alpha, blocks.nulling_alpha), stage1, spectra["second_stage_noise"] ** 2,
        tap, 2 * spectra["string_noise"] ** 2)
    return BlockNoise(frequency, main, nulling, folding, parts)


def model_blocks(folder, header, netlist, temperature_c):
    """Block runs, loop runs and the model's noise at one corner."""
    figures = run(assemble(BLOCK_RESPONSES, header, netlist), folder, "blocks_ac", "blocks_done")
    blocks = read_blocks(folder, figures)
    run(assemble(BLOCK_NOISE, header, netlist), folder, "blocks_noise", "noise_done")
    loops = run_loops(folder, header, netlist)
    return blocks, read_noise(folder, blocks, loops, temperature_c)


# ----------------------------------------------------------------------------
#  Bench
# ----------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set")
    return value


def bench_setting():
    """Run folder, corner header, netlist and temperature that signoff gives a command bench."""
    folder = Path(environment("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    return (folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
            float(environment("SIGNOFF_TEMP")))


def main():
    folder, header, netlist, temperature_c = bench_setting()

    # block and loop runs
    blocks, noise = model_blocks(folder, header, netlist, temperature_c)
    parts = noise.parts

    # channel on transistors, the gain row's own deck
    channel_figures = run(assemble(CHANNEL_AC, header, netlist), folder, "channel_ac", None)
    transistor_db = figure(channel_figures, "gain_db")

    # model
    model = channel.channel_gain(blocks.network, blocks.main, blocks.nulling, blocks.alpha,
                                 blocks.stage2)
    model_db = float(channel.db(model))
    ideal_db = float(channel.db(channel.ideal_gain(blocks.network)))
    loop_gain = channel.nulling_loop_gain(blocks.nulling, blocks.alpha)
    ctaz = channel.ctaz_residual(MAIN_OFFSET_RANGE, abs(blocks.nulling_offset), loop_gain)
    residual = channel.residual_offset_uv(MAIN_OFFSET_RANGE, abs(blocks.nulling_offset), loop_gain,
                                          blocks.network.string)
    total = parts.total
    network = blocks.network

    print(f"gain_error_db = {model_db - transistor_db:.4f}")
    print(f"resolution_mk = {channel.resolution_mk(parts.frequency, total):.4f}")
    print(f"model_gain_db = {model_db:.4f}")
    print(f"transistor_gain_db = {transistor_db:.4f}")
    print(f"ideal_gain_db = {ideal_db:.4f}")
    print(f"model_shortfall_db = {model_db - ideal_db:.4f}")
    print(f"r1_kohm = {network.r1 / 1e3:.3f}")
    print(f"r2_mohm = {network.r2 / 1e6:.4f}")
    print(f"c2_pf = {network.c2 * 1e12:.4f}")
    print(f"r3_kohm = {network.r3 / 1e3:.3f}")
    print(f"r4_mohm = {network.r4 / 1e6:.4f}")
    print(f"c4_pf = {network.c4 * 1e12:.4f}")
    print(f"string_kohm = {network.string / 1e3:.4f}")
    print(f"tap_kohm = {blocks.tap[0].real / 1e3:.3f}")
    print(f"main_dc_gain_db = {channel.db(blocks.main.dc_gain):.2f}")
    print(f"main_pole_hz = {blocks.main.poles[0]:.4g}")
    print(f"alpha = {blocks.alpha:.3f}")
    print(f"nulling_dc_gain_db = {channel.db(blocks.nulling.dc_gain):.2f}")
    print(f"nulling_pole_hz = {blocks.nulling.poles[0]:.4g}")
    print(f"stage2_dc_gain_db = {channel.db(blocks.stage2.dc_gain):.2f}")
    print(f"stage2_pole_hz = {blocks.stage2.poles[0]:.4g}")
    print(f"nulling_loop_gain_db = {channel.db(loop_gain):.2f}")
    print(f"main_offset_uv = {blocks.main_offset * 1e6:.3f}")
    print(f"nulling_offset_uv = {blocks.nulling_offset * 1e6:.3f}")
    print(f"ctaz_residual_uv = {ctaz * 1e6:.3f}")
    print(f"residual_offset_uv = {residual:.2f}")
    print(f"phi1_bandwidth_khz = {noise.folding.phi1_bandwidth / 1e3:.3f}")
    print(f"phi2_bandwidth_khz = {noise.folding.phi2_bandwidth / 1e3:.3f}")
    print(f"folding_factor = {noise.folding_factor:.4f}")
    print(f"nulling_white_nv = {math.sqrt(noise.nulling_white) * 1e9:.2f}")
    print(f"input_noise_nv = {channel.average_density(parts.frequency, total) * 1e9:.2f}")
    for name in ("resistors", "main", "nulling", "holds", "second_stage", "tap", "strings"):
        share = channel.average_density(parts.frequency, getattr(parts, name)) * 1e9
        print(f"input_noise_{name}_nv = {share:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, channel.ModelError, OSError, ValueError) as error:
        sys.exit(f"model_bench: {error}")
