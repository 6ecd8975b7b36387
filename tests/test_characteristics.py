# ============================================================================
#  test_characteristics.py datasheet table tests
# ============================================================================
import pytest

from model.characteristics import group, margin, read_rows, table, worst_margin
from model.run_values import RunFolderError

GAIN = {"name": "gain", "figure": "ac.gain_db", "min": 64.8, "max": 66.8, "unit": "dB", "about": "Gain"}
NOISE = {"name": "noise", "figure": "noise.noise_nv", "max": 450, "unit": "nV/rtHz", "about": "Noise"}


def test_margin_to_the_nearer_limit():
    assert margin(GAIN, 66.0) == pytest.approx(0.8)
    assert margin(GAIN, 65.0) == pytest.approx(0.2)
    assert margin(NOISE, 255.9) == pytest.approx(194.1)


def test_margin_outside_is_negative():
    assert margin(GAIN, 67.0) == pytest.approx(-0.2)
    assert margin(NOISE, 500) == pytest.approx(-50)


def test_worst_margin_in_either_order():
    assert worst_margin(GAIN, [66.0, 64.9]) == pytest.approx(0.1)
    assert worst_margin(GAIN, [64.9, 66.0]) == pytest.approx(0.1)


def test_row_without_limit_fails():
    with pytest.raises(RunFolderError, match="no limit"):
        margin({"name": "odd"}, 1.0)


def test_row_without_figures_fails():
    with pytest.raises(RunFolderError, match="no figure"):
        worst_margin(GAIN, [])


def test_samples_are_kept_apart():
    values = [("offset", "typical", -1.4, "schematic"),
              ("offset", "typical sample 2", -74.9, "schematic"),
              ("offset", "slow pedestal_mv=5.0", 0.1, "schematic"),
              ("gain", "typical", 66.0, "schematic")]
    corners, samples, sources = group(values, "offset")
    assert corners == {"typical": [-1.4], "slow": [0.1], "fast": []}
    assert samples == [-74.9]
    assert sources == {"schematic"}


def test_unknown_corner_fails():
    with pytest.raises(RunFolderError, match="unknown corner"):
        group([("gain", "nokit_corner", 66.0, "schematic")], "gain")


def test_table_marks_a_miss_and_a_missing_figure():
    values = [("gain", "typical", 66.0, "schematic"), ("gain", "fast", 67.1, "schematic")]
    text = table([GAIN, NOISE], values, "test run")
    assert "-0.3000 (missed)" in text
    assert "no figure" in text
    assert "test run" in text


def test_included_rows_come_first(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "gain"\nmax = 1\n')
    config = tmp_path / "config.toml"
    config.write_text(f'include = "{tmp_path / "limits.toml"}"\n[[spec]]\nname = "own"\nmin = 0\n')
    assert [row["name"] for row in read_rows(config)] == ["gain", "own"]


def test_missing_config_fails(tmp_path):
    with pytest.raises(RunFolderError, match="no such file"):
        read_rows(tmp_path / "none.toml")


def test_markdown_block_is_spliced_once():
    from model.characteristics import BEGIN, END, markdown, splice
    block = markdown([GAIN], [("gain", "typical", 66.0, "schematic")], "test run")
    text = splice(f"head\n{BEGIN}\nold\n{END}\ntail\n", block)
    assert text.startswith("head\n" + BEGIN) and text.endswith(END + "\ntail\n")
    assert "| Gain (gain) | at least 64.80, at most 66.80 | dB | 66.00 |" in text
    with pytest.raises(RunFolderError, match="marked"):
        splice("no markers\n", block)


def test_source_follows_the_bench():
    from model.characteristics import table_rows
    rows = [GAIN, {"name": "logic_bench", "figure": "logic.failures", "max": 0},
            {"name": "model_agreement", "figure": "model.gain_error_db", "min": -0.3, "max": 0.3}]
    values = [("gain", "typical", 66.0, "schematic"), ("logic_bench", "typical", 0.0, "configured"),
              ("model_agreement", "slow", -0.0007, "schematic")]
    assert [cells[-1] for cells in table_rows(rows, values)[1:]] == ["channel", "logic", "model"]
