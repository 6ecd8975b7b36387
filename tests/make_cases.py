# ============================================================================
#  make_cases.py           writes the waveform cases in tests/cases
# ============================================================================
"""Generator of the committed test cases (python3 tests/make_cases.py)."""

import math
from pathlib import Path

import numpy as np

CASES = Path(__file__).parent / "cases"
HEADER = "# written by tests/make_cases.py\n"


def table(path, names, columns):
    rows = np.column_stack(columns)
    lines = [HEADER.strip(), " ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def sine_cases():
    time = np.linspace(0.0, 12e-3, 2401)
    out = 1.65 + 0.201 * np.sin(2 * math.pi * 100.0 * time)
    table(CASES / "sine_good.txt", ["time", "v(out)"], [time, out])
    (CASES / "sine_empty.txt").write_text(HEADER)
    lines = (CASES / "sine_good.txt").read_text().splitlines()
    lines[300] = "1.2e-3 garbage"
    (CASES / "sine_garbled.txt").write_text("\n".join(lines) + "\n")
    table(CASES / "sine_no_out.txt", ["time", "v(vmid)"], [time, np.full_like(time, 1.65)])


def sweep_cases():
    levels = np.array([-495.05, -247.52, -123.76, 0.0, 123.76, 247.52, 495.05]) * 1e-6
    starts = np.array([0.0, 1750, 2800, 3850, 4900, 5950, 7000]) * 1e-6
    stops = np.array([1750, 2800, 3850, 4900, 5950, 7000, 8050]) * 1e-6
    time = np.arange(0.0, 8050e-6, 5e-6)
    vin = np.zeros_like(time)
    for level, start, stop in zip(levels, starts, stops):
        vin[(time >= start) & (time < stop)] = level
    # 2000 V/V with 2 % compression at the top end only
    out = 1.65 + 2000.0 * vin - 2000.0 * 0.02 * np.where(vin > 400e-6, vin, 0.0)
    table(CASES / "sweep_compressed_top.txt", ["time", "v(out)", "v(vmid)", "v(vin)"],
          [time, out, np.full_like(time, 1.65), vin])


if __name__ == "__main__":
    CASES.mkdir(exist_ok=True)
    sine_cases()
    sweep_cases()
