# ============================================================================
#  test_flow_figures.py    routing and slack figures of the flow
# ============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

from model.flow_figures import (ReportError, category_path, klayout_rules, klayout_violations,
                                read_slack, route_violations, worst)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def figures(drc, slack, klayout="flow_klayout_clean.lyrdb"):
    result = subprocess.run([sys.executable, "-m", "model.flow_figures",
                             str(CASES / drc), str(CASES / slack), str(CASES / klayout)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return result.returncode, values


# ----------------------------------------------------------------------------
#  Known answers
# ----------------------------------------------------------------------------

def test_clean_run():
    code, values = figures("flow_drc_clean.rpt", "flow_slack.log")
    assert code == 0
    assert values == {"router_violations": 0, "antenna_nets": 0, "klayout_violations": 0,
                      "route_violations": 0,
                      "setup_slack_ns": pytest.approx(20998.8981, abs=1e-4),
                      "hold_slack_ns": pytest.approx(0.0998, abs=1e-4)}


def test_violations_counted():
    assert route_violations(CASES / "flow_drc_two.rpt") == 2
    assert route_violations(CASES / "flow_drc_clean.rpt") == 0


def test_antennas_add_to_violations():
    code, values = figures("flow_drc_two.rpt", "flow_slack_slow_worse.log")
    assert code == 0
    assert values["route_violations"] == 5


# ----------------------------------------------------------------------------
#  KLayout report
# ----------------------------------------------------------------------------

def test_klayout_markers_by_rule():
    assert klayout_rules(CASES / "flow_klayout_five.lyrdb") == {"M1.b": 2, "M2.j": 1, "Ant.b_Metal1": 2}
    assert klayout_violations(CASES / "flow_klayout_five.lyrdb") == 5


def test_klayout_clean_report():
    assert klayout_violations(CASES / "flow_klayout_clean.lyrdb") == 0


def test_every_source_adds_to_violations():
    code, values = figures("flow_drc_two.rpt", "flow_slack_slow_worse.log", "flow_klayout_five.lyrdb")
    assert code == 0
    assert values["router_violations"] == 2
    assert values["antenna_nets"] == 3
    assert values["klayout_violations"] == 5
    assert values["route_violations"] == 10


@pytest.mark.parametrize("text, path", [
    ("'M1.b'", ("M1.b",)),
    ("M1.b", ("M1.b",)),
    ("'Ant'.'Ant.b_Metal1'", ("Ant", "Ant.b_Metal1")),
])
def test_category_path(text, path):
    assert category_path(text) == path


# ----------------------------------------------------------------------------
#  Worse corner, in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["flow_slack_slow_worse.log", "flow_slack_fast_worse.log"])
def test_worse_corner(case):
    slack, antennas = read_slack(CASES / case)
    assert antennas == 3
    assert worst(slack) == (pytest.approx(-1.25), pytest.approx(-0.04))


def test_negative_slack_keeps_its_sign():
    code, values = figures("flow_drc_clean.rpt", "flow_slack_fast_worse.log")
    assert code == 0
    assert values["setup_slack_ns"] == pytest.approx(-1.25)
    assert values["hold_slack_ns"] == pytest.approx(-0.04)


# ----------------------------------------------------------------------------
#  Missing and garbled reports
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("drc, slack", [
    ("flow_drc_absent.rpt", "flow_slack.log"),
    ("flow_drc_garbled.rpt", "flow_slack.log"),
    ("flow_drc_clean.rpt", "flow_slack_absent.log"),
    ("flow_drc_clean.rpt", "flow_slack_one_corner.log"),
    ("flow_drc_clean.rpt", "flow_slack_garbled.log"),
    ("flow_drc_clean.rpt", "flow_slack_no_antenna.log"),
])
def test_bad_report_fails(drc, slack):
    code, values = figures(drc, slack)
    assert code != 0
    assert values == {}


@pytest.mark.parametrize("klayout", [
    "flow_klayout_absent.lyrdb",
    "flow_klayout_garbled.lyrdb",
    "flow_klayout_unfinished.lyrdb",
    "flow_klayout_no_antenna.lyrdb",
])
def test_bad_klayout_report_fails(klayout):
    code, values = figures("flow_drc_clean.rpt", "flow_slack.log", klayout)
    assert code != 0
    assert values == {}


@pytest.mark.parametrize("old, new", [
    ("<top-cell>trim_sar</top-cell>", "<top-cell>nulling_amp</top-cell>"),
    ("<category>'M2.j'</category>", "<category>'M3.j'</category>"),
    (" <items>", " <item-list>"),
])
def test_edited_klayout_report_fails(tmp_path, old, new):
    report = tmp_path / "drc.lyrdb"
    text = (CASES / "flow_klayout_five.lyrdb").read_text()
    assert old in text
    report.write_text(text.replace(old, new))
    with pytest.raises(ReportError):
        klayout_rules(report)


def test_empty_klayout_report_fails(tmp_path):
    report = tmp_path / "drc.lyrdb"
    report.write_text("")
    with pytest.raises(ReportError):
        klayout_rules(report)


def test_repeated_corner_fails(tmp_path):
    log = tmp_path / "slack.log"
    log.write_text((CASES / "flow_slack.log").read_text()
                   + "corner fast setup_ns 1.0 hold_ns 1.0\n")
    with pytest.raises(ReportError):
        read_slack(log)
