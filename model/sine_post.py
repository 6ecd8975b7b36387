# ============================================================================
#  sine_post.py            sine bench post-processing
# ============================================================================
"""Print the held amplitude of the sine bench as ``amplitude_mv = X``."""

import os
import sys
from pathlib import Path

from .sine_fit import fit_sine
from .waveform import WaveformError, read_held

FREQUENCY = 100.0
SETTLING = 2e-3


def main(folder):
    edge_time, held, _ = read_held(Path(folder) / "sine.txt")
    fit = fit_sine(edge_time, held, FREQUENCY, SETTLING)
    print(f"amplitude_mv = {fit.amplitude * 1e3:.4f}")
    print(f"phase_deg = {fit.phase_deg:.2f}")
    print(f"explained_share = {fit.explained:.4f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except WaveformError as error:
        sys.exit(f"sine_post: {error}")
