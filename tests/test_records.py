# ============================================================================
#  test_records.py         linearity and trim records
# ============================================================================
from pathlib import Path

import numpy as np
import pytest

from model import records
from model.ngspice import SimulationError
from model.records import channel_outputs, code_residuals

STEP = 0.3e-3


def ideal_codes():
    codes = np.arange(128)
    settled = (codes - 64) * STEP
    return settled, settled - STEP / 2


# ----------------------------------------------------------------------------
#  DAC codes
# ----------------------------------------------------------------------------

def test_ideal_dac_leaves_half_a_step():
    assert np.allclose(code_residuals(*ideal_codes()), STEP / 2, rtol=1e-9)


def test_a_late_trial_level_widens_the_lower_code():
    settled, search = ideal_codes()
    search[71] += 0.05e-3
    residual = code_residuals(settled, search)
    assert residual[70] == pytest.approx(STEP / 2 + 0.05e-3, rel=1e-9)
    assert residual[71] == pytest.approx(STEP / 2, rel=1e-9)


def test_an_early_trial_level_widens_the_upper_code():
    settled, search = ideal_codes()
    search[71] -= 0.05e-3
    residual = code_residuals(settled, search)
    assert residual[70] == pytest.approx(STEP / 2, rel=1e-9)
    assert residual[71] == pytest.approx(STEP / 2 + 0.05e-3, rel=1e-9)


def test_non_monotonic_trial_levels_fail():
    settled, search = ideal_codes()
    search[30], search[31] = search[31], search[30]
    with pytest.raises(SimulationError):
        code_residuals(settled, search)


TEMPLATE = """model DAC code
.param code = 64
.param search_high = 0
.option pivrel = 0.1
.end
"""


def test_code_deck_sets_code_search_and_pivot():
    deck = records.code_deck(TEMPLATE, 5, 1, "0.01")
    assert ".param code = 5\n" in deck
    assert ".param search_high = 1\n" in deck
    assert ".option pivrel = 0.01\n" in deck
    assert "code = 64" not in deck


def test_code_deck_without_its_code_line_fails():
    with pytest.raises(SimulationError):
        records.code_deck(TEMPLATE.replace(".param code = 64\n", ""), 5, 0, "0.1")


def fake_runs(monkeypatch, fallbacks):
    """Runs whose log shows the transient fallback for the first `fallbacks` pivots."""
    tries = []

    def fake_run(text, folder, name, done):
        value = 1e-3 * (len(tries) + 1)
        note = "Note: Transient op started\n" if len(tries) < fallbacks else ""
        tries.append(text)
        (Path(folder) / f"{name}.log").write_text(note + f"tap_blind_v = {value}\ncode_done = 1\n")
        return {"tap_blind_v": value, "code_done": 1.0}

    monkeypatch.setattr(records, "run", fake_run)
    return tries


def test_transient_fallback_point_is_discarded(tmp_path, monkeypatch):
    tries = fake_runs(monkeypatch, fallbacks=1)
    assert records.dac_output(tmp_path, TEMPLATE, 4, 0) == pytest.approx(2e-3)
    assert ".option pivrel = 0.01" in tries[1]


def test_first_clean_point_is_kept(tmp_path, monkeypatch):
    fake_runs(monkeypatch, fallbacks=0)
    assert records.dac_output(tmp_path, TEMPLATE, 4, 0) == pytest.approx(1e-3)


def test_code_with_no_clean_point_fails(tmp_path, monkeypatch):
    fake_runs(monkeypatch, fallbacks=3)
    with pytest.raises(SimulationError):
        records.dac_output(tmp_path, TEMPLATE, 4, 0)


# ----------------------------------------------------------------------------
#  Linearity
# ----------------------------------------------------------------------------

def stage(gain, span, offset=0.0, compression=0.0):
    stage_in = np.linspace(-span, span, 321)
    out = gain * (stage_in - offset)
    return stage_in, out - compression * out ** 3


def test_linear_stages_give_the_product_gain():
    levels = np.array([-495e-6, 0.0, 495e-6])
    outputs = channel_outputs(levels, stage(-100.0, 8e-4), stage(-20.0, 8e-2))
    assert outputs == pytest.approx(levels * 20 * 101, rel=1e-9)


def test_first_stage_offset_is_nulled():
    levels = np.array([-495e-6, 0.0, 495e-6])
    outputs = channel_outputs(levels, stage(-100.0, 8e-4, offset=1.3e-4), stage(-20.0, 8e-2))
    assert outputs == pytest.approx(levels * 20 * 101, rel=1e-6, abs=1e-9)


def test_compressed_second_stage_shows_at_the_ends():
    levels = np.array([-495e-6, 0.0, 495e-6])
    outputs = channel_outputs(levels, stage(-100.0, 8e-4), stage(-20.0, 8e-2, compression=0.01))
    assert abs(outputs[2]) < 495e-6 * 2020 * 0.995
    assert outputs[1] == pytest.approx(0.0, abs=1e-12)


def test_level_beyond_the_sweep_fails():
    with pytest.raises(SimulationError):
        channel_outputs(np.array([-1e-3, 0.0, 1e-3]), stage(-100.0, 8e-4), stage(-20.0, 8e-2))
