# ============================================================================
#  correction_terms.py     clocked against frozen offset correction
# ============================================================================
"""Collect the runs of ``make correction_terms`` into an RST page.

Each case leaves ``clocked_CASE.log`` (the correction bench) and
``frozen_CASE.log`` (loop_nulling) in one folder, each with a ``.commit``
file beside it.  A missing log or commit, or a figure that is not a finite
number, stops the page.  A run that stopped or printed no figure is listed
as failed.
"""

import argparse
import math
import sys
from pathlib import Path

from model.hold_table import LogError, listed, parse_figures, read_commit

CASES = [("typical", offset) for offset in (-15, -10, -5, 0, 5, 10, 15)]
CASES += [("slow", -15), ("slow", 15), ("fast", -15), ("fast", 15)]

EDGES = ["auxp_p1_before_mv", "auxp_p1_after_mv", "auxp_p1_end_mv", "auxp_p2_after_mv",
         "auxp_p2_end_mv", "azn_p1_before_mv", "azn_p1_after_mv", "azn_p1_end_mv",
         "nout_p1_end_mv"]
CLOCKED = ["offset_uv", "auxp_excess_mv", "out1_p1_mv", "out1_p2_mv"] + EDGES
FROZEN = ["dc_gain_db", "out_vmid_mv", "ugf_hz"]
FAILURES = {
    "clocked": ["transient stopped early"],
    "frozen": ["the phi2 operating point was not found",
               "the loop gain is positive at DC"],
}

CHANNEL_GAIN = 2020

# Each hold is two 29 um cap_cmim squares.  The kit's capacitor corner makes
# them 10 % larger at slow (wcs) and 10 % smaller at fast (bcs).
HOLD_F = {"typical": 2.54e-12, "slow": 2.79e-12, "fast": 2.29e-12}

# A swing this small gives no capacitance worth printing.
SWING_FLOOR_MV = 50

CASE_HEADINGS = ["Corner", "Offset (mV)"]


def case_name(corner, offset_mv):
    sign = "p" if offset_mv > 0 else "m" if offset_mv < 0 else ""
    return f"{corner}_{sign}{abs(offset_mv)}"


def offset_label(offset_mv):
    return f"{offset_mv:+d}" if offset_mv else "0"


def read_run(path, kind):
    """Figures of one run, with 'failure' for a run that gave no result."""
    names = CLOCKED if kind == "clocked" else FROZEN
    text, figures = parse_figures(path, names)

    reasons = [message for message in FAILURES[kind] if message in text]
    reasons += [line.strip() for line in text.splitlines() if "Timestep too small" in line][:1]
    missing = [name for name in names if name not in figures]
    if missing and not reasons:
        more = f" and {len(missing) - 1} more" if len(missing) > 1 else ""
        reasons.append(f"no {missing[0]}{more}")
    elif missing:
        figures = {}
    if reasons:
        figures["failure"] = "; ".join(reasons)
    return figures


# ----------------------------------------------------------------------------
#  Derived figures
# ----------------------------------------------------------------------------

def clocked_factor(offset_mv, figures):
    """Inserted offset over the remaining one, positive when it is corrected."""
    residual = figures.get("offset_uv")
    if offset_mv == 0 or not residual:
        return None
    return -1e3 * offset_mv / residual


def decibels(factor):
    if factor is None or factor <= 0:
        return None
    return 20 * math.log10(factor)


def frozen_residual_uv(figures):
    if "out_vmid_mv" not in figures:
        return None
    return 1e3 * figures["out_vmid_mv"] / CHANNEL_GAIN


def frozen_factor(figures):
    if "dc_gain_db" not in figures:
        return None
    return 10 ** (figures["dc_gain_db"] / 20)


def node_capacitance_ff(swing_mv, step_mv, hold_f):
    """Capacitance that, shared with the hold, gives step_mv for swing_mv."""
    if abs(swing_mv) < SWING_FLOOR_MV or swing_mv == step_mv:
        return None
    return 1e15 * hold_f * step_mv / (swing_mv - step_mv)


def edge_terms(figures, corner):
    """Swings and steps at the two phase edges, in mV, and their capacitance.

    At the phi2 edge the output node comes from AZN (its phi1 level) onto
    AUXP; at the phi1 edge it comes from AUXP onto AZN.
    """
    if not all(name in figures for name in EDGES):
        return None
    terms = {
        "phi2_swing": figures["nout_p1_end_mv"] - figures["auxp_p1_end_mv"],
        "phi2_step": figures["auxp_p2_after_mv"] - figures["auxp_p1_end_mv"],
        "phi1_swing": figures["auxp_p1_before_mv"] - figures["azn_p1_before_mv"],
        "phi1_step": figures["azn_p1_after_mv"] - figures["azn_p1_before_mv"],
        "opening_step": figures["auxp_p1_after_mv"] - figures["auxp_p1_before_mv"],
    }
    terms["phi2_c"] = node_capacitance_ff(terms["phi2_swing"], terms["phi2_step"], HOLD_F[corner])
    terms["phi1_c"] = node_capacitance_ff(terms["phi1_swing"], terms["phi1_step"], HOLD_F[corner])
    return terms


def number(value, digits, sign=False):
    if value is None:
        return "none"
    value = round(value, digits) + 0.0
    return f"{value:+.{digits}f}" if sign else f"{value:.{digits}f}"


# ----------------------------------------------------------------------------
#  Tables
# ----------------------------------------------------------------------------

def residual_row(corner, offset_mv, clocked, frozen):
    factor = clocked_factor(offset_mv, clocked)
    frozen_times = frozen_factor(frozen)
    ratio = frozen_times / factor if factor and frozen_times else None
    return [corner, offset_label(offset_mv),
            "failed" if "failure" in clocked else number(clocked.get("offset_uv"), 2, True),
            "failed" if "failure" in clocked else number(factor, 0),
            "failed" if "failure" in clocked else number(decibels(factor), 1),
            "failed" if "failure" in frozen else number(frozen_residual_uv(frozen), 2, True),
            "failed" if "failure" in frozen else number(frozen.get("dc_gain_db"), 2),
            "failed" if "failure" in frozen else number(frozen_times, 0),
            number(ratio, 1) if "failure" not in clocked and "failure" not in frozen else "failed"]


def hold_row(corner, offset_mv, clocked):
    if "failure" in clocked:
        return [corner, offset_label(offset_mv)] + ["failed"] * 9
    values = [clocked.get(name) for name in
              ["auxp_p1_before_mv", "auxp_p1_after_mv", "auxp_p1_end_mv", "auxp_p2_after_mv",
               "azn_p1_before_mv", "azn_p1_after_mv", "azn_p1_end_mv"]]
    return ([corner, offset_label(offset_mv)] + [number(value, 2) for value in values]
            + [number(clocked.get("out1_p1_mv"), 2, True), number(clocked.get("out1_p2_mv"), 2, True)])


def term_row(corner, offset_mv, clocked):
    terms = None if "failure" in clocked else edge_terms(clocked, corner)
    if terms is None:
        return [corner, offset_label(offset_mv)] + ["failed"] * 8
    return [corner, offset_label(offset_mv),
            number(terms["phi2_swing"], 1, True), number(terms["phi2_step"], 2, True),
            number(terms["phi2_c"], 1),
            number(terms["phi1_swing"], 1, True), number(terms["phi1_step"], 2, True),
            number(terms["phi1_c"], 1),
            number(terms["opening_step"], 3, True),
            number(clocked.get("auxp_excess_mv"), 3, True)]


RESIDUAL_HEADINGS = CASE_HEADINGS + ["Clocked residual (uV)", "Clocked factor", "Clocked (dB)",
                                     "Frozen residual (uV)", "Frozen loop gain (dB)",
                                     "Frozen factor", "Frozen over clocked"]
HOLD_HEADINGS = CASE_HEADINGS + ["AUXP end of phi2", "AUXP after phi1 edge", "AUXP end of phi1",
                                 "AUXP after phi2 edge", "AZN end of phi2", "AZN after phi1 edge",
                                 "AZN end of phi1", "OUT1 phi1", "OUT1 phi2"]
TERM_HEADINGS = CASE_HEADINGS + ["Swing at phi2 edge (mV)", "AUXP step (mV)", "Node from AUXP (fF)",
                                 "Swing at phi1 edge (mV)", "AZN step (mV)", "Node from AZN (fF)",
                                 "AUXP opening step (mV)", "AUXP mean excess (mV)"]


def collect(folder):
    """Rows of the three tables, the failures and the commits of the runs."""
    folder = Path(folder)
    residuals, holds, terms, failures, commits = [], [], [], [], []
    runs = {}
    for corner, offset_mv in CASES:
        case = case_name(corner, offset_mv)
        clocked = read_run(folder / f"clocked_{case}.log", "clocked")
        frozen = read_run(folder / f"frozen_{case}.log", "frozen")
        commits += [read_commit(folder / f"clocked_{case}.commit"),
                    read_commit(folder / f"frozen_{case}.commit")]
        runs[(corner, offset_mv)] = (clocked, frozen)
        residuals.append(residual_row(corner, offset_mv, clocked, frozen))
        holds.append(hold_row(corner, offset_mv, clocked))
        terms.append(term_row(corner, offset_mv, clocked))
        for bench, figures in (("correction", clocked), ("loop_nulling", frozen)):
            if "failure" in figures:
                failures.append(f"{bench} at {corner}, {offset_label(offset_mv)} mV: {figures['failure']}")
    return {"residuals": residuals, "holds": holds, "terms": terms, "failures": failures,
            "commits": sorted(set(commits)), "runs": runs}


def spread(values, digits, unit):
    values = [value for value in values if value is not None]
    if not values:
        return "none"
    return f"{min(values):.{digits}f} to {max(values):.{digits}f} {unit}"


def summary(runs):
    """Ranges quoted in the text, over the runs with 10 mV or more inserted."""
    factors, ratios, capacitances, openings = [], [], [], []
    for (corner, offset_mv), (clocked, frozen) in runs.items():
        if "failure" in clocked:
            continue
        terms = edge_terms(clocked, corner)
        if terms:
            openings.append(terms["opening_step"])
        if abs(offset_mv) < 10:
            continue
        factor = clocked_factor(offset_mv, clocked)
        factors.append(factor)
        if "failure" not in frozen and factor:
            ratios.append(frozen_factor(frozen) / factor)
        if terms:
            capacitances += [terms["phi2_c"], terms["phi1_c"]]
    return {"factors": spread(factors, 0, "times"), "ratios": spread(ratios, 1, "times"),
            "capacitance": spread(capacitances, 0, "fF"), "openings": spread(openings, 2, "mV")}


def document(tables, command):
    title = "Clocked correction of a main-amplifier offset"
    ranges = summary(tables["runs"])
    lines = [
        title,
        "=" * len(title),
        "",
        f"This page is written by ``{command}`` (model/correction_terms.py) from the",
        f"runs of commit {', '.join(tables['commits'])}, and is not edited by hand.",
        "",
        "1. Runs",
        "-------",
        "",
        "Each case inserts the same main-amplifier offset in two benches. The",
        "correction bench runs the clocked channel for 1.61 ms from RST_N, and",
        "reads the holds at the phase edges of its last period. NCLK falls at",
        "1540 us (phi1 follows) and rises at 1575 us (phi2 follows), and each edge",
        "is read 0.1 us before NCLK moves and 0.5 us after it. loop_nulling",
        "freezes the channel in phi2 and gives the DC return ratio of the",
        "nulling loop by .ac, and the frozen residual is its operating point's",
        f"OUT offset over the channel gain of {CHANNEL_GAIN}. Each factor is the inserted",
        "offset over the remaining one.",
        "",
        "2. Residual against offset",
        "--------------------------",
        "",
        "The table below gives the remaining input-referred offset of both",
        "benches. With 10 mV or more inserted the clocked channel divides the",
        f"offset by {ranges['factors']}, which is {ranges['ratios']} less than the",
        "frozen loop gain.",
        "",
    ]
    lines += listed(tables["residuals"], RESIDUAL_HEADINGS, [], "")
    lines += [
        "3. Holds at the phase edges",
        "---------------------------",
        "",
        "The table below gives the hold voltages in mV, and OUT1 less ACT in mV",
        "averaged over each phase of the last period. In phi1 the nulling",
        "output node sits on AZN, and in phi2 on AUXP.",
        "",
    ]
    lines += listed(tables["holds"], HOLD_HEADINGS, [], "")
    lines += [
        "4. Terms",
        "--------",
        "",
        "At each edge the output node carries the other hold's level onto the",
        "hold it joins. The swing is that difference, and the step is what the",
        "hold shows 0.5 us later. The node capacitance is the one that, shared",
        f"with the hold ({HOLD_F['typical'] * 1e12:.2f} pF at typical, {HOLD_F['slow'] * 1e12:.2f} at slow and "
        f"{HOLD_F['fast'] * 1e12:.2f} at fast),",
        "gives that step for that swing. The opening step is",
        "AUXP's change as its switch opens at the end of phi2, which is the hold",
        "switch's own charge. The mean excess is AUXP's average over the last",
        "period less its value at the end of phi2.",
        "",
        f"With 10 mV or more inserted the steps give {ranges['capacitance']} on the output node,",
        f"and the opening steps of every run are {ranges['openings']}.",
        "",
    ]
    lines += listed(tables["terms"], TERM_HEADINGS, tables["failures"],
                    "The following runs failed:")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder")
    parser.add_argument("output")
    parser.add_argument("--command", default="make correction_terms")
    arguments = parser.parse_args(argv)
    try:
        tables = collect(arguments.folder)
    except LogError as error:
        print(f"correction_terms: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(document(tables, arguments.command))
    return 0


if __name__ == "__main__":
    sys.exit(main())
