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
wire loads. No figure comes from the model yet, and the noise figure is a
.noise estimate. Rows not yet met, and parts not yet built, are listed in
`signoff/pending`, which CI prints.

"CI CIREF" names the CI run of commit CIREF (`signoff run` from `.ci/run`
on a fresh clone, 2026-12-22). Corners are typical (tt, 3.3 V, 27 C, common
mode 1.2 V), slow (ss, 3.0 V, -20 C, 1.6 V) and fast (ff, 3.6 V, 85 C,
0.8 V). The margin is the distance from the nearest limit at the worst
corner, as a share of that limit where the limit is a maximum.

| Row | Limit | Figure (typical, slow, fast) | Margin at the worst corner | Run |
|---|---|---|---|---|
| Closed-loop gain at 100 Hz | 64.8 to 66.8 dB | 66.03, 66.03, 66.00 dB | 0.77 dB (typical) | CI CIREF |
| Offset before trim | +-200 uV | -1.4, -0.07, -0.13 uV | 198.6 uV (typical) | CI CIREF |
| Offset, ten fixed-seed mismatch samples | +-200 uV | -74.9 to +45.2 uV (typical) | 125.1 uV (sample 2); the stretch limit of +-100 uV is met too | CI CIREF |
| Supply current at 3.3 V, 27 C | 50 uA | 38.5 uA (typical) | 23 % | CI CIREF |
| Input noise, 1 Hz to 1 kHz | 450 nV/rtHz | 255.9 nV/rtHz (typical; .noise estimate, folding factor sqrt(2)) | 43 % | CI CIREF |
| Gain deviation over +-1 V | 1 % | 0.66 % (slow) | 34 % | CI CIREF |
| Sine output, 100 uV at 100 Hz | 195 to 218.8 mV | 200.5 mV (typical) | 5.5 mV | CI CIREF |
TRIMROWS| Phase margin, first stage | 45 deg | 82.7, 69.0, 103.0 deg | 24.0 deg (slow) | CI CIREF |
| Phase margin, nulling loop (extracted block) | 45 deg | 78.5, 81.9, 68.9 deg | 23.9 deg (fast) | CI CIREF |
| Phase margin, autozero loop | 45 deg | 81.7, 82.5, 80.8 deg | 35.8 deg (fast) | CI CIREF |
| Phase margin, second stage | 45 deg | 76.8, 79.6, 76.0 deg | 31.0 deg (fast) | CI CIREF |
| Phase margin, DAC reference | 45 deg | 80.2, 77.9, 82.3 deg | 32.9 deg (slow) | CI CIREF |
| Bias start-up | 100 us | 2.1, 2.6, 1.7 us | 97 % | CI CIREF |
| Drawn nulling amplifier | 0 DRC errors, LVS match, pm_nulling 45 deg | clean, match, 78.5, 81.9, 68.9 deg | 23.9 deg (fast) | CI CIREF, signoff/nulling_amp.toml |

The project's own rows are listed below, with the same runs.

| Row | Limit | Figure | Run |
|---|---|---|---|
| Remaining offset with -15 to +15 mV of main-amplifier offset inserted | +-200 uV | typical -74.3 to +71.5 uV, slow -100.2 to +99.4 uV, fast -37.0 to +38.3 uV | CI CIREF |
| Nulling loop's DC gain at +-15 mV of main-amplifier offset | 60 dB | 65.4 to 68.2, 66.9 to 67.6, 63.2 to 69.2 dB | CI CIREF |
| Power-up settling after RST_N | 800 us | 324.9, 534.9, 114.9 us | CI CIREF |
SATROWS

In the CI log, loop_main and loop_nulling carry signoff's note that an
operating point converged only by ngspice's transient fallback. That point is
the first of the phi2 tries, which lost the supply and was discarded (design
notes 6.6); the figure comes from the next try. loop_dacref carries the same
note for its own operating point.

The nulling amplifier is drawn (`layout/nulling_amp.tcl`, figure in
`doc/nulling_amp_layout.png`) and every channel bench simulates its extracted
netlist (capacitance only). The Python model, the logic bench and the flow
are not built yet.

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

The CI run of commit 327158b took 1660 s (28 minutes) of wall time on 8
cores on 2026-12-22 and ended in SIGNOFF OPEN with exit status 0: every row
that has a bench was met, and what failed is on the pending list. The CI runs
of the two commits before gave the same figures (the sine 201.2106 mV before
its deck took pivrel = 0.1); the one of 7d3c789 gave no noise value (design
notes 6.11) and ended in SIGNOFF FAIL, the one of 9a04031 in SIGNOFF OPEN
after 1909 s. The CI run of ce11508, which moved the frozen-phase benches'
power-up into one shared part, gave the same figures to the last digit and
ended in SIGNOFF OPEN, exit status 0, after 1640 s. Each ngspice run has one thread, and up to eight ran at once;
the times below are the wall times of the runs in the CI run of 327158b,
which the single thread makes close to their CPU times.

| Bench | Runs | Time of one run | Budget (design review R14) |
|---|---|---|---|
| trim | 9 | 370 to 408 s | 12 minutes |
| sine | 1 | 978 s | 15 minutes |
| sweep | 1 | 587 s | 15 minutes |
| idle | 13 | 141 to 160 s | 4 minutes |

The sine run is over its budget by 9 %. signoff starts the runs in the order
of the specification's rows, so the sine starts about thirteen minutes into
the spec group, and its end sets the end of the CI run.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit file for each block, `readout.spice` on top |
| layout/ | Magic script of the drawn nulling amplifier, its picture script and the planted layout fault |
| benches/ | ngspice decks, one for each locked row's bench, with the shared parts `fixture.inc`, `loop_fixture.inc`, `phi2_point.inc` and the generated `nulling_clock.inc` |
| rtl/ | `trim_sar` and its d_cosim wrapper |
| model/ | Python measurement code (sine fit, gain deviation, hold-start table) |
| tests/ | pytest tests, with generated waveform cases in `tests/cases` |
| signoff/ | sign-off configurations (channel and drawn nulling amplifier), the copied locked limits, pending list; `signoff/crossings/` holds the crossing corners, which CI does not run |
| doc/ | datasheet, design review, design notes, the generated crossing and hold-start tables and the crossing table's generator |
