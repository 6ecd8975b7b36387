#!/usr/bin/env python3
# ============================================================================
#  plot_sweep.py           gain-deviation plot for the datasheet
# ============================================================================
"""Writes doc/gain_deviation.png from a sweep run folder (its sweep.txt).

Usage: plot_sweep.py RUN_FOLDER OUTPUT.png LABEL
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.sweep_post import chord_deviations, plateau_average, plateaus  # noqa: E402
from model.waveform import read_held  # noqa: E402

LIMIT_PCT = 1.0


def main(folder, output, label):
    edge_time, held, table = read_held(Path(folder) / "sweep.txt", ["v(vin)"])
    runs = plateaus(table["time"], table["v(vin)"])
    levels = [level for level, _, _ in runs]
    outputs = [plateau_average(edge_time, held, start, stop) for _, start, stop in runs]
    levels, deviations, gain = chord_deviations(levels, outputs)

    swing = levels * gain
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.plot(swing, deviations, "o-", color="tab:blue", label="chord gain against midscale")
    axes.axhline(LIMIT_PCT, color="tab:red", linestyle="--", linewidth=1, label="limit")
    axes.axhline(-LIMIT_PCT, color="tab:red", linestyle="--", linewidth=1)
    axes.set_xlabel("Output from midscale (V)")
    axes.set_ylabel("Gain deviation (%)")
    axes.set_title(label, fontsize=9)
    axes.grid(True, linewidth=0.5)
    axes.legend(fontsize=8, loc="lower center")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
