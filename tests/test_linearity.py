import numpy as np
import pytest

from meas.linearity import dnl_inl
from meas.staircase import worst
from meas.wave import MeasureError


def ramp(edges, per_lsb=64):
    """Codes of a quantiser with the given 255 transition levels (in LSB) on a ramp from -1 to 257 LSB."""
    levels = np.arange(-per_lsb, 257 * per_lsb) / per_lsb + 0.5 / per_lsb
    return np.searchsorted(np.asarray(edges), levels, side="right")


IDEAL = np.arange(1, 256, dtype=float)


def test_ideal_quantiser_has_no_error():
    dnl, inl = dnl_inl(ramp(IDEAL))
    assert np.max(np.abs(dnl)) < 1e-9 and np.max(np.abs(inl)) < 1e-9


def test_wide_and_missing_codes():
    edges = IDEAL.copy()
    edges[100] += 0.5        # code 100 half an LSB wider, code 101 half narrower
    dnl, _ = dnl_inl(ramp(edges))
    assert dnl[99] == pytest.approx(0.5, abs=0.02)
    assert dnl[100] == pytest.approx(-0.5, abs=0.02)
    edges = IDEAL.copy()
    edges[50] = edges[49]    # code 50 never appears
    dnl, _ = dnl_inl(ramp(edges))
    assert dnl[49] == pytest.approx(-1.0, abs=0.02)


def test_bow_gives_inl():
    # transitions up to 2 LSB late at mid-scale, on time at the ends
    x = IDEAL - 1
    edges = IDEAL + 2.0 * (1 - ((x - 127) / 127) ** 2)
    _, inl = dnl_inl(ramp(edges))
    value, k = worst(inl)
    assert value == pytest.approx(2.0, abs=0.1)
    assert 100 < k < 155


def test_worst_picks_magnitude_in_both_orders():
    assert worst([0.2, -0.7, 0.5]) == (-0.7, 1)
    assert worst([0.5, -0.7, 0.2]) == (-0.7, 1)
    assert worst([-0.2, 0.7, -0.5]) == (0.7, 1)


def test_garbled_ramps_fail():
    with pytest.raises(MeasureError):
        dnl_inl([])
    with pytest.raises(MeasureError):
        dnl_inl([0, 1.5, 255])
    with pytest.raises(MeasureError):
        dnl_inl([0, 300, 255])
    with pytest.raises(MeasureError):
        dnl_inl(ramp(IDEAL)[:-1000])    # never reaches code 255
    with pytest.raises(MeasureError):
        dnl_inl(ramp(IDEAL, per_lsb=2))
