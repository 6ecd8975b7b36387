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

RESULTS_TABLE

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

CI_TIMES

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
