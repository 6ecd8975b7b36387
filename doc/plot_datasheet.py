#!/usr/bin/env python3
# ============================================================================
#  plot_datasheet.py       datasheet curves from a sign-off run
# ============================================================================
"""Writes the gain, offset and trim plots of the datasheet from a signoff
run folder (its spec/values.csv and the ac runs' ac_response.txt).

Usage: plot_datasheet.py RUN_FOLDER OUTPUT_FOLDER LABEL
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.run_values import (CORNERS, RunFolderError, mismatch_offsets,  # noqa: E402
                              read_response, read_values, trim_residuals)

COLOURS = {"typical": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
OFFSET_LIMIT_UV = 200.0
RESIDUAL_LIMIT_MV = 0.25
HALF_STEP_MV = 0.15


# ----------------------------------------------------------------------------
#  Plots
# ----------------------------------------------------------------------------

def plot_gain(folder, output, label):
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for corner in CORNERS:
        frequency, gain = read_response(folder / "spec" / "ac" / corner / "ac_response.txt")
        axes.semilogx(frequency, gain, color=COLOURS[corner], label=corner)
    axes.vlines(100, 64.8, 66.8, color="black", linewidth=3, label="limit at 100 Hz")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Closed-loop gain (dB)")
    axes.set_ylim(40, 70)
    axes.set_title(label, fontsize=9)
    axes.grid(True, which="both", linewidth=0.4)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def plot_offsets(offsets, output, label):
    figure, axes = plt.subplots(figsize=(5.0, 3.0), dpi=100)
    axes.bar(list(offsets), list(offsets.values()), color="tab:blue")
    for limit in (OFFSET_LIMIT_UV, -OFFSET_LIMIT_UV):
        axes.axhline(limit, color="tab:red", linestyle="--", linewidth=1)
    axes.set_xlabel("Mismatch sample")
    axes.set_ylabel("Input offset (uV)")
    axes.set_xticks(list(offsets))
    axes.set_title(label, fontsize=9)
    axes.grid(True, axis="y", linewidth=0.5)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def plot_residuals(residuals, output, label):
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for corner, points in residuals.items():
        if points:
            pedestals, values = zip(*points)
            axes.plot(pedestals, values, "o", color=COLOURS[corner], label=corner)
    for limit, style in ((RESIDUAL_LIMIT_MV, "--"), (HALF_STEP_MV, ":")):
        axes.axhline(limit, color="tab:red", linestyle=style, linewidth=1)
        axes.axhline(-limit, color="tab:red", linestyle=style, linewidth=1)
    axes.set_xlabel("Pedestal (mV)")
    axes.set_ylabel("Residual after trim (mV)")
    axes.set_xlim(-20, 20)
    axes.set_ylim(-0.3, 0.3)
    axes.set_title(label, fontsize=9)
    axes.grid(True, linewidth=0.5)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(folder, output_folder, label):
    folder, output_folder = Path(folder), Path(output_folder)
    values = read_values(folder / "spec" / "values.csv")
    plot_gain(folder, output_folder / "gain_response.png", label)
    plot_offsets(mismatch_offsets(values), output_folder / "offset_samples.png", label)
    plot_residuals(trim_residuals(values), output_folder / "trim_residual.png", label)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    try:
        main(*sys.argv[1:])
    except RunFolderError as error:
        sys.exit(f"plot_datasheet: {error}")
