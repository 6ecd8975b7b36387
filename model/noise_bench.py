# ============================================================================
#  noise_bench.py          clocked noise estimate from the frozen .noise
# ============================================================================
"""Print the channel's input noise estimate at one corner, with the model's beside it.

The frozen-phi2 .noise run gives each device's contribution.  The nulling
amplifier's part is split into its white floor and the flicker above it.
The white floor is multiplied by F^2, the folding factor that the model
derives from the loop benches at the same corner, and the flicker by the
correlated-sample residue.  The main amplifier's part in the frozen phase is
nulled, so it is replaced by the model's law for its phi1 noise, and the
holds' kT/C is added.  R1 and R2, the strings and every other device pass
as the frozen run gives them.
"""

import math
import sys

import numpy as np

from . import channel
from .model_bench import bench_setting, figure, model_blocks
from .ngspice import ROOT, SimulationError, assemble, read_raw, run

NOISE_DECK = ROOT / "benches/noise.sp"

# instance of each part in benches/noise.sp; the rest are the other devices
PARTS = {
    "nulling": ("xchan", "xnull"),
    "main": ("xchan", "xmain"),
    "resistors": ("xchan", "xfb"),
    "dac": ("xchan", "xdac"),
    "second_stage": ("xchan", "xstage2"),
    "strings": ("xact",),
    "blind_string": ("xblind",),
}
PRINTED = ("nulling", "resistors", "main", "holds", "dac", "second_stage", "strings", "other")
MODEL_PARTS = {"nulling": "nulling", "resistors": "resistors", "main": "main", "holds": "holds",
               "dac": "tap", "second_stage": "second_stage", "strings": "strings"}
PREFIX = "onoise_"
SUM_TOLERANCE = 0.01               # device powers against the total, at every point


# ----------------------------------------------------------------------------
#  Frozen spectra by part
# ----------------------------------------------------------------------------

def device_totals(names):
    """Device names whose spectra are totals, not the parts under a device's name."""
    known = set(names)
    devices = []
    for name in names:
        pieces = name.split("_")
        if not any("_".join(pieces[:cut]) in known for cut in range(1, len(pieces))):
            devices.append(name)
    return devices


def part_of(device):
    """Part of the channel a device belongs to, from its instance path."""
    path = tuple(device.split(".")[1:-1])
    for part, instance in PARTS.items():
        if path[:len(instance)] == instance:
            return "strings" if part == "blind_string" else part
    return "other"


def frozen_parts(pairs):
    """Frequency and input-referred power density of each part (V^2/Hz), from
    the (name, values) pairs of the frozen run's spectra."""
    vectors = {}
    repeated = set()
    for name, values in pairs:
        if name in vectors:
            repeated.add(name)
        vectors[name] = values
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in vectors or name in repeated:
            raise SimulationError(f"the noise spectra have no single {name}")
    frequency = vectors["frequency"]
    output = vectors["onoise_spectrum"] ** 2
    if np.any(vectors["inoise_spectrum"] <= 0):
        raise SimulationError("the input noise spectrum is not positive")
    gain = output / vectors["inoise_spectrum"] ** 2

    names = [name[len(PREFIX):] for name in vectors
             if name.startswith(PREFIX) and name != "onoise_spectrum"]
    devices = device_totals(names)
    if not devices:
        raise SimulationError("the noise spectra hold no device")
    twice = [device for device in devices if PREFIX + device in repeated]
    if twice:
        raise SimulationError(f"device {twice[0]} appears more than once in the noise spectra")
    parts = {}
    for device in devices:
        part = part_of(device)
        parts[part] = parts.get(part, 0) + vectors[PREFIX + device] ** 2 / gain
    missing = [part for part in ("nulling", "main", "resistors") if part not in parts]
    if missing:
        raise SimulationError(f"no devices of {', '.join(missing)} in the noise spectra")
    total = sum(parts.values()) * gain
    if np.max(np.abs(total / output - 1)) > SUM_TOLERANCE:
        raise SimulationError("the device spectra do not add up to the output noise")
    return frequency, parts


# ----------------------------------------------------------------------------
#  Estimate
# ----------------------------------------------------------------------------

def on_grid(frequency, grid, density):
    """A density interpolated in log-log onto frequency."""
    return np.exp(np.interp(np.log(frequency), np.log(grid), np.log(density)))


def estimate(frequency, frozen, blocks, noise, temperature_c, clock=channel.CLOCK_FREQUENCY):
    """Clocked parts on the frozen grid (V^2/Hz), the folding factor and the
    nulling amplifier's white floor at the channel input."""
    period = 1 / clock
    block_nulling = on_grid(frequency, noise.frequency, noise.nulling)
    transfer = float(np.median(frozen["nulling"] / block_nulling))
    white = noise.nulling_white * transfer
    factor = noise.folding_factor
    flicker = np.clip(frozen["nulling"] - white, 0, None)

    gain = channel.noise_gain(blocks.network, frequency)
    main = on_grid(frequency, noise.frequency,
                   channel.main_noise(noise.frequency, noise.main, noise.folding, clock))
    parts = dict(frozen)
    parts["nulling"] = (white * factor ** 2
                        + flicker * channel.correlated_residue(frequency, period / math.sqrt(6)))
    parts["main"] = gain * main
    parts["holds"] = gain * channel.hold_density(frequency, temperature_c, blocks.alpha,
                                                 blocks.nulling_alpha, clock=clock)
    return parts, factor, white, transfer


def average_nv(frequency, density):
    return channel.average_density(frequency, density) * 1e9


# ----------------------------------------------------------------------------
#  Bench
# ----------------------------------------------------------------------------

def main():
    folder, header, netlist, temperature_c = bench_setting()

    # model at the corner, with the loop benches' bandwidths
    blocks, noise = model_blocks(folder, header, netlist, temperature_c)

    # frozen phi2 spectra
    figures = run(assemble(NOISE_DECK, header, netlist), folder, "noise", "noise_done")
    frequency, frozen = frozen_parts(read_raw(folder / "noise_spectra.raw"))
    parts, factor, white, transfer = estimate(frequency, frozen, blocks, noise, temperature_c)

    total = average_nv(frequency, sum(parts.values()))
    model = average_nv(noise.parts.frequency, noise.parts.total)
    print(f"noise_nv = {total:.2f}")
    print(f"model_noise_nv = {model:.2f}")
    print(f"model_ratio = {model / total:.4f}")
    print(f"frozen_noise_nv = {figure(figures, 'frozen_noise_nv'):.2f}")
    print(f"folding_factor = {factor:.4f}")
    print(f"phi1_bandwidth_khz = {noise.folding.phi1_bandwidth / 1e3:.3f}")
    print(f"phi2_bandwidth_khz = {noise.folding.phi2_bandwidth / 1e3:.3f}")
    print(f"nulling_white_nv = {math.sqrt(white) * 1e9:.2f}")
    print(f"nulling_transfer = {transfer:.4f}")
    for name in PRINTED:
        if name in frozen:
            print(f"frozen_{name}_nv = {average_nv(frequency, frozen[name]):.2f}")
        print(f"noise_{name}_nv = {average_nv(frequency, parts[name]):.2f}")
        if name in MODEL_PARTS:
            model_part = getattr(noise.parts, MODEL_PARTS[name])
            print(f"model_{name}_nv = {average_nv(noise.parts.frequency, model_part):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, channel.ModelError, OSError, ValueError) as error:
        sys.exit(f"noise_bench: {error}")
