# ============================================================================
#  records.py              linearity and trim records from the model
# ============================================================================
"""Model records outside CI: gain deviation over the output range and the
trim residual at every DAC code.

    python3 -m model.records linearity      command bench, one corner
    python3 -m model.records codes          command bench, one corner
    python3 -m model.records linearity-table RUNS SWEEP_RUN OUTPUT COMMAND COMMIT
    python3 -m model.records trim-table RUNS OUTPUT COMMAND COMMIT
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from .ngspice import ROOT, SimulationError, assemble, read_columns, run
from .sweep_post import chord_deviations, plateau_average, plateaus
from .waveform import WaveformError, read_held

LINEARITY_DECK = ROOT / "benches/model/linearity.sp"
CODES_DECK = ROOT / "benches/model/dac_codes.sp"
CORNERS = ("typical", "slow", "fast")

# input levels of the sweep bench, for -1 to +1 V at OUT
LEVELS = np.array([-495.05, -247.52, -123.76, 0.0, 123.76, 247.52, 495.05]) * 1e-6
RESIDUAL_LIMIT_MV = 0.25
CODES = 128


# ----------------------------------------------------------------------------
#  Linearity
# ----------------------------------------------------------------------------

def transfer(path):
    """Input and output of one stage's DC sweep."""
    table = read_columns(path, ["stage_in", "stage_out"], scale="v-sweep")
    return table["stage_in"], table["stage_out"]


def channel_outputs(levels, first, second):
    """OUT - VMID for each ACT - TAP level, through both stage transfers.

    The nulling loop cancels the main amplifier's offset, so the first
    stage's transfer is moved to pass through zero.  The second stage sees
    OUT1 - ACT, since ACT drives its reference leg.
    """
    levels = np.asarray(levels, dtype=float)
    stage_in, stage_out = first
    if np.any(np.diff(stage_out) >= 0):
        raise SimulationError("the first stage's transfer is not monotonic")
    offset = np.interp(0.0, stage_out[::-1], stage_in[::-1])
    if levels.min() + offset < stage_in[0] or levels.max() + offset > stage_in[-1]:
        raise SimulationError("a level lies outside the swept range")
    out1 = np.interp(levels + offset, stage_in, stage_out)
    difference = out1 - levels
    if difference.min() < second[0][0] or difference.max() > second[0][-1]:
        raise SimulationError("the first stage drives the second past its swept range")
    return np.interp(difference, *second)


def sweep_deviations(folder):
    """Levels and deviations of the transistor staircase in a sweep run folder."""
    edge_time, held, table = read_held(Path(folder) / "sweep.txt", ["v(vin)"])
    runs = plateaus(table["time"], table["v(vin)"])
    levels = [level for level, _, _ in runs]
    outputs = [plateau_average(edge_time, held, start, stop) for _, start, stop in runs]
    levels, deviations, _ = chord_deviations(levels, outputs)
    return levels, deviations


def linearity_bench():
    folder = Path(os.environ["SIGNOFF_DIR"])
    run(assemble(LINEARITY_DECK, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]),
        folder, "linearity", "linearity_done")
    outputs = channel_outputs(LEVELS, transfer(folder / "stage1_dc.txt"),
                              transfer(folder / "stage2_dc.txt"))
    levels, deviations, gain = chord_deviations(LEVELS, outputs)
    print(f"deviation_pct = {np.max(np.abs(deviations)):.4f}")
    print(f"midscale_gain_db = {20 * math.log10(abs(gain)):.4f}")
    for level, output, deviation in zip(levels, outputs, deviations):
        print(f"level_{level * 1e6:+.2f}_uv: out {output:+.5f} V, deviation {deviation:+.4f} %")


# ----------------------------------------------------------------------------
#  DAC codes and trim residual
# ----------------------------------------------------------------------------

PIVOTS = ("0.1", "0.01", "0.001")


def code_deck(template, code, search_high, pivot):
    """The DAC deck with its code, SEARCH level and pivot threshold set."""
    lines = []
    found = set()
    for line in template.splitlines():
        if line.startswith(".param code ="):
            line = f".param code = {code}"
        elif line.startswith(".param search_high ="):
            line = f".param search_high = {search_high}"
        elif line.startswith(".option pivrel ="):
            line = f".option pivrel = {pivot}"
        else:
            lines.append(line)
            continue
        found.add(line.split("=")[0])
        lines.append(line)
    if len(found) != 3:
        raise SimulationError("the DAC deck lacks its code, search or pivot line")
    return "\n".join(lines) + "\n"


def dac_output(folder, template, code, search_high):
    """TAP - BLIND (V) at one code, from the first pivot threshold whose point
    is a true operating point.

    A point from ngspice's transient fallback is not settled (0.43 mV off at
    code 4, typical), so such a try is discarded.
    """
    for pivot in PIVOTS:
        name = f"code_{search_high}_{code:03d}"
        figures = run(code_deck(template, code, search_high, pivot), folder, name, "code_done")
        if "transient op started" not in (Path(folder) / f"{name}.log").read_text().lower():
            value = figures.get("tap_blind_v", math.nan)
            if not math.isfinite(value):
                raise SimulationError(f"{name}: no tap_blind_v")
            return value
    raise SimulationError(f"code {code}, search {search_high}: no operating point without the "
                          "transient fallback")


def code_residuals(settled, search):
    """Worst residual (V) of the pedestals that a search ends at each code.

    A trial of code c compares the pedestal with its search-high output, so
    pedestals between the trial levels of codes c and c + 1 end at code c,
    whose settled output is then subtracted.  Codes 0 and 127 take every
    pedestal beyond them, and only the side toward the other codes counts.
    """
    settled = np.asarray(settled, dtype=float)
    search = np.asarray(search, dtype=float)
    if np.any(np.diff(search) <= 0):
        raise SimulationError("the search-high outputs are not monotonic")
    worst = np.zeros(len(settled))
    for code in range(len(settled)):
        sides = []
        if code > 0:
            sides.append(abs(settled[code] - search[code]))
        if code < len(settled) - 1:
            sides.append(abs(search[code + 1] - settled[code]))
        worst[code] = max(sides)
    return worst


def codes_bench():
    folder = Path(os.environ["SIGNOFF_DIR"])
    template = assemble(CODES_DECK, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    settled = np.array([dac_output(folder, template, code, 0) for code in range(CODES)])
    search = np.array([dac_output(folder, template, code, 1) for code in range(CODES)])
    residual = code_residuals(settled, search)
    worst = int(np.argmax(residual))
    steps = np.diff(settled)
    rows = ["code settled_mv search_mv worst_residual_mv"]
    rows += [f"{code} {settled[code] * 1e3:.5f} {search[code] * 1e3:.5f} {residual[code] * 1e3:.5f}"
             for code in range(CODES)]
    (folder / "codes.txt").write_text("\n".join(rows) + "\n")
    print(f"residual_mv = {residual[worst] * 1e3:.4f}")
    print(f"worst_code = {worst}")
    print(f"codes_over_limit = {int(np.sum(residual * 1e3 > RESIDUAL_LIMIT_MV))}")
    print(f"step_mv = {np.mean(steps) * 1e3:.5f}")
    print(f"step_spread_mv = {(np.max(steps) - np.min(steps)) * 1e3:.5f}")
    print(f"span_low_mv = {settled[0] * 1e3:.4f}")
    print(f"span_high_mv = {settled[-1] * 1e3:.4f}")


# ----------------------------------------------------------------------------
#  Tables
# ----------------------------------------------------------------------------

def run_figures(folder):
    """Figures a command bench printed, or the reason it gave none."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        return None, f"no run ({log} missing)"
    figures = {}
    for line in log.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                pass
    if not figures:
        lines = [line for line in log.read_text().splitlines() if line.strip()]
        return None, lines[-1] if lines else "empty log"
    return figures, ""


def bench_folder(runs, bench, corner):
    return Path(runs) / f"{bench}_{corner}" / "spec" / bench / corner


def header_lines(title, command, commit):
    return [title, "=" * len(title), "",
            f"Generated by ``{command}`` (model/records.py) at commit {commit}. "
            "Do not edit by hand.", ""]


def table_head(headings):
    lines = [".. list-table::", "   :header-rows: 1", "", f"   * - {headings[0]}"]
    return lines + [f"     - {heading}" for heading in headings[1:]]


def linearity_table(runs, sweep_run, output, command, commit):
    lines = header_lines("Gain deviation over the output range", command, commit)
    lines += ["The model's figures compose the DC transfers of the first and second",
              "stage, each simulated on its own at the corner (benches/model/linearity.sp),",
              "at the seven input levels of the sweep bench, and give each level's chord",
              "gain against the gain about midscale. The transistor figures are the held",
              "output of the clocked staircase with the sampling load (sweep bench at",
              "slow). The model has no clock, sampling load or settling, so the two",
              "columns compare static stage nonlinearity with the whole channel.", ""]

    columns = {}
    notes = []
    for corner in CORNERS:
        folder = bench_folder(runs, "linearity", corner)
        figures, reason = run_figures(folder)
        if figures is None:
            notes.append(f"The model run at {corner} gave no figure: {reason}.")
            continue
        deviations = {}
        for line in (folder / "command.log").read_text().splitlines():
            if line.startswith("level_"):
                level = float(line.split("_")[1]) * 1e-6
                deviations[round(level * 1e9)] = float(line.split("deviation")[1].split()[0])
        columns[corner] = deviations
    try:
        levels, deviations = sweep_deviations(sweep_run)
        columns["transistors"] = {round(level * 1e9): value for level, value in zip(levels, deviations)}
        notes.append(f"The transistor column is read from the sweep run in {sweep_run}, whose "
                     "commit this table does not record.")
    except WaveformError as error:
        notes.append(f"No transistor staircase was compared: {error}.")

    names = [name for name in (*CORNERS, "transistors") if name in columns]
    headings = ["Input (uV)", "Output (V)"]
    headings += ["Transistors, slow" if name == "transistors" else f"Model, {name}"
                 for name in names]
    lines += ["The deviations are listed in the following table, in percent.", ""]
    lines += table_head(headings)
    for level in LEVELS:
        key = round(level * 1e9)
        lines += [f"   * - {level * 1e6:+.2f}", f"     - {level * 2020:+.2f}"]
        for name in names:
            value = columns[name].get(key)
            lines.append(f"     - {value:+.4f}" if value is not None else "     - none")
    lines += [""] + notes
    Path(output).write_text("\n".join(lines).rstrip() + "\n")


def trim_table(runs, output, command, commit):
    lines = header_lines("Trim residual at every code", command, commit)
    lines += ["The DAC block is simulated at each code with SEARCH low and high",
              "(benches/model/dac_codes.sp). A search ends at code c for every pedestal",
              "between the search-high outputs of codes c and c + 1, and leaves the",
              "pedestal less the settled output of code c. The residual of a code is the",
              "worst of those, input-referred, with no comparator offset or noise. The",
              f"limit is the specification's {RESIDUAL_LIMIT_MV} mV.", "",
              "The results at each corner are given in the following table.", ""]
    lines += table_head(["Corner", "Worst residual (mV)", "At code", "Codes over the limit",
                         "Mean step (mV)", "Step spread (mV)", "Codes 0 and 127 (mV)"])
    notes = []
    for corner in CORNERS:
        figures, reason = run_figures(bench_folder(runs, "codes", corner))
        if figures is None or "residual_mv" not in figures:
            notes.append(f"The run at {corner} gave no figure: {reason}.")
            continue
        lines += [f"   * - {corner}", f"     - {figures['residual_mv']:.4f}",
                  f"     - {int(figures['worst_code'])}", f"     - {int(figures['codes_over_limit'])}",
                  f"     - {figures['step_mv']:.4f}", f"     - {figures['step_spread_mv']:.4f}",
                  f"     - {figures['span_low_mv']:+.3f}, {figures['span_high_mv']:+.3f}"]
    lines += [""] + notes
    Path(output).write_text("\n".join(lines).rstrip() + "\n")


# ----------------------------------------------------------------------------
#  Entry
# ----------------------------------------------------------------------------

def main(arguments):
    if arguments[:1] == ["linearity"]:
        linearity_bench()
    elif arguments[:1] == ["codes"]:
        codes_bench()
    elif arguments[:1] == ["linearity-table"] and len(arguments) == 6:
        linearity_table(*arguments[1:])
    elif arguments[:1] == ["trim-table"] and len(arguments) == 5:
        trim_table(*arguments[1:])
    else:
        sys.exit(__doc__)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (SimulationError, WaveformError, KeyError, OSError) as error:
        sys.exit(f"records: {error}")
