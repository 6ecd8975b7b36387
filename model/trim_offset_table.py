# ============================================================================
#  trim_offset_table.py    table of the trim runs on offset nulls
# ============================================================================
"""Collect the trim runs of ``make trim_offsets`` into an RST table.

The folder holds ``sample_K.log`` for each mismatch sample and
``offset_CORNER_CASE.log`` for each inserted offset, each with a
``.commit`` file beside it or, for the samples, ``samples.commit``.  A log
that is missing, or that holds neither the residual nor one of the trim
bench's failure messages, stops the table.  A run that stopped or missed a
limit stays in the table as a miss.
"""

import argparse
import sys
from pathlib import Path

from model.hold_table import LogError, listed, read_commit, read_figures

OFFSETS = [
    ("typical", 15), ("typical", -15),
    ("slow", 15), ("slow", -15),
    ("fast", 15), ("fast", -15),
    ("typical", 2), ("typical", -2),
]
NAMES = ["residual_mv", "gain_db", "code", "auxp_change_mv", "auxn_change_mv"]
FAILURES = [
    "transient stopped early",
    "search ended too late for the residual window",
    "Unable to open input file",
    "mismatched XSPICE/co-simulator input counts",
]

# specification's limits
RESIDUAL_MV = 0.25
GAIN_DB = (64.8, 66.8)

HEADINGS = ["Run", "Corner", "Sample or offset", "Code", "Residual (mV)",
            "Gain (dB)", "AUXP change (mV)", "AUXN change (mV)", "Result"]


def offset_case(corner, offset_mv):
    sign = "p" if offset_mv > 0 else "m"
    return f"offset_{corner}_{sign}{abs(offset_mv)}"


def read_run(path):
    return read_figures(path, NAMES, "residual_mv", FAILURES)


def verdict(figures):
    """'meets', or 'miss' with the reasons."""
    reasons = []
    if "failure" in figures:
        reasons.append(figures["failure"])
    residual = figures.get("residual_mv")
    gain = figures.get("gain_db")
    if residual is None:
        reasons.append("no residual")
    elif abs(residual) > RESIDUAL_MV:
        reasons.append(f"residual {residual:+.3f} mV outside +-{RESIDUAL_MV} mV")
    if gain is None:
        reasons.append("no gain")
    elif not GAIN_DB[0] <= gain <= GAIN_DB[1]:
        reasons.append(f"gain {gain:.2f} dB outside {GAIN_DB[0]} to {GAIN_DB[1]} dB")
    return reasons


def cell(figures, name, digits):
    if name in figures:
        return f"{figures[name]:.{digits}f}"
    return "none"


def row(kind, corner, case, figures):
    reasons = verdict(figures)
    return [kind, corner, case,
            cell(figures, "code", 0), cell(figures, "residual_mv", 3),
            cell(figures, "gain_db", 2), cell(figures, "auxp_change_mv", 2),
            cell(figures, "auxn_change_mv", 2),
            "miss" if reasons else "meets"], reasons


def rows(folder, samples):
    """Table rows in a fixed order, the misses and the commits of the runs."""
    folder = Path(folder)
    table, misses, commits = [], [], []

    commits.append(read_commit(folder / "samples.commit"))
    for sample in range(1, samples + 1):
        figures = read_run(folder / f"sample_{sample}.log")
        line, reasons = row("mismatch", "typical", f"sample {sample}", figures)
        table.append(line)
        if reasons:
            misses.append(f"mismatch sample {sample}: " + "; ".join(reasons))

    for corner, offset_mv in OFFSETS:
        case = offset_case(corner, offset_mv)
        commits.append(read_commit(folder / f"{case}.commit"))
        figures = read_run(folder / f"{case}.log")
        line, reasons = row("offset", corner, f"{offset_mv:+d} mV", figures)
        table.append(line)
        if reasons:
            misses.append(f"{offset_mv:+d} mV at {corner}: " + "; ".join(reasons))

    return table, misses, sorted(set(commits))


def document(table, misses, commits, command, samples):
    title = "Trim searches on a null with offset"
    met = sum(1 for line in table if line[-1] == "meets")
    lines = [
        title,
        "=" * len(title),
        "",
        f"This page is written by ``{command}`` (model/trim_offset_table.py)",
        f"from the runs of commit {', '.join(commits)}, and is not edited by hand.",
        "",
        "1. Runs",
        "-------",
        "",
        "Every run is the trim bench from a supply ramp with RST_N low until",
        "200 us, so the four holds start at vaux, and a +5 mV pedestal. The",
        f"mismatch runs are the CI's trim deck at typical in the {samples} fixed-seed",
        f"samples (seeds 1 to {samples}) that the offset_mismatch row draws. The offset",
        "runs use benches/trim_offset.sp, whose bench copy of the top level",
        "places a source in series with the main amplifier's non-inverting",
        "gate, after the node that the nulling amplifier senses, so the null",
        "has to carry the inserted offset through the search. The specification's",
        f"limits are a residual within +-{RESIDUAL_MV} mV and a gain of {GAIN_DB[0]}",
        f"to {GAIN_DB[1]} dB. The AUXP and AUXN changes are the largest excursions of",
        "each main aux hold while phi2 is held off during the search.",
        "",
        "2. Results",
        "----------",
        "",
        f"The table below gives each run. {met} of {len(table)} runs meet both limits.",
        "",
    ]
    lines += listed(table, HEADINGS, misses, "The following runs missed:")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder")
    parser.add_argument("output")
    parser.add_argument("--samples", type=int, default=10)
    parser.add_argument("--command", default="make trim_offsets")
    arguments = parser.parse_args(argv)
    try:
        table, misses, commits = rows(arguments.folder, arguments.samples)
    except LogError as error:
        print(f"trim_offset_table: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(
        document(table, misses, commits, arguments.command, arguments.samples))
    return 0


if __name__ == "__main__":
    sys.exit(main())
