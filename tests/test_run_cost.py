# ============================================================================
#  test_run_cost.py        simulator work count tests
# ============================================================================
import pytest

from model.run_cost import RunCostError, read_counts

LOG = """No. of Data Rows : 66981
residual_mv = -0.105578
Transient iterations = 178204

Transient timepoints = 66981
Note: Simulation executed from .control section
"""


def test_counts_are_read_by_name():
    assert read_counts(LOG) == {"newton_iterations": 178204, "time_points": 66981}


def test_swapped_counts_fail():
    swapped = LOG.replace("178204", "X").replace("= 66981", "= 178204").replace("X", "66981")
    with pytest.raises(RunCostError, match="fewer"):
        read_counts(swapped)


def test_missing_count_fails():
    with pytest.raises(RunCostError, match="0 lines"):
        read_counts(LOG.replace("Transient iterations = 178204\n", ""))


def test_repeated_count_fails():
    with pytest.raises(RunCostError, match="2 lines"):
        read_counts(LOG + "Transient timepoints = 5\n")


@pytest.mark.parametrize("garbled", ["1.7e5", "nan", "", "-3"])
def test_garbled_count_fails(garbled):
    with pytest.raises(RunCostError):
        read_counts(LOG.replace("178204", garbled))


def test_missing_log_fails(run_post, tmp_path):
    result = run_post("model.run_cost", tmp_path)
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_post_prints_figures(run_post, tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    result = run_post("model.run_cost", tmp_path)
    assert result.returncode == 0
    assert result.stdout.split("\n")[:2] == ["newton_iterations = 178204", "time_points = 66981"]
