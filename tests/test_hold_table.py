# ============================================================================
#  test_hold_table.py      table of the hold-start runs
# ============================================================================
import shutil
from pathlib import Path

import pytest

from model import hold_table
from model.hold_table import LogError

CASES = Path(__file__).parent / "cases"


def fill(folder, idle="hold_idle.log", trim="hold_trim.log", replace=None):
    """Every log of the table from the good cases, some replaced."""
    replace = replace or {}
    for corner in hold_table.CORNERS:
        for start in hold_table.STARTS:
            for bench, case in (("idle", idle), ("trim", trim)):
                name = f"{bench}_{corner}_{start}.log"
                shutil.copy(CASES / replace.get(name, case), folder / name)


def test_figures_of_good_logs():
    idle = hold_table.read_log(CASES / "hold_idle.log", "idle")
    trim = hold_table.read_log(CASES / "hold_trim.log", "trim")
    assert idle["offset_uv"] == -14.2079 and idle["settle_us"] == 814.9
    assert idle["auxn_reset_v"] == 0.999517
    assert trim == {"residual_mv": -0.116599, "code": 124}


def test_shift_against_normal_start(tmp_path):
    fill(tmp_path)
    (tmp_path / "idle_slow_supply.log").write_text(
        "offset_uv = -12.2079\nsettle_us = 674.9\n")
    (tmp_path / "trim_typical_split.log").write_text(
        "residual_mv = 0.283401\ncode = 123\n")
    table, failures = hold_table.rows(tmp_path)
    assert failures == []
    assert len(table) == 8
    by_start = {(row[0], row[1]): row for row in table}
    slow_supply = by_start[("slow", hold_table.STARTS["supply"])]
    assert slow_supply[2:6] == ["-12.21", "+2.00", "none", "675"]
    typical_split = by_start[("typical", hold_table.STARTS["split"])]
    assert typical_split[6:] == ["0.283", "+400.00", "123"]
    typical_normal = by_start[("typical", hold_table.STARTS["normal"])]
    assert typical_normal[3] == "+0.00" and typical_normal[7] == "+0.00"
    assert typical_normal[4] == "0.50"


def test_failure_message_is_listed(tmp_path):
    fill(tmp_path, replace={"idle_slow_zero.log": "hold_idle_unsettled.log",
                            "trim_slow_split.log": "hold_trim_stopped.log"})
    table, failures = hold_table.rows(tmp_path)
    by_start = {(row[0], row[1]): row for row in table}
    assert by_start[("slow", hold_table.STARTS["zero"])][5] == "none"
    assert by_start[("slow", hold_table.STARTS["split"])][6] == "none"
    assert len(failures) == 2
    assert "outside the settling band" in failures[0]
    assert "transient stopped early" in failures[1]
    assert "time = 7.00050e-05" in failures[1]


def test_document_names_its_command(tmp_path):
    fill(tmp_path)
    output = tmp_path / "hold_starts.rst"
    assert hold_table.main([str(tmp_path), str(output), "--commit", "abc1234"]) == 0
    text = output.read_text()
    assert "make hold_starts" in text and "abc1234" in text
    assert text.count("| typical ") == 4 and text.count("| slow ") == 4


def test_missing_log_fails(tmp_path):
    fill(tmp_path)
    (tmp_path / "trim_slow_supply.log").unlink()
    with pytest.raises(LogError, match="no log"):
        hold_table.rows(tmp_path)
    assert hold_table.main([str(tmp_path), str(tmp_path / "out.rst"), "--commit", "x"]) == 1
    assert not (tmp_path / "out.rst").exists()


def test_garbled_log_fails(tmp_path):
    fill(tmp_path, replace={"idle_typical_split.log": "hold_garbled.log"})
    with pytest.raises(LogError, match="no offset_uv"):
        hold_table.rows(tmp_path)


def test_trim_log_read_as_idle_fails():
    with pytest.raises(LogError):
        hold_table.read_log(CASES / "hold_trim.log", "idle")


def test_nan_figure_fails():
    with pytest.raises(LogError, match="not a number|not finite"):
        hold_table.read_log(CASES / "hold_nan.log", "idle")


def test_release_error_takes_the_worst_hold_either_side():
    base = {"vaux_reset_v": 1.0, "azp_reset_v": 1.0, "azn_reset_v": 1.0,
            "auxp_reset_v": 1.0, "auxn_reset_v": 1.0}
    above = dict(base, azp_reset_v=1.002, auxn_reset_v=0.997)
    below = dict(base, azp_reset_v=0.997, auxn_reset_v=1.002)
    assert hold_table.release_error(above) == "3.00"
    assert hold_table.release_error(below) == "3.00"
    assert hold_table.release_error(dict(base, auxp_reset_v=1.0005)) == "0.50"
    del base["azn_reset_v"]
    assert hold_table.release_error(base) == "none"
