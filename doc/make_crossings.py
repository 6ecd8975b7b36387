#!/usr/bin/env python3
# ============================================================================
#  make_crossings.py       corner-crossing runs and their table
# ============================================================================
"""List the crossing runs, or write doc/crossings.rst from their logs.

    make_crossings.py jobs CONFIG BENCH ...
    make_crossings.py table CONFIG RUNS OUTPUT BENCH ...

Each run leaves RUNS/CORNER/BENCH.out (what `signoff sim` printed) and
RUNS/CORNER/BENCH.rc (its exit status).  A run that is missing, failed or
printed no number for a figure is a failure in the table.
"""

import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

# figures shown for each bench, in column order
FIGURES = {
    "startup":       ["settle_us"],
    "loop_main":     ["pm_deg"],
    "loop_nulling":  ["pm_deg"],
    "loop_autozero": ["pm_deg"],
    "loop_stage2":   ["pm_deg"],
    "loop_dacref":   ["pm_deg"],
    "idle":          ["offset_uv", "idd_ua", "gap_12_ns", "gap_21_ns"],
    "trim":          ["residual_mv", "gain_db", "code"],
}

BLOCKS = {
    "startup":       "bias",
    "loop_main":     "main_amp",
    "loop_nulling":  "nulling_amp",
    "loop_autozero": "nulling_amp",
    "loop_stage2":   "second_stage",
    "loop_dacref":   "pedestal_dac",
    "idle":          "clock_phases",
    "trim":          "trim_comparator",
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ConfigError(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str
    low: float | None = None
    high: float | None = None
    unit: str = ""
    corners: list | None = None

    def applies(self, corner):
        return self.corners is None or corner in self.corners

    def margin(self, value):
        """Distance inside the nearer limit, negative outside."""
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins)

    @property
    def limits(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        if self.low is not None:
            return f"at least {self.low:g}"
        return f"at most {self.high:g}"


@dataclass
class Run:
    figures: dict = field(default_factory=dict)
    fault: str = ""


@dataclass
class Cell:
    value: float | None
    state: str          # met, missed, failed or shown
    note: str = ""


# ----------------------------------------------------------------------------
#  Configuration
# ----------------------------------------------------------------------------

def read_config(path, root=Path(".")):
    """Corners of the file itself, and the judged rows of it and its includes."""
    path = Path(path)
    with open(path, "rb") as stream:
        top = tomllib.load(stream)
    corners = top.get("corner", [])
    if not corners:
        raise ConfigError(f"{path} defines no corner")

    rows, seen, pending = [], set(), [path]
    while pending:
        current = pending.pop()
        if current in seen:
            continue
        seen.add(current)
        with open(current, "rb") as stream:
            data = tomllib.load(stream)
        included = data.get("include", [])
        pending += [root / name for name in ([included] if isinstance(included, str) else included)]
        for entry in data.get("spec", []):
            if entry.get("stretch") or entry.get("samples"):
                continue
            if "min" not in entry and "max" not in entry:
                continue
            rows.append(Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"),
                            entry.get("unit", ""), entry.get("corners")))
    return corners, rows


def jobs(corners, benches):
    """(corner, bench) pairs, bench by bench, so the longest benches start first."""
    return [(corner["name"], bench) for bench in benches for corner in corners]


# ----------------------------------------------------------------------------
#  Run logs
# ----------------------------------------------------------------------------

def parse_run(text, bench, corner, status, deck_log=""):
    """Figures of one `signoff sim` run, or the reason it gives none.

    When signoff cuts its result line, the figures it left out are read from
    the deck's own log (deck_log), as "name = number" lines.
    """
    if status is None:
        return Run(fault="the run did not finish (no exit status)")
    label = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}(?: \S+=\S+)*: (.*)$")
    summaries = [match.group(1) for line in text.splitlines() if (match := label.match(line.strip()))]
    if not summaries:
        return Run(fault=f"no result line (exit status {status})")
    if len(summaries) > 1:
        return Run(fault="more than one result line")

    # signoff prints 30 figures at most and then "and N more"
    cut = re.search(r" and \d+ more$", summaries[0]) is not None
    pairs = re.sub(r" and \d+ more$", "", summaries[0]).split(", ")
    pair = re.compile(r"^(\w+)=(\S+)$")
    if not all(pair.match(one) for one in pairs):
        return Run(fault=summaries[0])
    if status not in (0, 1):
        return Run(fault=f"exit status {status}")
    figures = {}
    for one in pairs:
        name, word = pair.match(one).groups()
        if re.fullmatch(NUMBER, word) and math.isfinite(float(word)):
            figures[name] = float(word)
        else:
            figures[name] = None
    if cut:
        for match in re.finditer(rf"^(\w+) = ({NUMBER})\s*$", deck_log, re.M):
            name, word = match.groups()
            if name not in figures and math.isfinite(float(word)):
                figures[name] = float(word)
    return Run(figures=figures)


def read_run(folder, corner, bench):
    out = Path(folder) / corner / f"{bench}.out"
    code = Path(folder) / corner / f"{bench}.rc"
    if not out.exists():
        return Run(fault="no run log")
    status = None
    if code.exists() and re.fullmatch(r"\d+", code.read_text().strip()):
        status = int(code.read_text())
    logs = sorted((Path(folder) / corner / bench).glob(f"spec/{bench}/*/run.log"))
    deck_log = logs[0].read_text(errors="replace") if len(logs) == 1 else ""
    return parse_run(out.read_text(errors="replace"), bench, corner, status, deck_log)


# ----------------------------------------------------------------------------
#  Judgement
# ----------------------------------------------------------------------------

def judge(run, bench, name, corner, rows):
    figure = f"{bench}.{name}"
    applying = [row for row in rows if row.figure == figure and row.applies(corner)]
    if run.fault:
        return Cell(None, "failed", run.fault)
    value = run.figures.get(name)
    if value is None:
        word = "not a number" if name in run.figures else "not printed"
        return Cell(None, "failed", f"{name} {word}")
    if not applying:
        return Cell(value, "shown")
    missed = [row for row in applying if row.margin(value) < 0]
    if missed:
        return Cell(value, "missed", ", ".join(f"{row.name} {row.limits}" for row in missed))
    return Cell(value, "met")


def worst(cells, row):
    """(corner, cell) of the value with the least margin to the row, or None."""
    measured = [(corner, cell) for corner, cell in cells if cell.value is not None]
    if not measured:
        return None
    return min(measured, key=lambda item: row.margin(item[1].value))


def verdict(cells, row):
    """met, missed or failed over the crossings where the row applies."""
    states = {cell.state for _, cell in cells}
    if "failed" in states or not cells:
        return "failed"
    picked = worst(cells, row)
    return "missed" if row.margin(picked[1].value) < 0 else "met"


# ----------------------------------------------------------------------------
#  Table
# ----------------------------------------------------------------------------

def show(cell):
    if cell.state == "failed":
        return "**failed**"
    text = f"{cell.value:.4g}"
    if cell.state == "missed":
        return f"**{text} missed**"
    return text


def reason(fault):
    """A fault without the log path that signoff appends."""
    return re.sub(r";? see \S+$", "", fault.strip())


def list_table(caption, header, lines):
    out = [f".. list-table:: {caption}", "   :header-rows: 1", ""]
    for line in [header, *lines]:
        out.append("   * - " + str(line[0]))
        out += [f"     - {item}" for item in line[1:]]
    return out + [""]


def unjudged(rows, figure, names):
    """True for a figure whose rows hold at none of these corners."""
    held = [row for row in rows if row.figure == figure]
    return bool(held) and not any(row.applies(corner) for row in held for corner in names)


def title(text, mark):
    return [text, mark * len(text), ""]


def write_table(config, folder, benches, commit="", minutes=None, parallel=None):
    corners, rows = read_config(config)
    names = [corner["name"] for corner in corners]
    runs, cells = {}, {}
    for bench in benches:
        for corner in names:
            runs[corner, bench] = run = read_run(folder, corner, bench)
            for name in FIGURES.get(bench, []):
                cells[bench, name, corner] = judge(run, bench, name, corner, rows)

    failures = []
    for bench in benches:
        for corner in names:
            run = runs[corner, bench]
            if run.fault:
                failures.append((corner, bench, "every figure", reason(run.fault)))
                continue
            for name in FIGURES.get(bench, []):
                cell = cells[bench, name, corner]
                if cell.state == "failed":
                    failures.append((corner, bench, name, cell.note))
                elif cell.state == "missed":
                    failures.append((corner, bench, name, f"{cell.value:.4g} against {cell.note}"))

    made = f" at commit {commit}" if commit else ""
    cores = f" with {parallel} at once" if parallel else ""
    took = f" The {len(runs)} runs took {minutes:.0f} minutes{cores}." if minutes else ""

    text = title("Corner crossings", "=")
    text += [".. Generated by `make crossings` (doc/make_crossings.py). Do not edit.", ""]
    text += [
        "Each block's shortest testbench is run once at the crossings of the",
        "specification's supply, temperature and common-mode ranges, outside CI.",
        f"This page is generated by `make crossings`{made}, which runs `signoff sim`",
        "on the crossing configuration with one thread a run and keeps each run's",
        "log in build/crossings/CORNER/BENCH.out. The trim search is run at a",
        "pedestal of +5 mV, and the nulling loop with no offset inserted." + took,
        "A run that failed or printed no number for a figure counts as failed.",
        "",
    ]

    text += title("1. Crossings", "-")
    text += ["The crossing corners are listed in the following table.", ""]
    lines = [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
              f"{corner.get('res', 'typ')}/{corner.get('cap', 'typ')}",
              f"{corner.get('params', {}).get('vddd', '')}", f"{corner.get('params', {}).get('vcm', '')}"]
             for corner in corners]
    text += list_table("Crossing corners", ["Corner", "MOS", "VDD (V)", "Temp (C)", "Res/cap",
                                            "VDDD (V)", "VCM (V)"], lines)

    text += title("2. Worst case", "-")
    text += ["The worst measured value of each judged figure over the crossings is given",
             "in the following table, against the limit of its row.", ""]
    lines = []
    for bench in benches:
        for name in FIGURES.get(bench, []):
            for row in [row for row in rows if row.figure == f"{bench}.{name}"]:
                applying = [(corner, cells[bench, name, corner]) for corner in names if row.applies(corner)]
                if not applying:
                    continue
                picked = worst(applying, row)
                failed = sum(cell.state == "failed" for _, cell in applying)
                state = verdict(applying, row)
                lines.append([row.name, f"{bench}.{name}", f"{row.limits} {row.unit}".strip(),
                              f"{picked[1].value:.4g}" if picked else "none",
                              picked[0] if picked else "", f"{failed}",
                              state if state == "met" else f"**{state}**"])
    text += list_table("Worst value over the crossings",
                       ["Row", "Figure", "Limit", "Worst", "Corner", "Failed runs", "Status"], lines)

    text += title("3. Figures by block", "-")
    text += ["The figures of every run are given by block in the following tables.",
             "A figure whose row holds at typical only is shown and not judged.", ""]
    for bench in benches:
        figures = FIGURES.get(bench, [])
        text += title(f"{BLOCKS.get(bench, bench)}, {bench}", "~")
        text += [f"The {bench} testbench gives the following figures.", ""]
        lines = [[corner, *(show(cells[bench, name, corner]) for name in figures)] for corner in names]
        header = [name + " (not judged)" * unjudged(rows, f"{bench}.{name}", names) for name in figures]
        text += list_table(f"{bench} at the crossings", ["Corner", *header], lines)

    text += title("4. Failures", "-")
    if failures:
        text += ["The runs that failed and the figures that missed a limit are listed in the",
                 "following table.", ""]
        text += list_table("Failed runs and missed figures", ["Corner", "Bench", "Figure", "Reason"],
                           [list(failure) for failure in failures])
    else:
        text += ["Every run finished and every judged figure met its limit.", ""]
    return "\n".join(text).rstrip() + "\n", failures


# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------

def main(argv):
    if len(argv) >= 3 and argv[0] == "jobs":
        corners, _ = read_config(argv[1])
        for corner, bench in jobs(corners, argv[2:]):
            print(corner, bench)
        return 0
    if len(argv) >= 5 and argv[0] == "table":
        config, folder, output, benches = argv[1], Path(argv[2]), Path(argv[3]), argv[4:]
        commit = (folder / "commit").read_text().strip() if (folder / "commit").exists() else ""
        minutes = None
        if (folder / "seconds").exists():
            minutes = float((folder / "seconds").read_text()) / 60
        parallel = None
        if (folder / "parallel").exists():
            parallel = int((folder / "parallel").read_text())
        text, failures = write_table(config, folder, benches, commit, minutes, parallel)
        output.write_text(text)
        for corner, bench, name, why in failures:
            print(f"crossing {corner} {bench} ({name}): {why}")
        return 1 if failures else 0
    print(__doc__.strip().splitlines()[2], file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
