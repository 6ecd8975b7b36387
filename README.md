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

The table gives the figures of the first cut. Each names the run that made
it. All are from the schematic with estimated wire loads (no block is drawn
yet), and the noise figure is a .noise estimate. Rows not yet met, and parts
not yet built, are listed in `signoff/pending`, which CI prints.

The runs are the CI run of commit adb57cc (`signoff run signoff/readout.toml`,
named "CI") and single-bench runs of the same benches with `signoff sim`
(named "sim"), all at the corner given.

| Row | Limit | Figure | Corner | Run | Status |
|---|---|---|---|---|---|
| Closed-loop gain at 100 Hz | 64.8 to 66.8 dB | 66.04 dB, 66.01 dB | typical, fast | CI ac | met; slow gives no value (operating point) |
| Offset before trim | +-200 uV | -6.5 uV | fast | CI idle | met at fast; typical and slow transients stop at an NCLK edge |
| Offset before trim | +-200 uV | -7.2 uV | typical | sim idle with KLU | met in that run |
| Offset, fixed-seed mismatch | +-200 uV | -116.8 to +8.2 uV (4 of 10 samples) | typical | CI idle | 6 samples stop at an NCLK edge |
| Supply current | 50 uA | 35.7 uA | typical | sim idle with KLU | met in that run; the CI run stops early |
| Input noise, 1 Hz to 1 kHz | 450 nV/rtHz | 298.6 nV/rtHz (.noise estimate, folding factor sqrt(2)) | typical | CI noise | met |
| Gain deviation | 1 % | no value | slow | CI sweep | transient stops at 0.28 ms |
| Residual pedestal after trim | +-0.25 mV | no value | all | CI trim | time limit, about 2 h of CPU a run |
| Trimmed gain | 64.8 to 66.8 dB | no value | all | CI trim | time limit |
| Sine output, 100 uV at 100 Hz | 195 to 218.8 mV | no value | typical | CI sine | transient stops at 1.785 ms |
| Phase margin, first stage | 45 deg | 88.9, 80.0 deg | typical, slow | CI loop_main | fast gives no value |
| Phase margin, nulling loop | 45 deg | 83.6, 83.5, 83.8 deg | typical, slow, fast | CI loop_nulling | met |
| Phase margin, autozero loop | 45 deg | 88.9, 89.0, 88.8 deg | typical, slow, fast | CI loop_autozero | met |
| Phase margin, second stage | 45 deg | 76.8, 79.6, 76.0 deg | typical, slow, fast | CI loop_stage2 | met |
| Phase margin, DAC reference | 45 deg | 80.2, 77.9, 82.3 deg | typical, slow, fast | CI loop_dacref | met |
| Bias start-up | 100 us | 2.1, 2.5, 1.7 us | typical, slow, fast | CI startup | met |

Every figure is from the schematic with estimated wire loads. The Python model,
the logic bench, the flow and the layout are not built yet.

## Commands

The channel at the typical corner, every bench once, figures printed:

    make typical

The tests, the build from source and the whole sign-off (the command that CI
runs):

    make check

`make check` builds the trim logic image with Icarus, runs the pytest suite
of the measurement code, runs `signoff run` on every configuration in
`signoff/` and prints `signoff/pending`.

## Tools

The project needs ngspice 45 with the IHP SG13G2 PDK (`$PDK_ROOT`), Icarus
Verilog with its ngspice VPI module, Python 3 with NumPy and pytest, and
`signoff`, the project's sign-off command. signoff's last line is its verdict,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is on the pending list.

The CI run of commit adb57cc took 43 minutes of wall time on 8 cores. Each
of its nine trim runs was stopped by the time limit after 30 minutes of CPU
(10 minutes times the tool's patience of 3), and the sine run stopped with
"timestep too small" at 1.785 ms of its 12 ms. A whole trim run is estimated
at about 2 hours of CPU from a 20 us run (about 1 s of CPU per simulated us).
The whole-channel transients and their failures at NCLK edges are the open
problem of this first cut (doc/design_notes.rst, section 5.9).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit file for each block, `readout.spice` on top |
| benches/ | ngspice decks, one for each locked row's bench, and `fixture.inc` |
| rtl/ | `trim_sar` and its d_cosim wrapper |
| model/ | Python measurement code (sine fit, gain deviation) |
| tests/ | pytest tests, with generated waveform cases in `tests/cases` |
| signoff/ | sign-off configuration, the copied locked limits, pending list |
| doc/ | datasheet, design review, design notes |
