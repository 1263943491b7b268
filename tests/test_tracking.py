"""Known answers for the tracking lag: a ramp and a sine delayed by a known time, the sign of a plate that
leads, and inputs that must fail."""
import math

import numpy as np
import pytest

from meas.tracking import lag
from meas.wave import MeasureError

T = np.arange(0.0, 20e-9, 0.2e-9)


def ramp(t):
    return np.clip((t - 4e-9) / 12e-9, 0.0, 1.0) * 0.775 - 0.75


@pytest.mark.parametrize("tau", [0.15e-9, 0.3e-9])
def test_ramp_delay(tau):
    assert lag(T, ramp(T), ramp(T - tau), 6e-9, 14e-9) == pytest.approx(tau, rel=1e-6)


def test_first_order_lag_of_a_ramp():
    # the exact first-order response of a ramp lags it by tau once its start has died out
    tau, slope = 0.2e-9, 0.05e9
    source = slope * T
    plate = slope * (T - tau * (1 - np.exp(-T / tau)))
    assert lag(T, source, plate, 5e-9, 15e-9) == pytest.approx(tau, rel=1e-3)


def test_sine_delay_and_leading_plate():
    w = 2 * math.pi * 50e6
    assert lag(T, np.sin(w * T), np.sin(w * (T - 0.1e-9)), 2e-9, 18e-9) == pytest.approx(0.1e-9, rel=0.01)
    assert lag(T, np.sin(w * T), np.sin(w * (T + 0.1e-9)), 2e-9, 18e-9) == pytest.approx(-0.1e-9, rel=0.01)


@pytest.mark.parametrize("source, plate, window", [
    (np.full(len(T), 0.3), np.full(len(T), 0.3), (6e-9, 14e-9)),
    (ramp(T), ramp(T)[:-1], (6e-9, 14e-9)),
    (ramp(T), np.where(T > 8e-9, np.nan, ramp(T)), (6e-9, 14e-9)),
    (ramp(T), ramp(T), (30e-9, 40e-9)),
])
def test_bad_inputs_fail(source, plate, window):
    with pytest.raises(MeasureError):
        lag(T, source, plate, *window)
