# ============================================================================
#  test_run_values.py      sign-off run figure reading tests
# ============================================================================
from pathlib import Path

import pytest

from model.run_values import (RunFolderError, mismatch_offsets, read_response, read_values,
                              trim_residuals)

VALUES = """row,where,value,unit,netlist
offset,typical,-1.4,uV,schematic
offset_mismatch,typical sample 2,-74.9,uV,schematic
offset_mismatch,typical sample 1,45.2,uV,schematic
residual,slow pedestal_mv=-18.0,0.039,mV,schematic
residual,typical pedestal_mv=5.0,-0.110,mV,schematic
residual_saturated_slow,slow pedestal_mv=-14.3,0.100,mV,schematic
trimmed_gain,typical pedestal_mv=5.0,66.02,dB,schematic
"""


@pytest.fixture
def values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    return read_values(path)


def test_offsets_by_sample_in_order(values):
    assert mismatch_offsets(values) == {1: 45.2, 2: -74.9}


def test_residuals_by_corner_and_pedestal(values):
    residuals = trim_residuals(values)
    assert residuals["slow"] == [(-18.0, 0.039), (-14.3, 0.100)]
    assert residuals["typical"] == [(5.0, -0.110)]
    assert residuals["fast"] == []


def test_gain_rows_are_not_residuals(values):
    assert all(value < 1 for points in trim_residuals(values).values() for _, value in points)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(RunFolderError, match="no such file"):
        read_values(tmp_path / "values.csv")


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.replace("-74.9", "n/a"))
    with pytest.raises(RunFolderError, match="unreadable"):
        read_values(path)


def test_missing_columns_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("a,b\n1,2\n")
    with pytest.raises(RunFolderError, match="columns"):
        read_values(path)


def test_no_samples_fails(values):
    with pytest.raises(RunFolderError, match="mismatch"):
        mismatch_offsets([entry for entry in values if entry[0] != "offset_mismatch"])


def test_response_reads_frequency_and_gain(tmp_path):
    path = tmp_path / "ac_response.txt"
    lines = [" frequency channel_db stage1_db"]
    lines += [f" {10.0 ** (index / 4):.6e} {66.0 - index:.6e} {40.0:.6e}" for index in range(12)]
    path.write_text("\n".join(lines) + "\n")
    frequency, gain = read_response(path)
    assert frequency[4] == pytest.approx(10.0)
    assert gain[4] == pytest.approx(62.0)


@pytest.mark.parametrize("text", ["", " frequency channel_db\n 1 nan\n", " f g\n 1 x\n"])
def test_garbled_response_fails(tmp_path, text):
    path = tmp_path / "ac_response.txt"
    path.write_text(text)
    with pytest.raises(RunFolderError):
        read_response(path)
