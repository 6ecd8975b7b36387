# ============================================================================
#  channel.py              channel model: gain, offset and noise
# ============================================================================
"""Model of the readout channel, written from its block figures.

Signs follow the schematic: the main amplifier gives
``out1 = A_m (inp - inn) + A_x (auxp - auxn)`` and the nulling amplifier
``auxp = A_n (inp - inn)`` in phi2, so the first stage sees the composite
gain ``A_m + A_x A_n = A_m (1 + A_n / alpha)`` with ``alpha = A_m / A_x``.

Noise folding
-------------
White noise of one-sided density S and noise bandwidth B_n has the variance
``sigma^2 = S B_n``.  Sampled at f_s = 1/T, with B_n well above f_s/2 so
that the samples are uncorrelated, and held for a time T_h in each period,
it is a train of pulses of width T_h with independent heights.  The
two-sided density of such a train is ``sigma^2 |P(f)|^2 / T`` with
``|P(f)| = T_h sinc(f T_h)``, so the one-sided baseband density is

    S_held(f) = 2 S B_n (T_h/T)^2 / f_s * sinc^2(f T_h)

For a hold of the whole period this is ``S (2 B_n / f_s) sinc^2(f / f_s)``.

The nulling amplifier's noise reaches the channel input in three parts.  In
phi2 its own noise passes continuously for half of each period (density
S/2).  In phi1 the main amplifier holds the correction left at the end of
phi2, a sample of that noise held for half a period through the phi2 loop's
bandwidth B_2.  Its own autozero in phi1 samples its noise onto AZN through
the phi1 loop's bandwidth B_1, and that sample stands for a whole period.
The samples are taken half a period apart, while each loop settles in a few
microseconds, so the three parts are treated as uncorrelated.  The white
density W of the nulling amplifier is therefore multiplied, in power, by

    F^2 = 1/2 + (W_2/W) B_2 / (2 f_s) + (W_1/W) 2 B_1 / f_s

where B_1 and B_2 are the noise bandwidths of the two loops' closed-loop
responses, taken from the loop benches.  W is the floor of the amplifier's
own density.  A sample also holds the flicker noise that the loop passes
above half the clock frequency, where the correlated sample no longer
removes it, so each sample term takes W_k, the mean density over those
frequencies weighted by that loop's |H|^2, in place of W.  The main
amplifier's white noise is nulled in phi2 and passes in phi1, with the held
phi2 correction added: ``W_m / 2 + W_m2 B_2 / (2 f_s)``.  Flicker noise of
either amplifier is removed by the correlated sample, which leaves
``4 sin^2(pi f delay)`` of it for a correction that is ``delay`` old.

Each of the four holds samples kT/C.  The AZP and AZN samples offset the
nulling amplifier by kT/C over its alpha, and the correction it leaves on
AUXP stands for a whole period.  The AUXP and AUXN samples offset the main
amplifier by kT/C over its alpha while phi1 holds them, half a period.

The phase gaps, the main amplifier's white noise left in phi2 above the
nulling loop's bandwidth (about 5 % more of its density) and the correlation
between the samples are not modelled.
"""

import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
CLOCK_FREQUENCY = 14.28e3          # Hz, NCLK
SENSITIVITY = 7.92e-3              # V/K, six diodes at -1.32 mV/K
BAND = (1.0, 1000.0)               # Hz, noise and resolution band
ROW_FREQUENCY = 100.0              # Hz, gain row
HOLD_CAPACITANCE = 2.5e-12         # F, each of the four holds

# offset budget terms of the architecture, section 4, three sigma, input-referred
HOLD_CHARGE_UV = 30.0              # hold-switch charge mismatch over alpha
CHARGE_SHARING_UV = 25.0           # nulling output node at each phase edge
SECOND_STAGE_UV = 30.0             # second-stage offset over 96
DIVIDER_UV = 10.0                  # divider ratio mismatch times common mode
DAC_MISMATCH = 0.04                # source and sink difference, three sigma
DAC_CURRENT = 0.1e-6               # A, string source and sink


# numpy 1.x names the trapezoid rule trapz
integrate = getattr(np, "trapezoid", None) or np.trapz


class ModelError(ValueError):
    """A model parameter is out of the range the equations hold for."""


# ----------------------------------------------------------------------------
#  Amplifiers
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Amplifier:
    """Open-loop gain as a DC gain (with its sign) and real poles in Hz."""
    dc_gain: float
    poles: tuple

    def response(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        gain = np.full(frequency.shape, self.dc_gain, dtype=complex)
        for pole in self.poles:
            gain = gain / (1 + 1j * frequency / pole)
        return gain


def fit_amplifier(frequency, gain, second_pole=True, lag_target=45.0):
    """Fit a DC gain and one or two poles to a simulated open-loop response.

    The first pole comes from the point whose phase lag is nearest
    lag_target, and the second from the excess phase at the unity-gain
    frequency.  The sign of the DC gain is that of the real part where the
    gain peaks, which for the nulling amplifier is above the few hertz where
    the leakage of its open AZN switch closes its own loop.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(frequency) < 3 or len(frequency) != len(gain):
        raise ModelError("too few points to fit an amplifier")
    peak = gain[int(np.argmax(np.abs(gain)))]
    if abs(peak.real) < abs(peak.imag):
        raise ModelError("the response has no flat part near DC")
    sign = 1.0 if peak.real > 0 else -1.0
    lag = -np.degrees(np.angle(sign * gain))
    usable = (lag > 5) & (lag < 85)
    if not np.any(usable):
        raise ModelError("no point with a phase lag between 5 and 85 deg")
    index = int(np.argmin(np.where(usable, np.abs(lag - lag_target), np.inf)))
    pole = frequency[index] / math.tan(math.radians(lag[index]))
    dc_gain = sign * abs(gain[index]) * math.hypot(1, frequency[index] / pole)
    poles = (pole,)

    if second_pole:
        magnitude = np.abs(gain)
        above = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
        if len(above) == 0:
            raise ModelError("the gain never falls below 1")
        unity = frequency[above[0]]
        excess = math.radians(lag[above[0]]) - math.atan(unity / pole)
        if excess > math.radians(1):
            poles = (pole, unity / math.tan(excess))
    return Amplifier(dc_gain, poles)


def db(value):
    return 20 * np.log10(np.abs(value))


# ----------------------------------------------------------------------------
#  Gain
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Network:
    """Passive parts of the channel, in ohms and farads."""
    r1: float
    r2: float
    c2: float
    r3: float
    r4: float
    c4: float
    r3_reference: float
    r4_reference: float
    c4_reference: float
    string: float

    def feedback(self, frequency):
        return self.r2 / (1 + 2j * math.pi * np.asarray(frequency) * self.r2 * self.c2)

    def stage2_feedback(self, frequency):
        return self.r4 / (1 + 2j * math.pi * np.asarray(frequency) * self.r4 * self.c4)

    def reference_leg(self, frequency):
        return self.r4_reference / (
            1 + 2j * math.pi * np.asarray(frequency) * self.r4_reference * self.c4_reference)


def ideal_gain(network):
    """(R4/R3)(1 + R2/R1)."""
    return network.r4 / network.r3 * (1 + network.r2 / network.r1)


def composite_gain(main, nulling, alpha, frequency):
    """First-stage amplifier with its nulling path, A_m (1 + A_n / alpha)."""
    return main.response(frequency) * (1 + nulling.response(frequency) / alpha)


def first_stage_gain(network, amplifier_gain, frequency):
    """OUT1 over ACT with TAP still: -(Z2/R1) / (1 + (1 + Z2/R1) / A)."""
    ratio = network.feedback(frequency) / network.r1
    return -ratio / (1 + (1 + ratio) / amplifier_gain)


def second_stage_gain(network, stage2, frequency, stage1):
    """OUT over ACT, given OUT1 = stage1 * ACT.

    With b = R3/(R3 + Z4) and the reference leg k = Z4'/(R3' + Z4'),
    OUT = A2 / (1 + A2 b) * (k ACT - (1 - b) OUT1).
    """
    z4 = network.stage2_feedback(frequency)
    feedback = network.r3 / (network.r3 + z4)
    leg = network.reference_leg(frequency)
    reference = leg / (network.r3_reference + leg)
    gain = stage2.response(frequency)
    return gain / (1 + gain * feedback) * (reference - (1 - feedback) * stage1)


def input_divider(network, frequency):
    """ACT over the source in series with the string, loaded by R1 and the reference leg."""
    leg = network.r3_reference + network.reference_leg(frequency)
    load = 1 / (1 / network.r1 + 1 / leg)
    return load / (load + network.string)


def channel_gain(network, main, nulling, alpha, stage2, frequency=ROW_FREQUENCY):
    """OUT over the source in series with the active string."""
    stage1 = first_stage_gain(network, composite_gain(main, nulling, alpha, frequency), frequency)
    return input_divider(network, frequency) * second_stage_gain(network, stage2, frequency, stage1)


# ----------------------------------------------------------------------------
#  Residual offset
# ----------------------------------------------------------------------------

def nulling_loop_gain(nulling, alpha):
    """DC gain A_n' of the nulling loop, A_n / alpha."""
    return nulling.dc_gain / alpha


def ctaz_residual(main_offset, nulling_offset, loop_gain):
    """(V_osm + V_osn) / A_n', in the unit of the offsets."""
    if loop_gain <= 0:
        raise ModelError(f"nulling loop gain {loop_gain:g} is not negative feedback")
    return (main_offset + nulling_offset) / loop_gain


def residual_offset_uv(main_offset, nulling_offset, loop_gain, string_resistance):
    """Three-sigma residual offset, uV: the CTAZ term plus the budget's other terms.

    The DAC term is the budget's source and sink difference through the
    simulated string resistance.
    """
    ctaz = abs(ctaz_residual(main_offset, nulling_offset, loop_gain)) * 1e6
    dac = DAC_MISMATCH * DAC_CURRENT * string_resistance * 1e6
    return ctaz + HOLD_CHARGE_UV + CHARGE_SHARING_UV + SECOND_STAGE_UV + dac + DIVIDER_UV


# ----------------------------------------------------------------------------
#  Noise
# ----------------------------------------------------------------------------

def thermal_density(resistance, temperature_c):
    """One-sided thermal noise density, V^2/Hz."""
    return 4 * BOLTZMANN * (temperature_c + 273.15) * resistance


def noise_bandwidth(frequency, transfer, top=math.inf):
    """Integral of |H|^2 over frequency up to top, for a transfer of unity in band."""
    frequency = np.asarray(frequency, dtype=float)
    inside = frequency <= top
    return float(integrate(np.abs(np.asarray(transfer)[inside]) ** 2, frequency[inside]))


def closed_loop(loop_gain):
    """L / (1 + L)."""
    return loop_gain / (1 + loop_gain)


def sampled_density(variance, frequency, hold_share=1.0, clock=CLOCK_FREQUENCY):
    """Baseband density of uncorrelated samples of a variance, each held for hold_share of a period."""
    hold = hold_share / clock
    return 2 * variance * hold ** 2 * clock * np.sinc(np.asarray(frequency) * hold) ** 2


def held_density(density, bandwidth, frequency, hold_share=1.0, clock=CLOCK_FREQUENCY):
    """Baseband density of white noise sampled at clock and held for hold_share of a period."""
    return sampled_density(density * bandwidth, frequency, hold_share, clock)


def correlated_residue(frequency, delay):
    """Share of a slow noise left by subtracting a sample that is delay old."""
    return 4 * np.sin(math.pi * np.asarray(frequency) * delay) ** 2


def white_level(frequency, density, low=1e3, high=1e6):
    """Lowest density between low and high, taken as the white floor (V^2/Hz)."""
    frequency = np.asarray(frequency)
    inside = (frequency >= low) & (frequency <= high)
    if not np.any(inside):
        raise ModelError(f"no noise point between {low:g} and {high:g} Hz")
    return float(np.min(np.asarray(density)[inside]))


def unity_frequency(frequency, loop_gain):
    """First frequency at which a loop gain falls below 1."""
    below = np.flatnonzero(np.abs(np.asarray(loop_gain)) < 1)
    if len(below) == 0 or below[0] == 0:
        raise ModelError("the loop gain does not fall through 1 on its grid")
    return float(np.asarray(frequency)[below[0]])


def folding_density(frequency, density, loop_frequency, loop_transfer, top,
                    clock=CLOCK_FREQUENCY):
    """Mean of a density from half the clock frequency to top, weighted by a loop's |H|^2 (V^2/Hz).

    The loop's closed-loop response is interpolated onto the density's grid
    in log frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    loop_frequency = np.asarray(loop_frequency, dtype=float)
    if frequency[-1] < top or loop_frequency[-1] < top or top <= clock / 2:
        raise ModelError("the noise or loop grid ends below the folding band")
    power = np.interp(np.log(frequency), np.log(loop_frequency),
                      np.abs(np.asarray(loop_transfer)) ** 2)
    above = (frequency >= clock / 2) & (frequency <= top)
    weight = integrate(power[above], frequency[above])
    if not weight > 0:
        raise ModelError("the loop passes nothing above half the clock frequency")
    return float(integrate(density[above] * power[above], frequency[above]) / weight)


@dataclass(frozen=True)
class Folding:
    """Noise bandwidths of the two loops (Hz) and the densities that their samples hold (V^2/Hz)."""
    phi1_bandwidth: float
    phi2_bandwidth: float
    nulling_phi1: float
    nulling_phi2: float
    main_phi2: float


def folding_factor(folding, nulling_white, clock=CLOCK_FREQUENCY):
    """Amplitude factor F on the nulling amplifier's white noise (module docstring)."""
    return math.sqrt(0.5 + folding.nulling_phi2 / nulling_white * folding.phi2_bandwidth / (2 * clock)
                     + folding.nulling_phi1 / nulling_white * 2 * folding.phi1_bandwidth / clock)


def hold_density(frequency, temperature_c, main_alpha, nulling_alpha,
                 capacitance=HOLD_CAPACITANCE, clock=CLOCK_FREQUENCY):
    """kT/C of the four holds, referred to the amplifiers' inputs (V^2/Hz)."""
    ktc = BOLTZMANN * (temperature_c + 273.15) / capacitance
    return (2 * sampled_density(ktc / nulling_alpha ** 2, frequency, 1.0, clock)
            + 2 * sampled_density(ktc / main_alpha ** 2, frequency, 0.5, clock))


@dataclass(frozen=True)
class NoiseParts:
    """Input-referred densities, V^2/Hz, each on the same frequency grid."""
    frequency: np.ndarray
    resistors: np.ndarray
    main: np.ndarray
    nulling: np.ndarray
    holds: np.ndarray
    second_stage: np.ndarray
    tap: np.ndarray
    strings: np.ndarray

    @property
    def total(self):
        return (self.resistors + self.main + self.nulling + self.holds + self.second_stage
                + self.tap + self.strings)


def noise_gain(network, frequency):
    """|(1 + Z2/R1) / (Z2/R1)|^2, from the main amplifier's input to ACT."""
    ratio = network.feedback(np.asarray(frequency, dtype=float)) / network.r1
    return np.abs((1 + ratio) / ratio) ** 2


def nulling_noise(frequency, density, folding, clock=CLOCK_FREQUENCY):
    """Nulling amplifier's own density after the autozero, at its input (V^2/Hz)."""
    period = 1 / clock
    white = white_level(frequency, density)
    flicker = np.clip(density - white, 0, None)
    return (white * 0.5
            + held_density(folding.nulling_phi2, folding.phi2_bandwidth, frequency, 0.5, clock)
            + held_density(folding.nulling_phi1, folding.phi1_bandwidth, frequency, 1.0, clock)
            + flicker * correlated_residue(frequency, period / math.sqrt(6)))


def main_noise(frequency, density, folding, clock=CLOCK_FREQUENCY):
    """Main amplifier's own density as the clocked channel passes it, at its input (V^2/Hz)."""
    period = 1 / clock
    white = white_level(frequency, density)
    flicker = np.clip(density - white, 0, None)
    return (white * 0.5
            + held_density(folding.main_phi2, folding.phi2_bandwidth, frequency, 0.5, clock)
            + 0.5 * flicker * correlated_residue(frequency, period / (2 * math.sqrt(3))))


def input_noise(frequency, network, temperature_c, main_density, nulling_density, folding,
                alphas, stage1_gain, stage2_density, tap_density, string_density,
                clock=CLOCK_FREQUENCY):
    """Input-referred noise of the channel in its parts, from block densities in V^2/Hz.

    main_density and nulling_density are the amplifiers' own input noise,
    alphas the main and nulling amplifiers' alpha, stage2_density is
    referred to the second stage's input, tap_density is the noise of the
    DAC path to the main amplifier's non-inverting input and string_density
    that of both detector strings.
    """
    frequency = np.asarray(frequency, dtype=float)
    resistors = (thermal_density(network.r1, temperature_c)
                 + thermal_density(network.r1 ** 2 / network.r2, temperature_c))
    gain = noise_gain(network, frequency)
    main = gain * main_noise(frequency, main_density, folding, clock)
    nulling = gain * nulling_noise(frequency, nulling_density, folding, clock)
    holds = gain * hold_density(frequency, temperature_c, *alphas, clock=clock)
    second = stage2_density / np.abs(stage1_gain) ** 2
    return NoiseParts(frequency, np.full(frequency.shape, resistors), main, nulling, holds, second,
                      np.asarray(tap_density, dtype=float), np.asarray(string_density, dtype=float))


def band_power(frequency, density, band=BAND):
    """Integral of a density over the band (V^2), on a fine grid interpolated in log-log."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    # ngspice's decade grid may end a rounding error short of the band
    if frequency[0] > band[0] * (1 + 1e-9) or frequency[-1] < band[1] * (1 - 1e-9):
        raise ModelError(f"noise grid {frequency[0]:g} to {frequency[-1]:g} Hz misses the band")
    if np.any(density <= 0):
        raise ModelError("noise density is not positive")
    grid = np.linspace(band[0], band[1], 20000)
    fine = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))
    return float(integrate(fine, grid))


def average_density(frequency, density, band=BAND):
    """rms density over the band, V/rtHz."""
    return math.sqrt(band_power(frequency, density, band) / (band[1] - band[0]))


def resolution_mk(frequency, density, band=BAND, sensitivity=SENSITIVITY):
    """Temperature resolution: rms input noise over the band over 7.92 mV/K, in mK."""
    return math.sqrt(band_power(frequency, density, band)) / sensitivity * 1e3
