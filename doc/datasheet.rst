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

3. Operating ranges
===================

The macro is specified and simulated over the ranges in the following table.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - VDD
     - 3.0 to 3.6 V
   * - VDDD
     - 1.08 to 1.32 V
   * - Ambient temperature
     - -20 to 85 C
   * - Common mode of ACT and BLIND
     - 0.8 to 1.6 V
   * - Pedestal ACT - BLIND
     - -18 to +18 mV (DAC span -19.26 to +18.94 mV)
   * - VREF
     - 1.2 V
   * - NCLK
     - 14.28 kHz, 1.2 V CMOS
   * - Load on OUT
     - the next stage's sampling load, 2 pF reset to VMID every half period

Every analog device is one of the PDK's 3.3 V sg13_hv transistors, rppd or
rhigh resistors or cap_cmim capacitors. No stress or overvoltage simulation
has been run, so no absolute maximum rating beyond these ranges is given.

4. Blocks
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
       CMOS hold switches, four 2.5 pF holds; drawn in Magic (figure 5)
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

5. Electrical characteristics
=============================

The characteristics are listed in the following table, generated from the
values of the CI run that it names (doc/characteristics.rst, written by
`make results` with model/characteristics.py). Each row is the
specification's or the project's, at typical (tt, 3.3 V, 27 C, common mode
1.2 V), slow (ss, 3.0 V, -20 C, 1.6 V) and fast (ff, 3.6 V, 85 C, 0.8 V),
with the ten fixed-seed mismatch samples at typical where the row asks for
them. Where a row runs at several pedestals or inserted offsets, a cell gives
the range. The margin is the least distance of any figure inside its limits,
in the row's unit. In the source column, "channel" is a whole-channel run in
which the nulling amplifier is simulated from its extracted layout
(capacitance only) and the other blocks from their schematics with estimated
wire loads, "drawn block" is the extracted nulling amplifier alone, "logic"
is the trim logic in Icarus or the OpenROAD flow, and "model" is the Python
model. The noise figure is a .noise estimate (section 6).

.. include:: characteristics.rst

6. Noise estimate
=================

ngspice has no periodic noise analysis, so the noise figure is an estimate
built on a .noise run in the frozen amplify phase (phi2), with AZP and AZN
held at their phi1 values through noiseless resistors. The noise bench
(model/noise_bench.py) splits that run by device, refers each part to the
input and treats it as the clocked channel passes it.

- The nulling amplifier's part is split into its white floor and the flicker
  above it. The floor is multiplied by F^2, where F is the folding factor
  that the channel model derives at the same corner (section 10) from the
  noise bandwidths of the phi1 and phi2 loops. The flicker is multiplied by
  the residue that the correlated sample leaves, 4 sin^2(pi f T/sqrt(6)).
- The main amplifier's noise is nulled in the frozen phi2, so its part is
  replaced by the model's, the white noise that passes in phi1 with the held
  phi2 correction and the flicker residue.
- The kT/C of the four 2.5 pF holds is added, over each amplifier's alpha.
- R1 and R2, the strings, the DAC, the second stage and every other device
  pass as the frozen run gives them.

The loop bandwidths are taken from the two loop benches at the corner
(loop_autozero and loop_nulling), each integrated up to 100 times its
unity-gain frequency. The white floor is the least density of the nulling
amplifier alone between 1 kHz and 1 MHz (benches/model/blocks_noise.sp),
carried to the channel input by the ratio of its part in the frozen run to
its own density. Each sample holds the floor together with the flicker that
the loop passes above half the clock frequency, so the factor weighs each
loop's term by the mean density there. The average is the input noise from
1 Hz to 1 kHz divided by the square root of the bandwidth. The noise row is
judged on the estimate at typical, and the project's rows hold it at slow
and fast too and keep the model within a quarter of it at every corner.

.. include:: noise_estimate.rst

7. Typical curves
=================

The curves below are drawn by doc/plot_datasheet.py and doc/plot_sweep.py
(`make plots`) from the CI run named in each title, and the layout by
layout/draw_picture.py (`make picture`).

Figure 1 shows the closed-loop gain against frequency at the three corners,
from the frozen-phi2 .ac analysis of the ac bench.

.. figure:: gain_response.png

   Figure 1. Closed-loop gain against frequency.

Figure 2 shows the input offset of the ten fixed-seed mismatch samples.

.. figure:: offset_samples.png

   Figure 2. Offset of the mismatch samples, typical.

Figure 3 shows the residual pedestal after the trim search against the
pedestal, at every corner and pedestal that a row runs. The dashed lines are
the specification's limit and the dotted lines half a DAC step.

.. figure:: trim_residual.png

   Figure 3. Residual pedestal after trim.

Figure 4 shows the chord gain of each output level of the clocked staircase
against the gain about midscale, at slow with the sampling load connected.

.. figure:: gain_deviation.png

   Figure 4. Gain deviation over the output range, slow corner.

Figure 5 shows the drawn nulling amplifier (334 by 169 um, four 2.5 pF holds
along the top, each of two MIM units).

.. figure:: nulling_amp_layout.png

   Figure 5. Layout of the nulling amplifier.

8. Trim search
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
run of f32efba, every trim run). During that time leakage moves the aux
holds by a few millivolts at fast (85 C, 4.3 mV in the first cut); the trim
bench waits twelve periods after phi2
resumes before it reads the residual. SEARCH then returns low, phi2 resumes, and the residual
pedestal is at most half a step (0.15 mV) plus the comparator offset over
the gain. DONE and CODE hold until the next rising edge of TRIM, a rising
edge of LOAD, or a reset. Reset gives code 64 and precharges the four hold
capacitors to vaux. A code stored elsewhere on the chip is restored through
CODE_IN and LOAD.

The sequence of one search is given in the following table, in NCLK periods
from the rising edge that takes the synchronised TRIM (two to three periods
after TRIM rises). The null controls change on falling edges.

.. list-table::
   :header-rows: 1

   * - Time (periods)
     - Event
   * - 0
     - SEARCH, BUSY and the comparator enable rise, DONE falls, CODE is 64
   * - 0.5 to 8.5
     - null, input on ACT
   * - 8.5
     - null ends, phi2 is held off (freeze), the first trial sees TAP
   * - 16, 25, 34, ..., 70
     - strobe, one period wide, after each trial code has been held for
       eight periods
   * - 17, 26, ..., 71
     - the bit is decided and the next trial code is set
   * - 71
     - DONE rises, SEARCH and BUSY fall
   * - 71.5
     - freeze falls and phi2 resumes

The first trial sees TAP for 7.5 periods before its strobe, because its
null ends on a falling edge. The output moves from the nulled level toward
the first trial's value, so while the first stage is linear a short settling
cannot reverse that decision. TRIM held high starts no further search, and a
LOAD edge during a search is ignored.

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
ends, as the correction_range and nulling_gain_range rows show. At three ff
crossings outside those corners (3.0 V at 85 C, and wcs passives at 3.6 V)
the gain at one end of the range falls to 54.0 to 55.1 dB (signoff sim of
loop_nulling at 3bd187f, design notes 8.3).

9. Trim logic
=============

The trim logic is checked on its own, in Icarus and through the PDK's
OpenROAD flow, with the results in the following table (signoff sim logic
and signoff sim flow at commit dcae55e).

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Limit
   * - Self-checking bench, 420 searches against a behavioural channel and
       comparator and a reference search
     - 0 failures
     - 0
   * - Reset test, inputs at X, 0 and 1
     - 0 unknown output bits
     - 0
   * - Detailed-route DRC markers and antenna violations
     - 0
     - 0
   * - Worst setup slack, slow and fast corners, 5 % derate
     - 20998.96 ns
     - at least 0
   * - Worst hold slack, slow and fast corners, 5 % derate
     - 0.195 ns
     - at least 0

The bench covers every code from 0 to 127 with the pedestal on the code and
5 uV either side of it, pedestals beyond the span, TRIM held high for 200
periods past DONE, a reset in the middle of a search, a search followed by a
reset and a load of the code it gave, a LOAD edge during a search, and a
comparator that answers on the strobe edge or 0.9 period after it. The
channel model settles with the 2 kHz pole at typical, and the comparator
has an offset of 4 uV and 2 uV rms of noise from a fixed seed, input-referred.
Every search is also checked for the null of eight periods, the freeze from
the end of the null to half a period after DONE, null and freeze changing
only on NCLK edges, seven strobes one period wide, each after eight periods
of its trial code, and a length of 71 periods. The flow constrains NCLK at
70 us with a fifth of the period for each port's outside delay, so the setup
slack is set by the half-period paths to the null controls. The flow's LVS
target is not run, because on this platform it compares nothing (it writes
"LVS not supported on this platform" and exits 0). The routed block is
filled with the kit's fill macros and checked by the kit's KLayout DRC with
every rule group (main, density, extra and antenna rules), and its markers
count in the flow's violations with the router's. The slack figures are
extracted before the fill.

In ngspice the logic runs through its d_cosim wrapper (rtl/trim_sar_cosim.sv)
under Icarus. The wrapper's inputs must come from an adc_bridge with a single
threshold (in_low = in_high = VDDD/2). With two thresholds every edge passes
through X, which Verilog counts as a second rising edge, and the search runs
at twice the clock. The logic's nulling output drives the channel's nulling
port.

10. Channel model
=================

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

The model's figures are listed in the following table (model bench of the
CI run of ae05b67, each corner, schematic blocks with the nulling amplifier
extracted).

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
     - 0.0001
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
     - 97.2, 15.9
     - 97.5, 13.0
     - 96.9, 19.7
   * - Nulling loop DC gain (dB)
     - 63.1
     - 63.4
     - 62.9
   * - Noise bandwidth of the phi1 and phi2 loops (kHz)
     - 30.5, 27.0
     - 30.3, 23.7
     - 30.5, 30.9
   * - Folding factor on the nulling amplifier's white noise
     - 2.47
     - 2.44
     - 2.50
   * - Average input noise, 1 Hz to 1 kHz (nV/rtHz)
     - 185.5
     - 182.4
     - 191.1
   * - Temperature resolution in 1 kHz (mK rms, stretch limit 1.5)
     - 0.74
     - 0.73
     - 0.76
   * - Residual offset, three sigma (uV)
     - 119.5
     - 119.3
     - 119.7


The resolution is the rms input noise from 1 Hz to 1 kHz over 7.92 mV/K.
Two longer records use the model outside CI: ``make linearity`` writes the
gain deviation over the output range (doc/linearity.rst) and ``make
trim-sweep`` the trim residual at every DAC code (doc/trim_sweep.rst).

11. Verification status
=======================

Every transient bench finishes at every corner that its row names and in all
ten mismatch samples, and every row of the specification and of the project
is met, with the nulling amplifier simulated from its extracted layout (CI
run of commit 26d366e, SIGNOFF PASS for both configurations). The stretch
limit of +-100 uV on the offset is met by all ten samples. The drawn nulling
amplifier passes DRC and LVS, and its own configuration signs off.

The benches, their analyses and the figures that they print are listed in
the architecture of the channel and in signoff/readout.toml. Every row that
is not met yet, and every part of the specification not built yet, is listed
in signoff/pending with its reason. The whole CI run took 4196 s (CI run of
26d366e) against the 30 minutes aimed at, on a machine that ran each bench
about twice as long as for the 1994 s of ae05b67 with the same figures
(README, section CI run). Outside CI, three power-up transients at the
crossings stop (make crossings at 3bd187f), and the nulling loop's gain at
the ends of the correction range is under 60 dB at three ff crossings
(signoff sim at 3bd187f). Both are described in doc/crossings.rst and design
notes 8.2, 8.3 and 8.9.
