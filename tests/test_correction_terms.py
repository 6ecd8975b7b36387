# ============================================================================
#  test_correction_terms.py  clocked against frozen correction page
# ============================================================================
import math
import shutil
from pathlib import Path

import pytest

from model import correction_terms as terms_module
from model.hold_table import LogError

CASES = Path(__file__).parent / "cases"
CLOCKED = CASES / "correction_clocked.log"
FROZEN = CASES / "correction_frozen.log"


def fill(folder, replace=None, commit="2aefeef"):
    """Every log and commit of the page, each from the +15 mV typical runs."""
    replace = replace or {}
    for corner, offset in terms_module.CASES:
        case = terms_module.case_name(corner, offset)
        for kind, source in (("clocked", CLOCKED), ("frozen", FROZEN)):
            name = f"{kind}_{case}"
            shutil.copy(replace.get(name, source), folder / f"{name}.log")
            (folder / f"{name}.commit").write_text(commit + "\n")


# ----------------------------------------------------------------------------
#  Figures and derived terms
# ----------------------------------------------------------------------------

def test_figures_of_good_logs():
    clocked = terms_module.read_run(CLOCKED, "clocked")
    frozen = terms_module.read_run(FROZEN, "frozen")
    assert "failure" not in clocked and "failure" not in frozen
    assert clocked["offset_uv"] == -53.6035
    assert clocked["auxp_p2_after_mv"] == 465.288
    assert frozen == {"dc_gain_db": 65.3682, "out_vmid_mv": -7.46489, "ugf_hz": 14167.6}


def test_node_capacitance_from_the_edges():
    figures = terms_module.read_run(CLOCKED, "clocked")
    terms = terms_module.edge_terms(figures, "typical")
    assert terms["phi2_swing"] == pytest.approx(761.928, abs=1e-3)
    assert terms["phi2_step"] == pytest.approx(20.086, abs=1e-3)
    assert terms["phi2_c"] == pytest.approx(68.78, abs=0.05)
    assert terms["phi1_swing"] == pytest.approx(-761.143, abs=1e-3)
    assert terms["phi1_c"] == pytest.approx(62.55, abs=0.05)
    assert terms["opening_step"] == pytest.approx(-0.378, abs=1e-3)


def test_capacitance_follows_the_corner_hold():
    typical = terms_module.node_capacitance_ff(760.0, 20.0, terms_module.HOLD_F["typical"])
    slow = terms_module.node_capacitance_ff(760.0, 20.0, terms_module.HOLD_F["slow"])
    assert slow / typical == pytest.approx(2.79 / 2.54)
    assert terms_module.node_capacitance_ff(-760.0, -20.0, 2.54e-12) == pytest.approx(typical)
    assert terms_module.node_capacitance_ff(760.0, -20.0, 2.54e-12) < 0
    assert terms_module.node_capacitance_ff(0.7, 0.2, 2.54e-12) is None


def test_clocked_factor_sign_and_size():
    assert terms_module.clocked_factor(15, {"offset_uv": -53.6035}) == pytest.approx(279.83, abs=0.01)
    assert terms_module.clocked_factor(-15, {"offset_uv": 50.1658}) == pytest.approx(299.01, abs=0.01)
    assert terms_module.clocked_factor(15, {"offset_uv": 53.6035}) < 0
    assert terms_module.clocked_factor(0, {"offset_uv": -1.67}) is None


def test_decibels_of_a_factor():
    assert terms_module.decibels(1000.0) == pytest.approx(60.0)
    assert terms_module.decibels(-280.0) is None
    assert terms_module.decibels(None) is None


def test_frozen_figures():
    frozen = {"dc_gain_db": 60.0, "out_vmid_mv": -7.464}
    assert terms_module.frozen_factor(frozen) == pytest.approx(1000.0)
    assert terms_module.frozen_residual_uv(frozen) == pytest.approx(-3.695, abs=1e-3)


def test_ranges_in_either_order():
    low = ({"offset_uv": -100.0}, {"dc_gain_db": 60.0})
    high = ({"offset_uv": -10.0}, {"dc_gain_db": 60.0})
    forward = terms_module.summary({("typical", 15): low, ("fast", 15): high})
    backward = terms_module.summary({("fast", 15): high, ("typical", 15): low})
    assert forward["factors"] == backward["factors"] == "150 to 1500 times"
    assert forward["ratios"] == backward["ratios"] == "0.7 to 6.7 times"


# ----------------------------------------------------------------------------
#  The page
# ----------------------------------------------------------------------------

def test_page_names_its_command_and_commit(tmp_path):
    fill(tmp_path)
    tables = terms_module.collect(tmp_path)
    assert tables["commits"] == ["2aefeef"]
    assert tables["failures"] == []
    page = terms_module.document(tables, "make correction_terms")
    assert "``make correction_terms`` (model/correction_terms.py)" in page
    assert "runs of commit 2aefeef" in page
    assert len(tables["residuals"]) == len(terms_module.CASES)
    assert tables["residuals"][-1][:5] == ["fast", "+15", "-53.60", "280", "48.9"]


def test_failed_runs_stay_in_the_page(tmp_path):
    stopped = tmp_path / "stopped.log"
    stopped.write_text("Warning: doAnalyses: TRAN:  Timestep too small; time = 7.0e-05\n"
                       "transient stopped early\n")
    no_point = tmp_path / "no_point.log"
    no_point.write_text(FROZEN.read_text() + "no margin: the phi2 operating point was not found\n")
    replace = {"clocked_slow_p15": stopped, "frozen_typical_0": no_point}
    folder = tmp_path / "runs"
    folder.mkdir()
    fill(folder, replace=replace)
    tables = terms_module.collect(folder)
    assert len(tables["residuals"]) == len(terms_module.CASES)
    slow = [row for row in tables["residuals"] if row[:2] == ["slow", "+15"]][0]
    assert slow[2:4] == ["failed", "failed"]
    assert [row for row in tables["holds"] if row[:2] == ["slow", "+15"]][0][2] == "failed"
    typical = [row for row in tables["residuals"] if row[:2] == ["typical", "0"]][0]
    assert typical[5] == "failed" and typical[2] == "-53.60"
    assert len(tables["failures"]) == 2
    assert "correction at slow, +15 mV: transient stopped early" in tables["failures"][1]
    assert "loop_nulling at typical, 0 mV" in tables["failures"][0]
    page = terms_module.document(tables, "make correction_terms")
    assert "The following runs failed:" in page


def test_log_without_figures_is_a_failed_run(tmp_path):
    empty = tmp_path / "empty.log"
    empty.write_text("signoff left no run log\n")
    figures = terms_module.read_run(empty, "clocked")
    assert "no offset_uv" in figures["failure"]


@pytest.mark.parametrize("text", ["offset_uv = abc\n", "offset_uv = nan\n"])
def test_garbled_figure_stops(tmp_path, text):
    garbled = tmp_path / "garbled.log"
    garbled.write_text(CLOCKED.read_text().replace("offset_uv = -53.6035\n", text))
    with pytest.raises(LogError):
        terms_module.read_run(garbled, "clocked")


def test_missing_log_or_commit_stops(tmp_path):
    fill(tmp_path)
    (tmp_path / "frozen_fast_m15.log").unlink()
    with pytest.raises(LogError, match="no log"):
        terms_module.collect(tmp_path)
    fill(tmp_path)
    (tmp_path / "clocked_typical_p5.commit").write_text("\n")
    with pytest.raises(LogError, match="no commit"):
        terms_module.collect(tmp_path)
    assert terms_module.main([str(tmp_path), str(tmp_path / "page.rst")]) == 1
    assert not (tmp_path / "page.rst").exists()
