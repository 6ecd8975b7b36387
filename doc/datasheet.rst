=========================================
Diode-detector readout macro, datasheet
=========================================

1. Description
==============

The readout is a hard macro on IHP SG13G2 for an uncooled thermal-imaging
sensor. It amplifies the difference between the sink ends of an active and a
blind string of six forward-biased detector diodes. Six diodes at
-1.32 mV/K give 7.92 mV/K, so a 0.1 K rise is 0.792 mV at the input. The
pedestal between the two strings is many times larger and is cancelled by a
7-bit resistor-string DAC in series with the blind input, whose code a
successive-approximation search finds with the shutter closed.

The first stage is a continuous-time auto-zero amplifier after the design of
*Uncooled diode infrared detector and design of its readout interface
circuit* (Infrared and Laser Engineering, vol. 42, no. 7), section 1.2 and
section 2.2.1. A main amplifier carries the signal, and a nulling amplifier
senses its inputs in phase phi2 and drives the main amplifier's auxiliary
input through 2.5 pF hold capacitors. In phi1 the nulling amplifier nulls its
own offset on its own auxiliary input. Both auxiliary pairs have 1/50 of their
main pair's transconductance (alpha = 50). The second stage has a gain of 20,
a first-order low-pass near 2 kHz, and drives the next stage's sampling load
about VMID.

The output is OUT = VMID + (R4/R3)(1 + R2/R1)(ACT - TAP) = VMID + 2020 (ACT -
TAP), where TAP is the DAC output. Code 64 is an exact zero.

2. Pins
=======

The macro pins are listed in the following table. Digital pins are 1.2 V
CMOS.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ACT, BLIND
     - input
     - sink ends of the active and blind strings, 0.8 to 1.6 V
   * - OUT
     - output
     - VMID + 2020 (ACT - TAP), into the next stage's sampling load
   * - VMID
     - input
     - next stage's midscale, VDD/2
   * - VREF
     - input
     - 1.2 V reference for the DAC step
   * - NCLK
     - input
     - 14.28 kHz nulling and search clock
   * - RST_N
     - input
     - asynchronous reset of the search logic, active low
   * - TRIM
     - input
     - a rising edge starts one search
   * - LOAD, CODE_IN[6:0]
     - input
     - a rising edge of LOAD copies CODE_IN into the DAC code
   * - CODE[6:0], DONE
     - output
     - DAC code and end of search
   * - VDD, VDDD, VSS
     - supply
     - 3.0 to 3.6 V, 1.08 to 1.32 V, ground

The hold nodes AZP, AZN, AUXP and AUXN are ports of the analog top level so
that testbenches can set their operating point. They are left open in the
macro.

3. Blocks
=========

The blocks are one SPICE file each under cells/, and are listed below with
the supply current measured in their own testbenches at the typical corner.

.. list-table::
   :header-rows: 1

   * - Block
     - Content
     - Current
   * - bias
     - weak-inversion beta multiplier on rppd with start-up, five 1 uA
       outputs, vaux = 1.2 V
     - 6.6 uA (startup, typical)
   * - main_amp
     - PMOS-input folded cascode, aux pair with split tails and a 2.45 M
       rppd source resistor, Miller output stage
     - 11.8 uA in the first cut; the second aux tail adds 0.6 uA (not
       measured alone)
   * - nulling_amp
     - PMOS-input folded cascode with 1:1 output mirrors, own aux pair,
       CMOS hold switches, four 2.5 pF holds; drawn in Magic (figure 1)
     - 5.9 uA in the first cut; the 1:1 mirrors and the output cascode's
       bias add about 2.5 uA (not measured alone)
   * - clock_phases
     - level shifters, freeze latch, non-overlapping phases with 74 to
       158 ns gaps (CI 327158b idle, fast to slow)
     - 0.15 uA
   * - second_stage
     - two-stage Miller amplifier, class-AB output, R3 = 500 k, R4 = 10 M,
       C4 = 8 pF and the matched reference divider
     - 10.4 uA
   * - pedestal_dac
     - 128 rhigh units of 3 k at 4 um, 0.1 uA string from a VREF loop,
       NMOS switch tree, half-step attach, level shifters
     - 1.4 uA
   * - trim_comparator
     - preamplifier, StrongARM latch, SR latch, level shifters; bias off
       while en is low
     - 1.0 uA enabled, under 1 nA idle
   * - trim_sar
     - SystemVerilog search logic on VDDD
     - logic supply

The block currents other than bias come from the blocks' own first-cut
testbenches with an ideal 1 uA bias input, and are not sign-off figures.

4. Electrical characteristics
=============================

The figures below come from the CI run of commit d0754f8 recorded in the
README. The nulling amplifier is simulated from its extracted layout
(capacitance only), the other blocks from their schematics with estimated
wire loads. The corners are typical (tt, 3.3 V, 27 C, common mode 1.2 V),
slow (ss, 3.0 V, -20 C, 1.6 V) and fast (ff, 3.6 V, 85 C, 0.8 V).

The characteristics are listed in the following table. Trim figures are for
pedestals of -18, +5 and +18 mV.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Value
     - Corner
   * - Closed-loop gain at 100 Hz
     - 64.8 to 66.8 dB
     - 66.03, 66.03, 66.00 dB
     - typical, slow, fast
   * - Input-referred offset before trim
     - +-200 uV
     - -1.4, -0.07, -0.13 uV
     - typical, slow, fast
   * - Offset, ten fixed-seed mismatch samples
     - +-200 uV
     - -74.9 to +45.2 uV
     - typical
   * - Supply current at 3.3 V, 27 C
     - 50 uA
     - 38.5 uA
     - typical
   * - Average input noise, 1 Hz to 1 kHz
     - 450 nV/rtHz
     - 255.9 nV/rtHz (.noise estimate)
     - typical
   * - Gain deviation over +-1 V of output
     - 1 %
     - 0.66 % (figure 2)
     - slow
   * - Output for a 100 uV, 100 Hz input sine
     - 195 to 218.8 mV
     - 200.5 mV
     - typical
   * - Residual pedestal after trim
     - +-0.25 mV
     - -0.114 to +0.040 mV
     - typical, slow, fast, three pedestals each
   * - Gain after trim
     - 64.8 to 66.8 dB
     - 65.87 to 66.02 dB
     - typical, slow, fast, three pedestals each
   * - Phase margins (first stage, nulling, autozero, second stage,
       DAC reference)
     - 45 deg
     - 68.9 deg or more
     - typical, slow, fast
   * - Bias start-up after the supply ramp
     - 100 us
     - 1.7 to 2.6 us
     - typical, slow, fast
   * - Settling after RST_N (project limit)
     - 800 us
     - 325, 535, 115 us
     - typical, slow, fast
   * - Correction range, -15 to +15 mV of main-amplifier offset (project
       limit)
     - +-200 uV remaining
     - -100.2 to +99.4 uV
     - typical, slow, fast
   * - Non-overlap gaps of the phases
     - 50 to 200 ns
     - 75, 112, 159 ns
     - fast, typical, slow
   * - DAC step
     - none
     - 0.300 mV, codes 0 and 127 at -19.26 and +18.94 mV
     - typical (DAC testbench of the block, first cut)

Figure 1 shows the drawn nulling amplifier (doc/nulling_amp_layout.png,
332 by 171 um, four 2.5 pF holds along the top, each of two MIM units).

.. figure:: nulling_amp_layout.png

   Figure 1. Layout of the nulling amplifier.

Figure 2 shows the chord gain of each output level of the clocked staircase
against the gain about midscale, at slow with the sampling load connected
(doc/gain_deviation.png, made by doc/plot_sweep.py from that run). The
largest deviation is at -0.5 V, the plateau that follows the -1 V one. The
first cut gave 0.34 % (CI run of commit 327158b); the cause of the increase
has not been analysed.

.. figure:: gain_deviation.png

   Figure 2. Gain deviation over the output range, slow corner.

5. Noise estimate
=================

ngspice has no periodic noise analysis, so the noise figure is a .noise
estimate in the frozen amplify phase (phi2), with AZP and AZN held at their
phi1 values through noiseless resistors. The estimate applies a folding
factor of sqrt(2) to the whole spectrum. The average is the integrated input
noise from 1 Hz to 1 kHz divided by the square root of the bandwidth.

The channel model of section 7 folds the sampled noise from the simulated
loop bandwidths instead. The phi1 loop's noise bandwidth is 23 to 31 kHz,
above half the clock frequency, so the nulling amplifier's white noise is
folded by 2.18 to 2.52 and not by sqrt(2). The model's total is nonetheless
below the frozen estimate, because the frozen analysis keeps the nulling
amplifier's flicker noise in full, which the autozero removes, and scales R1
and the main amplifier too.

6. Trim search
==============

TRIM is synchronised to NCLK, and one rising edge runs one search. From
reset until a search or a load has given a code, the main amplifier's
non-inverting input and the nulling amplifier's sense sit on ACT instead of
TAP, so the null learns only the amplifier's offset and never the pedestal.
A search first nulls for eight NCLK periods with the input on ACT. It then
holds phi2 off as an extended phi1 for the rest of the search, so no trial
reaches the null, and drives SEARCH high, which attaches BLIND half a unit
above the code-64 tap, so that every trial sits half a step low and the
search rounds instead of truncating. Each bit holds its trial code for eight
NCLK periods, then the comparator is strobed on an NCLK edge, and the bit is
kept when OUT is above VMID. A search takes 71 NCLK periods (about 5.0 ms)
from the synchronised TRIM edge; phi2 is held off for 4.375 ms of it (CI
run of d0754f8, every trim run). During that time leakage moves the aux
holds by a few millivolts at fast (85 C, 4.3 mV in the first cut); the trim
bench waits twelve periods after phi2
resumes before it reads the residual. SEARCH then returns low, phi2 resumes, and the residual
pedestal is at most half a step (0.15 mV) plus the comparator offset over
the gain. DONE and CODE hold until the next rising edge of TRIM, a rising
edge of LOAD, or a reset. Reset gives code 64 and precharges the four hold
capacitors to vaux. A code stored elsewhere on the chip is restored through
CODE_IN and LOAD.

After RST_N rises the auto-zero loops settle from the precharged holds. The
held output (the sampling load's node before each NCLK rising edge) stays
within 10 uV input-referred of its final value from 325, 535 and 115 us after
the release of RST_N at typical, slow and fast (sim idle at commit dc4ffa0),
against the project's limit of 800 us. A search should not start earlier.
Holds started at 0 V, at VDD or split are precharged by the reset and give
the same offset and trim result as the normal start (make hold_starts,
doc/hold_starts.rst).

The correction reaches at least +-15 mV of main-amplifier offset of either
sign at every corner, with the nulling loop's DC gain above 60 dB at both
ends, as the correction_range and nulling_gain_range rows show.

7. Channel model
================

The Python model (model/channel.py) gives the channel's gain, residual
offset and input noise from block simulations at the corner, and the model
bench (model/model_bench.py) compares its gain at 100 Hz with the channel on
transistors, simulated in the same run by the gain row's own deck. Each block
is simulated on its own with the bias block and its load in the channel
(benches/model/blocks_ac.sp and blocks_noise.sp): the first stage without the
nulling amplifier, the second stage, the nulling amplifier in phi2 with its
phi1 loop closed at DC only, the DAC tap with the input selection, and a
detector string. R1 to R4, the effective C2 and C4, the open-loop gains and
poles, alpha and the noise densities are taken from those runs. No figure of
the model is typed to match the transistors.

The gain follows the signal path. ACT is the source divided by the string
resistance against R1 and the reference leg. The first stage gives
-(Z2/R1)/(1 + (1 + Z2/R1)/A1), where A1 = A_m(1 + A_n/alpha) includes the
nulling path, and the second stage A2/(1 + A2 b)(k ACT - (1 - b) OUT1), with
b = R3/(R3 + Z4) and k the reference leg's division. The input noise sums R1
and R2, the main and nulling amplifiers with their sampled and held parts,
the second stage over the first stage's gain, the DAC tap's resistance and
both strings. The derivation and its assumptions are given in the model's
source. The residual offset is the budget of the architecture with the
model's CTAZ term for 15 mV of main-amplifier offset, three sigma.

The model's figures are listed in the following table (signoff sim
signoff/readout.toml model at commit cd058af, each corner, schematic blocks
with the nulling amplifier extracted).

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Gain at 100 Hz, model (dB)
     - 66.027
     - 66.029
     - 66.001
   * - Gain at 100 Hz, transistors (dB)
     - 66.027
     - 66.030
     - 66.001
   * - Model less transistors (dB, limit +-0.3)
     - -0.0003
     - -0.0007
     - 0.0000
   * - Model less the ideal 2020 (dB)
     - -0.080
     - -0.078
     - -0.106
   * - R1, R2 (k, M)
     - 500.6, 50.06
     - 696.2, 69.62
     - 328.1, 32.81
   * - Main amplifier DC gain (dB), pole (Hz)
     - 106.8, 5.8
     - 110.1, 3.4
     - 97.3, 20.4
   * - alpha
     - 50.7
     - 50.8
     - 50.0
   * - Nulling amplifier DC gain (dB), pole (Hz)
     - 98.7, 13.2
     - 98.9, 10.8
     - 98.4, 16.2
   * - Nulling loop DC gain (dB)
     - 64.6
     - 64.8
     - 64.4
   * - Noise bandwidth of the phi1 and phi2 loops (kHz)
     - 26.6, 35.5
     - 23.0, 29.7
     - 30.8, 43.2
   * - Folding factor on the nulling amplifier's white noise
     - 2.34
     - 2.18
     - 2.52
   * - Average input noise, 1 Hz to 1 kHz (nV/rtHz)
     - 179.7
     - 170.8
     - 193.3
   * - Temperature resolution in 1 kHz (mK rms, stretch limit 1.5)
     - 0.72
     - 0.68
     - 0.77
   * - Residual offset, three sigma (uV)
     - 117.9
     - 117.7
     - 118.0

The resolution is the rms input noise from 1 Hz to 1 kHz over 7.92 mV/K.
Two longer records use the model outside CI: ``make linearity`` writes the
gain deviation over the output range (doc/linearity.rst) and ``make
trim-sweep`` the trim residual at every DAC code (doc/trim_sweep.rst).

8. Verification status
======================

Every transient bench finishes at every corner that its row names and in all
ten mismatch samples, and every row of the specification that has a bench is
met, with the nulling amplifier simulated from its extracted layout (CI run
of commit d0754f8). The stretch limit of +-100 uV on the offset is met by all
ten samples. The drawn nulling amplifier passes DRC and LVS, and its own
configuration signs off.

The benches, their analyses and the figures that they print are listed in
the architecture of the channel and in signoff/readout.toml. Every row that is
not met yet, and every part of the specification not built yet, is listed in
signoff/pending with its reason. Not built yet are the self-checking logic
bench and reset test, the OpenROAD flow of trim_sar, the second planted
circuit fault and the logic fault, the production trim procedure and the
trim runs with inserted main-amplifier offsets. The model's rows were met at
every corner by signoff sim at commit cd058af, outside a CI run. The
planted circuit fault of the model (cells/faults/r2_half_open.patch) leaves
half of R2 open. On a patched copy the gain fell to 60.09 dB at typical in
the model and on transistors alike, and the gain row failed (signoff sim of
the ac and model benches at typical). The CPU
budgets of the sine and idle runs and of the whole CI run are missed, and two
crossing runs of the nulling loop are open (doc/crossings.rst).
