# ============================================================================
#  test_noise_bench.py     frozen spectra by part and the clocked estimate
# ============================================================================
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from model import channel, noise_bench, noise_table
from model.ngspice import SimulationError, read_raw
from model.run_values import RunFolderError

NOISE = Path(__file__).parent / "cases" / "noise"


# ----------------------------------------------------------------------------
#  Raw files
# ----------------------------------------------------------------------------

def test_raw_file_gives_its_vectors_in_order():
    pairs = read_raw(NOISE / "frozen_spectra.raw")
    assert [name for name, _ in pairs][:3] == ["frequency", "inoise_spectrum", "onoise_spectrum"]
    vectors = dict(pairs)
    assert vectors["frequency"] == pytest.approx([1.0, 10.0, 100.0])
    assert vectors["onoise_n.xchan.xnull.x2.nsg13_hv_pmos"] == pytest.approx([4e-7] * 3)
    repeated = [values[0] for name, values in pairs if name == "onoise_r.xchan.xfb.xr1.r_nr1_end"]
    assert repeated == [5.0, 6.0]


@pytest.mark.parametrize("name", ["frozen_spectra_garbled.raw", "frozen_spectra_short.raw",
                                  "frozen_spectra_complex.raw", "no_such_file.raw"])
def test_bad_raw_file_fails(name):
    with pytest.raises(SimulationError):
        read_raw(NOISE / name)


# ----------------------------------------------------------------------------
#  Parts
# ----------------------------------------------------------------------------

def test_parts_are_input_referred_device_powers():
    frequency, parts = noise_bench.frozen_parts(read_raw(NOISE / "frozen_spectra.raw"))
    assert frequency == pytest.approx([1.0, 10.0, 100.0])
    assert parts["nulling"] == pytest.approx([25e-16] * 3, rel=1e-9)
    assert parts["resistors"] == pytest.approx([4e-16] * 3, rel=1e-9)
    assert parts["main"] == pytest.approx([1e-16] * 3, rel=1e-9)
    assert parts["strings"] == pytest.approx([2e-16] * 3, rel=1e-9)
    assert parts["other"] == pytest.approx([1e-16] * 3, rel=1e-9)


def test_device_parts_are_not_devices():
    names = ["n.x.m1", "n.x.m1_sid", "n.x.m1_sfl", "r.x.r_1", "r.x.r_1_nr1_end"]
    assert noise_bench.device_totals(names) == ["n.x.m1", "r.x.r_1"]


def edited(change):
    pairs = [(name, values.copy()) for name, values in read_raw(NOISE / "frozen_spectra.raw")]
    return change(pairs) or pairs


def test_missing_device_fails_the_sum():
    pairs = edited(lambda pairs: [pair for pair in pairs if pair[0] != "onoise_rclk"])
    with pytest.raises(SimulationError, match="add up"):
        noise_bench.frozen_parts(pairs)


def test_missing_nulling_amplifier_fails():
    pairs = edited(lambda pairs: [pair for pair in pairs if ".xnull." not in pair[0]])
    with pytest.raises(SimulationError):
        noise_bench.frozen_parts(pairs)


def test_repeated_device_fails():
    pairs = edited(lambda pairs: pairs + [pairs[9]])
    with pytest.raises(SimulationError, match="more than once"):
        noise_bench.frozen_parts(pairs)


# ----------------------------------------------------------------------------
#  Estimate
# ----------------------------------------------------------------------------

NETWORK = channel.Network(r1=500e3, r2=50e6, c2=0.0, r3=500e3, r4=10e6, c4=0.0,
                          r3_reference=500e3, r4_reference=10e6, c4_reference=0.0, string=0.0)


def corner(white, flicker_corner, transfer):
    """Blocks and block noise of a nulling amplifier with white and 1/f noise."""
    grid = 10 ** np.arange(-1, 7.0001, 0.05)
    block = white * (1 + flicker_corner / grid)
    folding = channel.Folding(phi1_bandwidth=2e4, phi2_bandwidth=3e4, nulling_phi1=white,
                              nulling_phi2=white, main_phi2=0.0)
    noise = SimpleNamespace(frequency=grid, nulling=block, main=np.full(grid.shape, 1e-30),
                            folding=folding, nulling_white=channel.white_level(grid, block),
                            folding_factor=channel.folding_factor(folding, white))
    blocks = SimpleNamespace(network=NETWORK, alpha=50.0, nulling_alpha=50.0)
    frequency = 10 ** np.arange(0, 3.0001, 0.05)
    frozen = {"nulling": transfer * white * (1 + flicker_corner / frequency),
              "resistors": np.full(frequency.shape, 1e-14)}
    return frequency, frozen, blocks, noise


def test_white_nulling_noise_is_folded_by_the_model_factor():
    frequency, frozen, blocks, noise = corner(1e-15, 0.0, 0.9)
    parts, factor, white, transfer = noise_bench.estimate(frequency, frozen, blocks, noise, 27.0)
    expected = math.sqrt(0.5 + 3e4 / (2 * 14.28e3) + 2 * 2e4 / 14.28e3)
    assert factor == pytest.approx(expected, rel=1e-9)
    assert transfer == pytest.approx(0.9, rel=1e-9)
    assert white == pytest.approx(0.9e-15, rel=1e-6)
    assert parts["nulling"] == pytest.approx(0.9e-15 * expected ** 2, rel=1e-6)
    assert parts["resistors"] == pytest.approx(1e-14, rel=1e-12)


def test_nulling_flicker_takes_the_correlated_residue():
    frequency, frozen, blocks, noise = corner(1e-15, 1e3, 1.0)
    parts, factor, _, _ = noise_bench.estimate(frequency, frozen, blocks, noise, 27.0)
    period = 1 / 14.28e3
    flicker = 1e-15 * 1e3 / frequency
    expected = 1e-15 * factor ** 2 + flicker * channel.correlated_residue(
        frequency, period / math.sqrt(6))
    assert parts["nulling"] == pytest.approx(expected, rel=1e-3)
    # at 1 Hz the residue leaves about 2e-3 of a flicker density 1000 times the floor
    assert parts["nulling"][0] < 0.01 * frozen["nulling"][0]


def test_holds_add_their_kt_over_c():
    frequency, frozen, blocks, noise = corner(1e-15, 0.0, 1.0)
    parts, _, _, _ = noise_bench.estimate(frequency, frozen, blocks, noise, 27.0)
    ktc = 1.380649e-23 * 300.15 / 2.5e-12
    low = 2 * ktc / 50 ** 2 * 2 / 14.28e3 + 2 * ktc / 50 ** 2 * 2 * 0.25 / 14.28e3
    assert parts["holds"][0] == pytest.approx(low * (101 / 100) ** 2, rel=1e-3)


# ----------------------------------------------------------------------------
#  Datasheet table
# ----------------------------------------------------------------------------

def test_noise_table_puts_each_corner_in_its_column():
    figures = noise_table.corner_figures(NOISE / "run")
    assert figures["typical"]["noise_nv"] == 1.0
    assert figures["fast"]["folding_factor"] == 7.0
    text = noise_table.table(figures, "test run")
    folding = text[text.index("   * - Folding factor on that floor"):].splitlines()[1:4]
    assert folding == ["     - 5.000", "     - 6.000", "     - 7.000"]
    total = text[text.index("   * - Total"):].splitlines()[1:4]
    assert total == ["     - 4.000", "     - 1.000", "     - 2.000"]


def test_noise_table_fails_on_a_garbled_log():
    with pytest.raises(RunFolderError):
        noise_table.corner_figures(NOISE / "garbled_run")


def test_noise_table_fails_without_a_corner(tmp_path):
    (tmp_path / "spec" / "noise" / "typical").mkdir(parents=True)
    with pytest.raises(RunFolderError):
        noise_table.corner_figures(tmp_path)


def test_noise_table_fails_on_a_missing_figure():
    figures = noise_table.corner_figures(NOISE / "run")
    del figures["slow"]["noise_nv"]
    with pytest.raises(RunFolderError):
        noise_table.table(figures, "test run")
