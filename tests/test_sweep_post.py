# ============================================================================
#  test_sweep_post.py      gain deviation tests
# ============================================================================
import shutil
from pathlib import Path

import numpy as np
import pytest

from model import sweep_post
from model.waveform import WaveformError

CASES = Path(__file__).parent / "cases"
LEVELS = np.array([-1.0, -0.5, -0.25, 0.0, 0.25, 0.5, 1.0]) / 2020


def test_straight_line_has_no_deviation():
    deviation, gain = sweep_post.deviation_pct(LEVELS, 1.65 + 2020 * LEVELS)
    assert deviation == pytest.approx(0.0, abs=1e-9)
    assert gain == pytest.approx(2020)


def test_compression_at_top_end():
    outputs = 2020 * LEVELS
    outputs[-1] *= 0.98
    deviation, _ = sweep_post.deviation_pct(LEVELS, outputs)
    assert deviation == pytest.approx(2.0, rel=1e-6)


def test_compression_at_bottom_end():
    outputs = 2020 * LEVELS
    outputs[0] *= 0.97
    deviation, _ = sweep_post.deviation_pct(LEVELS, outputs)
    assert deviation == pytest.approx(3.0, rel=1e-6)


def test_worst_is_taken_in_either_order():
    outputs = 2020 * LEVELS
    outputs[0] *= 0.99
    outputs[-1] *= 0.96
    forward, _ = sweep_post.deviation_pct(LEVELS, outputs)
    backward, _ = sweep_post.deviation_pct(LEVELS[::-1], outputs[::-1])
    assert forward == pytest.approx(4.0, rel=1e-6)
    assert backward == pytest.approx(4.0, rel=1e-6)


def test_inverted_channel_still_reads_magnitude_deviation():
    outputs = -2020 * LEVELS
    outputs[-1] *= 0.98
    deviation, gain = sweep_post.deviation_pct(LEVELS, outputs)
    assert deviation == pytest.approx(2.0, rel=1e-6)
    assert gain == pytest.approx(-2020)


def test_levels_without_midscale_sides_fail():
    with pytest.raises(WaveformError):
        sweep_post.deviation_pct(LEVELS[3:], 2020 * LEVELS[3:])


def test_post_on_a_staircase(tmp_path, capsys):
    shutil.copy(CASES / "sweep_compressed_top.txt", tmp_path / "sweep.txt")
    sweep_post.main(tmp_path)
    printed = capsys.readouterr().out
    deviation = float(printed.split("deviation_pct =")[1].split()[0])
    gain_db = float(printed.split("midscale_gain_db =")[1].split()[0])
    assert deviation == pytest.approx(2.0, rel=1e-3)
    assert gain_db == pytest.approx(66.02, abs=0.01)


def test_post_rejects_a_table_without_input(tmp_path):
    shutil.copy(CASES / "sine_good.txt", tmp_path / "sweep.txt")
    with pytest.raises(WaveformError, match="no column"):
        sweep_post.main(tmp_path)


def test_post_rejects_a_missing_table(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        sweep_post.main(tmp_path)
