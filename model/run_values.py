# ============================================================================
#  run_values.py           figures of a sign-off run, for the datasheet
# ============================================================================
"""Read the figures of a signoff run folder that the datasheet plots use."""

import csv
import re
from pathlib import Path

import numpy as np

CORNERS = ("typical", "slow", "fast")
TRIM_ROWS = ("residual", "residual_saturated_fast", "residual_near_saturation_typical",
             "residual_saturated_slow")


class RunFolderError(ValueError):
    """The run folder lacks a file or a value that a plot needs."""


def read_records(path):
    """Rows of a signoff values.csv as (row, where, value, netlist) tuples."""
    if not path.is_file():
        raise RunFolderError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise RunFolderError(f"{path}: no row, where and value columns")
        records = []
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise RunFolderError(f"{path}: unreadable value in {record}") from None
            records.append((record["row"], record["where"], value, record.get("netlist") or ""))
    return records


def read_values(path):
    """Rows of a signoff values.csv as (row, where, value) tuples."""
    return [record[:3] for record in read_records(path)]


def mismatch_offsets(values):
    """Offsets of the mismatch samples, by sample number."""
    offsets = {}
    for row, where, value in values:
        match = re.fullmatch(r"typical sample (\d+)", where)
        if row == "offset_mismatch" and match:
            offsets[int(match.group(1))] = value
    if not offsets:
        raise RunFolderError("no offset_mismatch samples in the values")
    return dict(sorted(offsets.items()))


def trim_residuals(values):
    """Residuals by corner, as (pedestal_mv, residual_mv) pairs, each pedestal once."""
    residuals = {corner: {} for corner in CORNERS}
    for row, where, value in values:
        match = re.fullmatch(r"(\w+) pedestal_mv=(-?[\d.]+)", where)
        if row in TRIM_ROWS and match and match.group(1) in residuals:
            residuals[match.group(1)][float(match.group(2))] = value
    if not any(residuals.values()):
        raise RunFolderError("no trim residuals in the values")
    return {corner: sorted(points.items()) for corner, points in residuals.items()}


def read_response(path):
    """Frequency and channel gain in dB from an ac run's ac_response.txt."""
    if not path.is_file():
        raise RunFolderError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, skiprows=1)
    except ValueError as error:
        raise RunFolderError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[0] < 10 or not np.all(np.isfinite(table)):
        raise RunFolderError(f"{path}: not a response table")
    return table[:, 0], table[:, 1]
