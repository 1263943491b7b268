import math

import numpy as np
import pytest

from meas.settling import PARAMS, fit, gain_offset, residue
from meas.wave import MeasureError, crossing

# elin = 2 * 0.5 * 1e8 / 1e9 = 0.1 V
BASE = dict(rho=0.25, kappa=0.5, ton=2e-9, sr=1e8, wn=1e9, zeta=0.5)


def at(t, target, previous, **changes):
    values = dict(BASE, **changes)
    return float(residue(np.array([t]), target, previous, *[values[p] for p in PARAMS])[0])


def test_start_state_holds_until_turn_on():
    assert at(1.9e-9, 0.4, -0.1) == pytest.approx(0.05)
    assert at(1.9e-9, -0.4, 0.1) == pytest.approx(-0.05)


def test_slewing_in_both_directions():
    # 0.35 V of error slews at 0.1 V/ns down to 0.1 V: 1 ns in, the output has moved 0.1 V
    assert at(3e-9, 0.4, -0.1) == pytest.approx(0.15, abs=1e-9)
    assert at(3e-9, -0.4, 0.1) == pytest.approx(-0.15, abs=1e-9)


def test_underdamped_overshoot():
    # no slewing (0.05 V < elin): first peak at pi / wd overshoots by exp(-zeta pi / sqrt(1 - zeta^2))
    wd = 1e9 * math.sqrt(0.75)
    v = at(2e-9 + math.pi / wd, 0.05, 0.0, rho=0.0, kappa=0.0)
    assert v == pytest.approx(0.05 * (1 + math.exp(-0.5 * math.pi / math.sqrt(0.75))), rel=1e-6)


def test_critically_and_overdamped():
    assert at(3e-9, 0.05, 0.0, rho=0.0, kappa=0.0, zeta=1.0) == pytest.approx(0.05 * (1 - 2 / math.e), rel=1e-6)
    # zeta 2: e(t) = e0 (1.0774 exp(-0.2679 wn t) - 0.0774 exp(-3.732 wn t)) at wn t = 1
    root = math.sqrt(3)
    a = (2 + root) / (2 * root)
    expected = 0.05 * (1 - (a * math.exp(-(2 - root)) + (1 - a) * math.exp(-(2 + root))))
    assert at(3e-9, 0.05, 0.0, rho=0.0, kappa=0.0, zeta=2.0) == pytest.approx(expected, rel=1e-6)


def test_settles_to_target():
    assert at(40e-9, 0.4, -0.1) == pytest.approx(0.4, abs=1e-6)


def windows(values, cases):
    t = np.linspace(1.0e-9, 25e-9, 200)
    return [(t, residue(t, target, previous, *[values[p] for p in PARAMS]), target, previous)
            for target, previous in cases]


def test_fit_recovers_known_parameters():
    truth = dict(rho=0.3, kappa=0.8, ton=2.5e-9, sr=1.5e8, wn=9e8, zeta=0.65)
    cases = [(0.05, 0.1), (-0.05, 0.1), (0.47, -0.1), (-0.47, 0.45)]
    guess = dict(rho=0.4, kappa=0.6, ton=3e-9, sr=2e8, wn=6e8, zeta=0.7)
    found, rms, converged = fit(windows(truth, cases), guess)
    assert converged
    assert rms < 1e-5
    for name in PARAMS:
        assert found[name] == pytest.approx(truth[name], rel=0.02), name


def test_fit_refuses_garbled_windows():
    good = windows(BASE, [(0.1, 0.0)])
    t, v, target, previous = good[0]
    with pytest.raises(MeasureError):
        fit([], BASE)
    with pytest.raises(MeasureError):
        fit([(t, np.where(t > 5e-9, np.nan, v), target, previous)], BASE)
    with pytest.raises(MeasureError):
        fit([(t[:5], v[:5], target, previous)], BASE)


def test_gain_offset_in_both_orders():
    # target = 2 (x - 0.001)
    assert gain_offset((0.025, -0.025), (0.048, -0.052)) == pytest.approx((2.0, 0.001))
    assert gain_offset((-0.025, 0.025), (-0.052, 0.048)) == pytest.approx((2.0, 0.001))
    with pytest.raises(MeasureError):
        gain_offset((0.025, 0.025), (0.048, 0.05))
    with pytest.raises(MeasureError):
        gain_offset((0.025, -0.025), (-0.048, 0.052))
    with pytest.raises(MeasureError):
        gain_offset((0.025,), (0.048,))
    with pytest.raises(MeasureError):
        gain_offset((0.025, -0.025, 0.2), (0.048, -0.052))


def test_gain_offset_least_squares():
    # four points on target = 1.998 (x + 0.0004) with +-0.1 mV of opposite errors at the inner pair: the line
    # through all four, not through the inner two
    xs = (0.025, -0.025, 0.2375, -0.2375)
    ys = [1.998 * (x + 0.0004) for x in xs]
    assert gain_offset(xs, ys) == pytest.approx((1.998, -0.0004))
    ys[0] += 1e-4
    ys[1] -= 1e-4
    gain, offset = gain_offset(xs, ys)
    assert gain == pytest.approx(1.998, abs=1e-3) and abs(gain - 1.998) < abs(2e-4 / 0.05)


def test_crossing_edges():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 0.0, 1.0, 0.0]
    assert crossing(times, values, 0.5, True, 0.0) == pytest.approx(0.5)
    assert crossing(times, values, 0.5, False, 0.0) == pytest.approx(1.5)
    assert crossing(times, values, 0.5, True, 1.0) == pytest.approx(2.5)
    with pytest.raises(MeasureError):
        crossing(times, values, 2.0, True, 0.0)
