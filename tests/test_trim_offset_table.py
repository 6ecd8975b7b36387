# ============================================================================
#  test_trim_offset_table.py  table of the trim runs on offset nulls
# ============================================================================
import shutil
from pathlib import Path

import pytest

from model import trim_offset_table as table_module
from model.hold_table import LogError

CASES = Path(__file__).parent / "cases"
SAMPLES = 3


def fill(folder, replace=None, commit="a0e0491"):
    """Every log and commit file of the table from the good case."""
    replace = replace or {}
    names = [f"sample_{sample}" for sample in range(1, SAMPLES + 1)]
    names += [table_module.offset_case(corner, offset) for corner, offset in table_module.OFFSETS]
    for name in names:
        shutil.copy(CASES / replace.get(f"{name}.log", "offset_trim.log"), folder / f"{name}.log")
        if name.startswith("offset"):
            (folder / f"{name}.commit").write_text(commit + "\n")
    (folder / "samples.commit").write_text(commit + "\n")


def test_figures_of_good_log():
    figures = table_module.read_run(CASES / "offset_trim.log")
    assert figures == {"residual_mv": -0.161801, "gain_db": 66.0202, "code": 81,
                       "auxp_change_mv": 1.2319, "auxn_change_mv": 0.601}
    line, reasons = table_module.row("offset", "typical", "+15 mV", figures)
    assert line == ["offset", "typical", "+15 mV", "81", "-0.162", "66.02", "1.23", "0.60", "meets"]
    assert reasons == []


def test_residual_limit_on_both_sides():
    good = {"residual_mv": 0.0, "gain_db": 65.8}
    assert table_module.verdict(dict(good, residual_mv=0.25)) == []
    assert table_module.verdict(dict(good, residual_mv=-0.25)) == []
    assert "residual +0.260" in table_module.verdict(dict(good, residual_mv=0.26))[0]
    assert "residual -0.260" in table_module.verdict(dict(good, residual_mv=-0.26))[0]
    assert table_module.verdict(dict(good, residual_mv=0.125)) == []


def test_gain_limit_at_both_ends():
    good = {"residual_mv": 0.0, "gain_db": 65.8}
    assert table_module.verdict(dict(good, gain_db=64.8)) == []
    assert table_module.verdict(dict(good, gain_db=66.8)) == []
    assert "gain 64.70" in table_module.verdict(dict(good, gain_db=64.7))[0]
    assert "gain 66.90" in table_module.verdict(dict(good, gain_db=66.9))[0]
    assert "no gain" in table_module.verdict({"residual_mv": 0.0})


def test_table_in_order_with_misses(tmp_path):
    fill(tmp_path, replace={"sample_2.log": "hold_trim_stopped.log",
                            "offset_fast_m15.log": "offset_trim_cosim.log"})
    table, misses, commits = table_module.rows(tmp_path, SAMPLES)
    assert commits == ["a0e0491"]
    assert len(table) == SAMPLES + len(table_module.OFFSETS)
    assert [line[2] for line in table[:SAMPLES]] == ["sample 1", "sample 2", "sample 3"]
    assert [(line[1], line[2]) for line in table[SAMPLES:SAMPLES + 2]] == [
        ("typical", "+15 mV"), ("typical", "-15 mV")]
    assert table[1][-1] == "miss" and table[1][4] == "none"
    fast_minus = table[SAMPLES + 5]
    assert fast_minus[1:3] == ["fast", "-15 mV"] and fast_minus[-1] == "miss"
    assert len(misses) == 2
    assert "transient stopped early" in misses[0] and "time = 7.00050e-05" in misses[0]
    assert misses[1].startswith("-15 mV at fast") and "Unable to open input file" in misses[1]
    assert "residual +6.041 mV" in misses[1]


def test_document_names_command_and_commit(tmp_path):
    fill(tmp_path)
    output = tmp_path / "trim_offsets.rst"
    assert table_module.main([str(tmp_path), str(output), "--samples", str(SAMPLES)]) == 0
    text = output.read_text()
    assert "make trim_offsets" in text and "a0e0491" in text
    assert f"{SAMPLES + 8} of {SAMPLES + 8} runs meet" in text
    assert text.count("| meets ") == SAMPLES + 8


def test_missing_log_fails(tmp_path):
    fill(tmp_path)
    (tmp_path / "offset_slow_p15.log").unlink()
    with pytest.raises(LogError, match="no log"):
        table_module.rows(tmp_path, SAMPLES)
    assert table_module.main([str(tmp_path), str(tmp_path / "out.rst"), "--samples", str(SAMPLES)]) == 1
    assert not (tmp_path / "out.rst").exists()


def test_garbled_log_fails(tmp_path):
    fill(tmp_path, replace={"sample_3.log": "hold_garbled.log"})
    with pytest.raises(LogError, match="no residual_mv"):
        table_module.rows(tmp_path, SAMPLES)


def test_nan_figure_fails(tmp_path):
    (tmp_path / "nan.log").write_text("residual_mv = nan\ngain_db = 66.0\n")
    with pytest.raises(LogError, match="not finite"):
        table_module.read_run(tmp_path / "nan.log")


def test_missing_commit_fails(tmp_path):
    fill(tmp_path)
    (tmp_path / "offset_typical_m2.commit").unlink()
    with pytest.raises(LogError, match="no commit"):
        table_module.rows(tmp_path, SAMPLES)
