# ============================================================================
#  test_records.py         linearity and trim records
# ============================================================================
import numpy as np
import pytest

from model.ngspice import SimulationError
from model.records import channel_outputs, code_residuals, dac_outputs

STEP = 0.3e-3


def ideal_codes():
    codes = np.arange(128)
    settled = (codes - 64) * STEP
    return settled, settled - STEP / 2


def dac_log(settled, search, drop=None):
    lines = ["code point with pivrel 0.1: error 0"]
    for state, values in ((0, settled), (1, search)):
        for code, value in enumerate(values):
            if (state, code) != drop:
                lines.append(f"dac_code {state} {' '.join(format(code, '07b'))} {value:.9g}")
    return "\n".join(lines) + "\ncodes_done = 1\n"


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


def test_dac_lines_are_read_by_code():
    settled, search = ideal_codes()
    read_settled, read_search = dac_outputs(dac_log(settled, search))
    assert np.allclose(read_settled, settled, atol=1e-12)
    assert np.allclose(read_search, search, atol=1e-12)
    assert read_settled[64] == pytest.approx(0.0, abs=1e-15)
    assert read_settled[65] == pytest.approx(STEP, rel=1e-9)


def test_missing_code_fails():
    with pytest.raises(SimulationError):
        dac_outputs(dac_log(*ideal_codes(), drop=(1, 17)))


def test_garbled_code_line_fails():
    log = dac_log(*ideal_codes()).replace("dac_code 0 0 0 0 0 0 0 1", "dac_code 0 0 0 0 0 0 0 x", 1)
    with pytest.raises(SimulationError):
        dac_outputs(log)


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
