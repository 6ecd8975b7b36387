# ============================================================================
#  test_crossings.py       crossing table generator tests
# ============================================================================
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("make_crossings", ROOT / "doc" / "make_crossings.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)

PHASE_MARGIN = crossings.Row("pm_main", "loop_main.pm_deg", low=45, unit="deg")
SETTLING = crossings.Row("bias_startup", "startup.settle_us", high=100, unit="us")
OFFSET = crossings.Row("offset", "idle.offset_uv", low=-200, high=200, unit="uV")
CURRENT = crossings.Row("supply_current", "idle.idd_ua", high=50, unit="uA", corners=["typical"])
ROWS = [PHASE_MARGIN, SETTLING, OFFSET, CURRENT]


def write_run(folder, corner, bench, text, status=0):
    (folder / corner).mkdir(parents=True, exist_ok=True)
    (folder / corner / f"{bench}.out").write_text(text)
    if status is not None:
        (folder / corner / f"{bench}.rc").write_text(f"{status}\n")


# ----------------------------------------------------------------------------
#  Run logs
# ----------------------------------------------------------------------------

def test_known_run_is_read():
    text = ("loop_main ff_hot_3v0_cm0v8: ugf=8.665e+05, dc_gain_db=141.53, pm_deg=78.958\n"
            "row pm_main, met on the schematic: 78.9582 deg (at least 45) at ff_hot_3v0_cm0v8\n")
    run = crossings.parse_run(text, "loop_main", "ff_hot_3v0_cm0v8", 0)
    assert run.fault == ""
    assert run.figures == {"ugf": 8.665e5, "dc_gain_db": 141.53, "pm_deg": 78.958}


def test_condition_in_label_is_read():
    text = "trim ss_cold_3v0_cm1v6 pedestal_mv=5.0: residual_mv=-0.0712, gain_db=65.93, code=82\n"
    run = crossings.parse_run(text, "trim", "ss_cold_3v0_cm1v6", 0)
    assert run.figures == {"residual_mv": -0.0712, "gain_db": 65.93, "code": 82}


def test_figure_past_a_cut_line_fails():
    text = "idle x: offset_uv=-12.5, idd_ua=30.1 and 2 more\n"
    run = crossings.parse_run(text, "idle", "x", 0)
    assert crossings.judge(run, "idle", "idd_ua", "x", ROWS).value == pytest.approx(30.1)
    assert crossings.judge(run, "idle", "gap_12_ns", "x", ROWS).state == "failed"


def test_figure_past_a_cut_line_is_read_from_the_deck_log():
    text = "idle x: offset_uv=-12.5, idd_ua=30.1 and 2 more\n"
    deck_log = "offset_uv = -99\ngap_12_ns = 112\ngap_21_ns = nan\n"
    run = crossings.parse_run(text, "idle", "x", 0, deck_log)
    assert crossings.judge(run, "idle", "gap_12_ns", "x", ROWS).value == pytest.approx(112)
    assert crossings.judge(run, "idle", "offset_uv", "x", ROWS).value == pytest.approx(-12.5)
    assert crossings.judge(run, "idle", "gap_21_ns", "x", ROWS).state == "failed"


def test_deck_log_is_not_read_when_the_line_is_whole():
    run = crossings.parse_run("idle x: offset_uv=-12.5\n", "idle", "x", 0, "gap_12_ns = 112\n")
    assert crossings.judge(run, "idle", "gap_12_ns", "x", ROWS).state == "failed"


def test_other_corner_is_not_taken():
    text = "loop_main ss_cold_3v0_cm1v6: pm_deg=78.958\n"
    run = crossings.parse_run(text, "loop_main", "ss_cold_3v0", 0)
    assert run.fault


@pytest.mark.parametrize("text, status", [
    ("", 1),
    ("loop_main ff_hot_3v0_cm0v8: transient stopped early; see run.log\n", 1),
    ("loop_main ff_hot_3v0_cm0v8: no line 'name = number' was printed\n", 1),
    ("loop_main ff_hot_3v0_cm0v8: pm_deg=78.958\n", None),
    ("loop_main ff_hot_3v0_cm0v8: pm_deg=78.958\n", 2),
    ("loop_main ff_hot_3v0_cm0v8: pm_deg=78.958\nloop_main ff_hot_3v0_cm0v8: pm_deg=12\n", 0),
])
def test_broken_run_fails(text, status):
    run = crossings.parse_run(text, "loop_main", "ff_hot_3v0_cm0v8", status)
    cell = crossings.judge(run, "loop_main", "pm_deg", "ff_hot_3v0_cm0v8", ROWS)
    assert cell.state == "failed"


@pytest.mark.parametrize("word", ["none", "nan", "1.2.3", "40..50"])
def test_garbled_figure_fails(word):
    run = crossings.parse_run(f"loop_main x: dc_gain_db=141, pm_deg={word}\n", "loop_main", "x", 0)
    assert crossings.judge(run, "loop_main", "pm_deg", "x", ROWS).state == "failed"


def test_missing_log_fails(tmp_path):
    run = crossings.read_run(tmp_path, "x", "loop_main")
    assert crossings.judge(run, "loop_main", "pm_deg", "x", ROWS).state == "failed"


def test_missing_figure_fails():
    run = crossings.parse_run("loop_main x: dc_gain_db=141\n", "loop_main", "x", 0)
    cell = crossings.judge(run, "loop_main", "pm_deg", "x", ROWS)
    assert cell.state == "failed"
    assert "not printed" in cell.note


# ----------------------------------------------------------------------------
#  Judgement
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bench, name, value, state", [
    ("loop_main", "pm_deg", 45.0, "met"),
    ("loop_main", "pm_deg", 44.9, "missed"),
    ("startup", "settle_us", 99.0, "met"),
    ("startup", "settle_us", 101.0, "missed"),
    ("idle", "offset_uv", -199.0, "met"),
    ("idle", "offset_uv", -201.0, "missed"),
    ("idle", "offset_uv", 201.0, "missed"),
    ("idle", "idd_ua", 80.0, "shown"),
])
def test_limits(bench, name, value, state):
    run = crossings.Run(figures={name: value})
    assert crossings.judge(run, bench, name, "ss_cold_3v0_cm0v8", ROWS).state == state


def test_typical_only_row_is_judged_at_typical():
    run = crossings.Run(figures={"idd_ua": 80.0})
    assert crossings.judge(run, "idle", "idd_ua", "typical", ROWS).state == "missed"


@pytest.mark.parametrize("row, values, corner", [
    (PHASE_MARGIN, [61.0, 52.0], "b"),
    (SETTLING, [12.0, 30.0], "b"),
    (OFFSET, [-150.0, 120.0], "a"),
    (OFFSET, [20.0, 190.0], "b"),
])
def test_worst_in_both_orders(row, values, corner):
    cells = [(name, crossings.Cell(value, "met")) for name, value in zip("ab", values)]
    assert crossings.worst(cells, row)[0] == corner
    assert crossings.worst(cells[::-1], row)[0] == corner


def test_failed_run_fails_the_row():
    cells = [("a", crossings.Cell(60.0, "met")), ("b", crossings.Cell(None, "failed", "no run log"))]
    for order in (cells, cells[::-1]):
        assert crossings.worst(order, PHASE_MARGIN)[0] == "a"
        assert crossings.verdict(order, PHASE_MARGIN) == "failed"


def test_missed_value_misses_the_row():
    cells = [("a", crossings.Cell(60.0, "met")), ("b", crossings.Cell(40.0, "missed"))]
    for order in (cells, cells[::-1]):
        assert crossings.verdict(order, PHASE_MARGIN) == "missed"


def test_row_with_no_run_fails():
    assert crossings.verdict([], PHASE_MARGIN) == "failed"


def test_log_path_is_left_out_of_the_reason():
    fault = "ngspice: Timestep too small; see build/crossings/a/trim/run.log"
    assert crossings.reason(fault) == "ngspice: Timestep too small"


# ----------------------------------------------------------------------------
#  Configuration and table
# ----------------------------------------------------------------------------

def test_crossing_configuration(monkeypatch):
    monkeypatch.chdir(ROOT)
    corners, rows = crossings.read_config("signoff/crossings/readout.toml")
    names = [corner["name"] for corner in corners]
    assert len(names) == 10 and "typical" not in names
    figures = {row.figure for row in rows}
    assert {"loop_main.pm_deg", "startup.settle_us", "idle.gap_12_ns", "trim.residual_mv"} <= figures
    gap = next(row for row in rows if row.figure == "idle.gap_21_ns")
    assert (gap.low, gap.high) == (50, 200)


def test_table_marks_every_failure(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    Path("limits.toml").write_text(
        '[[spec]]\nname = "pm_main"\nfigure = "loop_main.pm_deg"\nmin = 45\nunit = "deg"\n')
    Path("crossings.toml").write_text(
        'include = "limits.toml"\n'
        '[[corner]]\nname = "a"\nprocess = "ss"\nvdd = 3.0\ntemp = -20\n'
        '[[corner]]\nname = "b"\nprocess = "ff"\nvdd = 3.6\ntemp = 85\n'
        '[[corner]]\nname = "c"\nprocess = "ff"\nvdd = 3.0\ntemp = 85\n')
    runs = tmp_path / "runs"
    write_run(runs, "a", "loop_main", "loop_main a: pm_deg=62.5\n")
    write_run(runs, "b", "loop_main", "loop_main b: pm_deg=38.25\n", status=1)
    text, failures = crossings.write_table("crossings.toml", runs, ["loop_main"])
    assert [(corner, bench) for corner, bench, _, _ in failures] == [("b", "loop_main"), ("c", "loop_main")]
    assert "38.25 against pm_main at least 45" in failures[0][3]
    assert failures[1][3] == "no run log"
    assert "62.5" in text and "**38.25 missed**" in text and "**failed**" in text


def test_typical_only_figure_is_marked():
    assert crossings.unjudged(ROWS, "idle.idd_ua", ["a", "b"])
    assert not crossings.unjudged(ROWS, "idle.offset_uv", ["a", "b"])
    assert not crossings.unjudged(ROWS, "trim.code", ["a", "b"])
