# ============================================================================
#  test_sweep_post.py      gain deviation tests
# ============================================================================
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from model import sweep_post
from model.waveform import WaveformError

ROOT = Path(__file__).resolve().parents[1]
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


def test_dead_channel_fails():
    with pytest.raises(WaveformError, match="no gain"):
        sweep_post.deviation_pct(LEVELS, np.zeros_like(LEVELS))


def test_levels_without_midscale_sides_fail():
    with pytest.raises(WaveformError):
        sweep_post.deviation_pct(LEVELS[3:], 2020 * LEVELS[3:])


# ----------------------------------------------------------------------------
#  Plateau averages
# ----------------------------------------------------------------------------

EDGES = 35e-6 + 70e-6 * np.arange(40)


def test_plateau_takes_the_last_four_held_samples():
    # edges 19 to 28 have their tracking half on the plateau
    average = sweep_post.plateau_average(EDGES, np.arange(40.0), 1306e-6, 2005e-6)
    assert average == pytest.approx(26.5)


def test_plateau_skips_a_sample_tracked_across_the_step():
    held = np.arange(40.0)
    average = sweep_post.plateau_average(EDGES, held, 1306e-6, 1600e-6)
    assert average == pytest.approx(20.5)
    with pytest.raises(WaveformError, match="holds 3 clock periods"):
        sweep_post.plateau_average(EDGES, held, 1331e-6, 1600e-6)


# ----------------------------------------------------------------------------
#  Post on bench tables
# ----------------------------------------------------------------------------

def test_post_on_a_staircase(tmp_path, capsys):
    # held gain 2000, while the tracking halves average 1 % (0.087 dB) low
    shutil.copy(CASES / "sweep_compressed_top.txt", tmp_path / "sweep.txt")
    sweep_post.main(tmp_path)
    printed = capsys.readouterr().out
    deviation = float(printed.split("deviation_pct =")[1].split()[0])
    gain_db = float(printed.split("midscale_gain_db =")[1].split()[0])
    assert deviation == pytest.approx(2.0, rel=1e-3)
    assert gain_db == pytest.approx(66.0206, abs=0.005)


def test_post_rejects_an_inverted_clock(tmp_path):
    shutil.copy(CASES / "sweep_swapped.txt", tmp_path / "sweep.txt")
    with pytest.raises(WaveformError, match="clock inverted"):
        sweep_post.main(tmp_path)


def test_post_rejects_a_table_without_input(tmp_path):
    shutil.copy(CASES / "sine_good.txt", tmp_path / "sweep.txt")
    with pytest.raises(WaveformError, match=r"no column v\(vin\)"):
        sweep_post.main(tmp_path)


def test_post_rejects_a_missing_table(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        sweep_post.main(tmp_path)


# ----------------------------------------------------------------------------
#  Exit status of the post
# ----------------------------------------------------------------------------

def test_post_exits_cleanly_on_a_good_table(tmp_path, run_post):
    shutil.copy(CASES / "sweep_compressed_top.txt", tmp_path / "sweep.txt")
    result = run_post("model.sweep_post", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "deviation_pct = 2.0000" in result.stdout


@pytest.mark.parametrize("case", ["sweep_swapped.txt", None])
def test_post_exits_non_zero_on_a_bad_or_missing_table(tmp_path, case, run_post):
    if case:
        shutil.copy(CASES / case, tmp_path / "sweep.txt")
    result = run_post("model.sweep_post", tmp_path)
    assert result.returncode != 0
    assert result.stderr.startswith("sweep_post: ")
    assert "deviation_pct" not in result.stdout


def test_chord_deviations_keep_their_sign_and_level():
    outputs = 2020 * LEVELS
    outputs[-1] *= 0.98
    outputs[0] *= 1.01
    levels, deviations, _ = sweep_post.chord_deviations(LEVELS[::-1], outputs[::-1])
    assert levels[0] == pytest.approx(LEVELS[0])
    assert deviations[0] == pytest.approx(1.0, rel=1e-6)
    assert deviations[-1] == pytest.approx(-2.0, rel=1e-6)
    assert deviations[3] == 0.0
