# Diode-detector readout macro on IHP SG13G2

The macro is a continuous-time auto-zero readout for an uncooled thermal
imager. It senses the difference between the sink ends of an active and a
blind string of six forward-biased detector diodes (ACT, BLIND, common mode
0.8 to 1.6 V) with a gain of 2020 (66.1 dB) into the next stage's sampling
load, from a 3.0 to 3.6 V supply. A 7-bit rhigh resistor-string DAC in series
with the blind input cancels the pedestal, and a successive-approximation
search (SystemVerilog, run in ngspice through d_cosim) finds its code with a
preamplified StrongARM comparator while the shutter is closed. Every analog
block is hand-written SPICE on sg13_hv MOS, rhigh and rppd resistors and
cap_cmim capacitors.

```
 BLIND --+-- dummy divider to VMID
         +-- pedestal_dac -- TAP ------> main_amp (+)      nulling_amp senses (+) and (-) in phi2
               VREF, CODE[6:0], SEARCH   main_amp (-) <-- FB  and drives main_amp AUXP (2.5 pF holds)
 ACT --+-- R1 500 k ------------------------------ FB -- R2 50 M || C2 0.6 pF -- OUT1
       +-- R3' 500 k -- second_stage (+), R4' 10 M || C4' 8 pF to VMID
 OUT1 -- R3 500 k -- second_stage (-), R4 10 M || C4 8 pF -- OUT --> sampling load, comparator
 trim_comparator (OUT against VMID) -- CMP --> trim_sar -- CODE[6:0], SEARCH --> pedestal_dac
 NCLK (14.28 kHz, 1.2 V) --> clock_phases --> phi1, phi2 and complements (3.3 V) --> nulling_amp
```

OUT = VMID + (R4/R3)(1 + R2/R1)(ACT - TAP).

## Results

The table gives the figures of this revision. Each names the run that made
it. The nulling amplifier is simulated from its extracted layout
(capacitance only) and the other blocks from their schematics with estimated
wire loads. The model's figures are marked as such, and the noise figure is
a .noise estimate. Rows not yet met, and parts not yet built, are listed in
`signoff/pending`, which CI prints.

"CI d0754f8" names the CI run of commit d0754f8 (`signoff run` from `.ci/run`
on a fresh clone, 2026-12-22). Corners are typical (tt, 3.3 V, 27 C, common
mode 1.2 V), slow (ss, 3.0 V, -20 C, 1.6 V) and fast (ff, 3.6 V, 85 C,
0.8 V). The margin is the distance from the nearest limit at the worst
corner, as a share of that limit where the limit is a maximum. "sim
cd058af" names `signoff sim signoff/readout.toml model --corner CORNER` at
commit cd058af, one corner at a time, outside a CI run.

| Row | Limit | Figure (typical, slow, fast) | Margin at the worst corner | Run |
|---|---|---|---|---|
| Closed-loop gain at 100 Hz | 64.8 to 66.8 dB | 66.03, 66.03, 66.00 dB | 0.77 dB (typical) | CI d0754f8 |
| Offset before trim | +-200 uV | -1.4, -0.07, -0.13 uV | 198.6 uV (typical) | CI d0754f8 |
| Offset, ten fixed-seed mismatch samples | +-200 uV | -74.9 to +45.2 uV (typical) | 125.1 uV (sample 2); the stretch limit of +-100 uV is met too | CI d0754f8 |
| Supply current at 3.3 V, 27 C | 50 uA | 38.5 uA (typical) | 23 % | CI d0754f8 |
| Input noise, 1 Hz to 1 kHz | 450 nV/rtHz | 255.9 nV/rtHz (typical; .noise estimate, folding factor sqrt(2)) | 43 % | CI d0754f8 |
| Gain deviation over +-1 V | 1 % | 0.66 % (slow) | 34 % | CI d0754f8 |
| Sine output, 100 uV at 100 Hz | 195 to 218.8 mV | 200.5 mV (typical) | 5.5 mV | CI d0754f8 |
| Residual pedestal after trim (-18, +5, +18 mV) | +-0.25 mV | typical +0.035, -0.110, -0.029 mV; slow +0.039, -0.106, -0.013 mV; fast +0.040, -0.114, -0.049 mV | 0.136 mV (fast, +5 mV) | CI d0754f8 |
| Trimmed gain | 64.8 to 66.8 dB | typical 66.02 dB, slow 65.87 to 65.88 dB, fast 66.01 dB | 0.78 dB (typical) | CI d0754f8 |
| Phase margin, first stage | 45 deg | 82.7, 69.0, 103.0 deg | 24.0 deg (slow) | CI d0754f8 |
| Phase margin, nulling loop (extracted block) | 45 deg | 78.5, 81.9, 68.9 deg | 23.9 deg (fast) | CI d0754f8 |
| Phase margin, autozero loop | 45 deg | 81.7, 82.5, 80.8 deg | 35.8 deg (fast) | CI d0754f8 |
| Phase margin, second stage | 45 deg | 76.8, 79.6, 76.0 deg | 31.0 deg (fast) | CI d0754f8 |
| Phase margin, DAC reference | 45 deg | 80.2, 77.9, 82.3 deg | 32.9 deg (slow) | CI d0754f8 |
| Bias start-up | 100 us | 2.1, 2.6, 1.7 us | 97 % | CI d0754f8 |
| Model against transistors, gain at 100 Hz | -0.3 to +0.3 dB | -0.0003, -0.0007, 0.0000 dB | 0.2993 dB (slow) | sim cd058af |
| Temperature resolution in 1 kHz (stretch, model) | 1.5 mK | 0.72, 0.68, 0.77 mK | 49 % (fast) | sim cd058af |
| Drawn nulling amplifier | 0 DRC errors, LVS match, pm_nulling 45 deg | clean, match, 78.5, 81.9, 68.9 deg | 23.9 deg (fast) | CI d0754f8, signoff/nulling_amp.toml |

The project's own rows are listed below, with the same runs.

| Row | Limit | Figure | Run |
|---|---|---|---|
| Remaining offset with -15 to +15 mV of main-amplifier offset inserted | +-200 uV | typical -74.3 to +71.5 uV, slow -100.2 to +99.4 uV, fast -37.0 to +38.3 uV | CI d0754f8 |
| Nulling loop's DC gain at +-15 mV of main-amplifier offset | 60 dB | 65.4 to 68.2, 66.9 to 67.6, 63.2 to 69.2 dB | CI d0754f8 |
| Power-up settling after RST_N | 800 us | 324.9, 534.9, 114.9 us | CI d0754f8 |
| Residual after a search whose early trial saturates the first stage | +-0.25 mV | -0.122 mV (+8 mV, fast), -0.116 mV (+9.2 mV, typical), +0.134 mV (-14.3 mV, slow) | CI d0754f8 |
| Trimmed gain in those searches | 64.8 to 66.8 dB | 66.01, 66.02, 65.87 dB | CI d0754f8 |

In the CI log, ac, loop_main, loop_nulling and loop_dacref carry signoff's
note that an operating point converged only by ngspice's transient fallback.
For the frozen-phase benches that point is a phi2 try that lost the supply
and was discarded (design notes 6.6); the figure comes from the next try.

Every clocked bench carries a step guard, a bench source with PWL corners in
the 300 ns after each NCLK edge that caps the time step where clock_phases
releases its latch (design notes 6.1 and 7.6). It is a simulation aid for a
simulator failure, and it costs about a third more CPU.

Outside CI, `make crossings` ran the shortest bench of each block at ten
crossings of the specification's ranges (doc/crossings.rst). Of the 80 runs,
79 met every limit; the nulling loop at ss with bcs passives stopped in its
power-up transient. An earlier run of the same target, which still ran the
nulling loop with +-15 mV inserted, gave 55.1 dB of nulling-loop gain at
+15 mV at ff with wcs passives, against the 60 dB of the project's row. Both
are on the pending list.

The nulling amplifier is drawn (`layout/nulling_amp.tcl`, figure in
`doc/nulling_amp_layout.png`) and every channel bench simulates its extracted
netlist (capacitance only). The logic bench and the flow are not built yet.

The channel model (`model/channel.py`) takes R1 to R4, the amplifiers'
open-loop gains and poles, alpha and the noise densities from block
simulations at each corner (`benches/model/`), and its bench runs the gain
row's own deck beside it. Its input noise is 180, 171 and 193 nV/rtHz
averaged over 1 Hz to 1 kHz (model, sim cd058af), below the frozen .noise
estimate, although it folds the nulling amplifier's white noise by 2.2 to
2.5 and not by sqrt(2) (design notes 8.3). The model bench takes 30 to 50 s
of CPU at each corner. The planted fault `cells/faults/r2_half_open.patch`
leaves half of R2 open; on a patched copy the gain fell to 60.09 dB at
typical, in the model and on transistors, and the gain row failed there
(`signoff sim` of the ac and model benches at typical). `signoff run --only
faults` was not run, because it runs the whole clean sign-off first.

## Commands

The channel at the typical corner, every bench once, figures printed:

    make typical

The tests, the build from source and the whole sign-off (the command that CI
runs):

    make check

`make check` builds the trim logic image with Icarus and the nulling
amplifier's GDS with Magic, runs the pytest suite of the measurement code,
runs `signoff run` on every configuration in `signoff/` and prints
`signoff/pending`.

Longer runs outside CI, whose results are committed:

| Command | Runs | Result |
|---|---|---|
| `make crossings` | the shortest bench of each block at ten crossings of the supply, temperature, common-mode and passive corners, three at once | `doc/crossings.rst` |
| `make -j2 hold_starts` | idle and trim (+18 mV) at typical and slow, from holds at 0 V, at VDD and split | `doc/hold_starts.rst` |
| `make linearity` | the model's gain deviation over +-1 V of output at each corner, beside the slow sweep run of the last sign-off where there is one | `doc/linearity.rst` |
| `make trim-sweep` | the DAC at every code with SEARCH low and high at each corner, and the model's trim residual | `doc/trim_sweep.rst` |
| `make picture` | the layout picture from the built GDS | `doc/nulling_amp_layout.png` |

## Tools

The project needs ngspice 45 with the IHP SG13G2 PDK (`$PDK_ROOT`), Icarus
Verilog with its ngspice VPI module, Magic with the PDK's technology files,
Python 3 with NumPy and pytest (KLayout's Python module for the layout
picture), and
`signoff`, the project's sign-off command. signoff's last line is its verdict,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is on the pending list.

### CI run

The CI run of commit d0754f8 took 2481 s (41 minutes) of wall time on 8
cores on 2026-12-22 and ended in SIGNOFF OPEN with exit status 0:
signoff/nulling_amp.toml gave SIGNOFF PASS, every row of the channel that has
a bench was met, and what failed (the model, the logic bench and the flow) is
on the pending list. The 35-minute budget of design review R14 is missed.
For the last 16 minutes of that run, `make hold_starts` ran four simulations
beside it on the same machine. The CI run of commit 665d552 (2212 s for the
channel's sign-off, about 38 minutes in all, nothing beside it) is the
cleaner timing; it failed only on the trim at slow and -18 mV (design notes
7.7).

Each ngspice run has one thread, and up to eight ran at once. The times
below are the wall times of the runs in the CI run of d0754f8, which the
single thread makes close to their CPU times.

| Bench | Runs | Time of one run | Budget (design review R14) |
|---|---|---|---|
| trim | 12 | 590 to 654 s | 12 minutes |
| sine | 1 | 1365 s | 15 minutes |
| sweep | 1 | 873 s | 15 minutes |
| idle | 13 | 199 to 266 s | 4 minutes |
| correction | 18 | 89 to 104 s | none |

The sine run is over its budget by 52 %, and four of the thirteen idle runs
are over theirs (165 to 177 s in the CI run of 665d552). signoff starts the
runs in the order of the specification's rows, so the sine starts about
fourteen minutes into the spec group, and its end sets the end of the CI run.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit file for each block, `readout.spice` on top, and the planted circuit fault in `cells/faults/` |
| layout/ | Magic script of the drawn nulling amplifier, its picture script and the planted layout fault |
| benches/ | ngspice decks, one for each locked row's bench, with the shared parts `fixture.inc`, `loop_fixture.inc`, `phi2_point.inc` and the generated `nulling_clock.inc`; `benches/model/` holds the model's block decks |
| rtl/ | `trim_sar` and its d_cosim wrapper |
| model/ | Python measurement code (sine fit, gain deviation, hold-start table), the channel model, its bench and its records |
| tests/ | pytest tests, with generated waveform cases in `tests/cases` |
| signoff/ | sign-off configurations (channel and drawn nulling amplifier), the copied locked limits, pending list; `signoff/crossings/` holds the crossing corners and `signoff/records/` the model's records, which CI does not run |
| doc/ | datasheet, design review, design notes, the generated crossing, hold-start, linearity and trim tables and the crossing table's generator |
