"""The committed-parameter check: tolerances, the worst of unequal gaps in both orders, and files that
must fail."""
import pytest

from meas.params import drift, read_params, tolerance
from meas.wave import MeasureError


def test_tolerance_relative_or_floor():
    assert tolerance("gain1", 2.0) == pytest.approx(0.002)
    assert tolerance("vos1", 1e-4) == pytest.approx(0.5e-3)
    assert tolerance("swing_hi2", 1.7) == pytest.approx(5e-3)
    assert tolerance("t_hold", 0.5e-9) == pytest.approx(0.05e-9)
    assert tolerance("wn3", 6e8) == pytest.approx(3e7)
    assert tolerance("unknown", 1.0) == 0.0


def test_drift_known_answer_and_worst_in_both_orders():
    committed = {"gain1": 2.0, "vos1": 1e-3, "wn1": 6e8}
    # gain1 off by half its tolerance, wn1 by twice its own
    fresh = {"gain1": 2.001, "vos1": 1e-3, "wn1": 6.6e8}
    assert drift(committed, fresh) == (pytest.approx(2.0), "wn1")
    fresh = {"gain1": 2.004, "vos1": 1e-3, "wn1": 6.15e8}
    assert drift(committed, fresh) == (pytest.approx(2.0), "gain1")
    # a fall counts as much as a rise
    assert drift(committed, {"gain1": 1.996, "vos1": 1e-3, "wn1": 6e8})[0] == pytest.approx(2.0)
    assert drift(committed, dict(committed)) == (0.0, "gain1")


def test_late_stages_settling_shape_not_held():
    committed = {"gain3": 2.0, "sr3": 1e8, "sr2": 1e8, "zeta6": 0.6}
    fresh = {"gain3": 2.0, "sr3": 4e9, "sr2": 1.05e8, "zeta6": 1.2}
    assert drift(committed, fresh) == (pytest.approx(1.0), "sr2")


def test_missing_or_extra_names_fail():
    with pytest.raises(MeasureError):
        drift({"gain1": 2.0}, {"gain2": 2.0})


@pytest.mark.parametrize("text", ["", "gain1\n", "gain1 2 3\n", "gain1 2x\n", "gain1 2\ngain1 2\n"])
def test_garbled_files_fail(tmp_path, text):
    (tmp_path / "p").write_text(text)
    with pytest.raises(MeasureError):
        read_params(tmp_path / "p")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_params(tmp_path / "none")


def test_reads_a_project_file():
    values = read_params("tests/cases/ideal.params")
    assert values["gain1"] == 2.0 and values["seed"] == 1.0
