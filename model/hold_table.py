# ============================================================================
#  hold_table.py           table of the runs from disturbed holds
# ============================================================================
"""Collect the idle and trim runs of ``make hold_starts`` into an RST table.

Each run leaves its ngspice log as ``BENCH_CORNER_START.log`` in one folder.
A log that is missing, or that holds neither the figures nor one of the
bench's own failure messages, stops the table.
"""

import argparse
import re
import sys
from pathlib import Path

CORNERS = ["typical", "slow"]
STARTS = {
    "normal": "normal",
    "zero":   "holds at 0 V",
    "supply": "holds at VDD",
    "split":  "split",
}
HOLDS = ["azp_reset_v", "azn_reset_v", "auxp_reset_v", "auxn_reset_v"]
FIGURES = {
    "idle": ["offset_uv", "settle_us", "vaux_reset_v"] + HOLDS,
    "trim": ["residual_mv", "code"],
}
REQUIRED = {"idle": "offset_uv", "trim": "residual_mv"}
FAILURES = {
    "idle": ["transient stopped early",
             "held output still outside the settling band"],
    "trim": ["transient stopped early",
             "search ended too late for the residual window"],
}
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$")


class LogError(Exception):
    pass


def read_log(path, bench):
    """Figures of one run as {name: float}, with 'failure' for a stopped run."""
    return read_figures(path, FIGURES[bench], REQUIRED[bench], FAILURES[bench])


def parse_figures(path, names):
    """Text of a log and the figures named in names; a figure that is not a
    finite number raises LogError."""
    path = Path(path)
    if not path.is_file():
        raise LogError(f"{path}: no log")
    text = path.read_text(errors="replace")

    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise LogError(f"{path}: {match.group(1)} is not a number ({match.group(2)})")
            if value != value or value in (float("inf"), float("-inf")):
                raise LogError(f"{path}: {match.group(1)} is not finite")
            figures[match.group(1)] = value
    return text, figures


def read_commit(path):
    """Commit that a run's .commit file names."""
    path = Path(path)
    if not path.is_file():
        raise LogError(f"{path}: no commit")
    commit = path.read_text().strip()
    if not commit or len(commit.split()) != 1:
        raise LogError(f"{path}: no commit")
    return commit


def read_figures(path, names, required, failures):
    """Figures named in names, with 'failure' when a failure message is found.

    A log that holds neither the required figure nor a failure message, or a
    figure that is not a finite number, raises LogError.
    """
    text, figures = parse_figures(path, names)
    messages = [message for message in failures if message in text]
    messages += [line.strip() for line in text.splitlines() if "Timestep too small" in line][:1]
    if messages:
        figures["failure"] = "; ".join(messages)
    if required not in figures and not messages:
        raise LogError(f"{path}: no {required} and no failure message")
    return figures


def cell(figures, name, digits):
    if name in figures:
        return f"{figures[name]:.{digits}f}"
    return "none"


def release_error(figures):
    """Largest distance of a hold from vaux as RST_N rises, in mV."""
    if not all(name in figures for name in HOLDS + ["vaux_reset_v"]):
        return "none"
    error = max(abs(figures[name] - figures["vaux_reset_v"]) for name in HOLDS)
    return f"{1e3 * error:.2f}"


def shift(figures, normal, name, digits, scale=1):
    if name in figures and name in normal:
        difference = round(scale * (figures[name] - normal[name]), digits)
        return f"{difference + 0.0:+.{digits}f}"
    return "none"


def rows(folder):
    """Table rows, one for each corner and start, in a fixed order."""
    table = []
    failures = []
    for corner in CORNERS:
        idle = {start: read_log(Path(folder) / f"idle_{corner}_{start}.log", "idle")
                for start in STARTS}
        trim = {start: read_log(Path(folder) / f"trim_{corner}_{start}.log", "trim")
                for start in STARTS}
        for start, words in STARTS.items():
            table.append([
                corner, words,
                cell(idle[start], "offset_uv", 2),
                shift(idle[start], idle["normal"], "offset_uv", 2),
                release_error(idle[start]),
                cell(idle[start], "settle_us", 0),
                cell(trim[start], "residual_mv", 3),
                shift(trim[start], trim["normal"], "residual_mv", 2, scale=1e3),
                cell(trim[start], "code", 0),
            ])
            for bench, figures in (("idle", idle[start]), ("trim", trim[start])):
                if "failure" in figures:
                    failures.append(f"{bench} at {corner} from {words}: {figures['failure']}")
    return table, failures


HEADINGS = ["Corner", "Start", "Offset (uV)", "Offset shift (uV)",
            "Holds at release (mV)", "Settling (us)", "Residual (mV)",
            "Residual shift (uV)", "Code"]


def grid(table, headings=HEADINGS):
    """RST grid table."""
    widths = [max(len(str(row[column])) for row in [headings] + table)
              for column in range(len(headings))]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"
    double = rule.replace("-", "=")

    def line(row):
        return "|" + "|".join(f" {str(value):<{width}} " for value, width in zip(row, widths)) + "|"

    lines = [rule, line(headings), double]
    for row in table:
        lines += [line(row), rule]
    return lines


def listed(table, headings, notes, introduction):
    """Grid table, then the notes as a list after their introduction."""
    lines = grid(table, headings) + [""]
    if notes:
        lines += [introduction, ""] + [f"- {note}" for note in notes] + [""]
    return lines


def document(table, failures, command, commit):
    title = "Runs from disturbed hold nodes"
    lines = [
        title,
        "=" * len(title),
        "",
        f"This page is written by ``{command}`` (model/hold_table.py) from the",
        f"runs of commit {commit}, and is not edited by hand.",
        "",
        "1. Results",
        "----------",
        "",
        "The idle and trim benches start from a supply ramp with RST_N low",
        "until 200 us, which precharges the four hold nodes (AZP, AZN, AUXP",
        "and AUXN) to vaux. For these runs the holds were first set by an",
        "initial condition at 0 V, at VDD, or split (AZP and AUXP at 0 V, AZN",
        "and AUXN at VDD), before the reset switches act. In the normal start",
        "every node begins at 0 V, so it gives the same state as the 0 V start.",
        "",
        "The table below gives the offset, the largest distance of a hold from",
        "vaux just before RST_N rises and the settling time from the idle bench,",
        "and the residual and code from the trim bench at a +18 mV pedestal.",
        "Shifts are taken against the normal start at the same corner.",
        "",
    ]
    lines += listed(table, HEADINGS, failures, "The following runs gave no figure:")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder")
    parser.add_argument("output")
    parser.add_argument("--command", default="make hold_starts")
    parser.add_argument("--commit", required=True)
    arguments = parser.parse_args(argv)
    try:
        table, failures = rows(arguments.folder)
    except LogError as error:
        print(f"hold_table: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(document(table, failures, arguments.command, arguments.commit))
    return 0


if __name__ == "__main__":
    sys.exit(main())
