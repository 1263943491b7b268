"""Short tests of the sine fit: known answers tight enough to catch a factor of 2 in power or amplitude and
a swapped sign, the four-parameter fit, and records that must fail."""
import math

import numpy as np
import pytest

from meas.sinefit import sine_fit, sndr_db
from meas.wave import MeasureError

N = 128
CYCLES = 63


def tone(peak, phase=0.3, noise=0.0, cycles=CYCLES, quantise=True, seed=1, size=N):
    n = np.arange(size)
    x = 127.5 + peak * np.sin(2 * np.pi * cycles * n / size + phase)
    x = x + (np.random.default_rng(seed).normal(0.0, noise, size) if noise else 0.0)
    return np.clip(np.round(x), 0, 255) if quantise else x


def test_known_noise():
    # peak 100 codes, 2 codes rms of noise, then rounded (1/12): 30.9 dB; a factor of 2 in power is 3 dB.
    # A long record, so that the noise's own scatter stays well inside the tolerance
    expected = 10 * math.log10(100**2 / 2 / (2.0**2 + 1 / 12))
    assert sndr_db(tone(100, noise=2.0, cycles=2047, size=4096), 2047) == pytest.approx(expected, abs=0.3)


def test_amplitude_offset_and_phase():
    fit = sine_fit(tone(57.0, phase=0.7, noise=0.3, quantise=False), CYCLES)
    assert fit.amplitude == pytest.approx(57.0, rel=0.01)
    assert fit.offset == pytest.approx(127.5, abs=0.1)
    assert fit.phase == pytest.approx(0.7, abs=0.01)


def test_swapped_sign_moves_the_phase_by_pi():
    upright = sine_fit(tone(80, phase=0.3, noise=0.5, quantise=False), CYCLES)
    flipped = sine_fit(255 - tone(80, phase=0.3, noise=0.5, quantise=False), CYCLES)
    assert flipped.amplitude == pytest.approx(upright.amplitude, rel=1e-9)
    assert math.remainder(flipped.phase - upright.phase - math.pi, 2 * math.pi) == pytest.approx(0, abs=1e-9)


def test_ideal_8_bit_near_nyquist():
    # an ideal quantiser of a -1 dBFS sine: quantisation alone, 6.02 * 8 + 1.76 - 1 = 48.9 dB within 1 dB
    n = np.arange(N)
    codes = np.floor(256 * (0.5 * 10 ** (-1 / 20) * np.sin(2 * np.pi * CYCLES * n / N + 0.5) + 0.5))
    assert sndr_db(codes, CYCLES) == pytest.approx(48.9, abs=1.0)


def test_four_parameters_find_an_off_bin_tone():
    record = tone(90, noise=0.5, cycles=40.3, quantise=False)
    four = sine_fit(record, 40, fit_frequency=True)
    assert four.cycles == pytest.approx(40.3, abs=0.002)
    assert four.sndr_db > sine_fit(record, 40).sndr_db + 10


@pytest.mark.parametrize("record", [None, [], [128] * 10, "garbled", [[1, 2], [3, 4]] * 40,
                                    list(tone(100)[:-1]) + [float("nan")], ["a"] * N])
def test_bad_record_fails(record):
    with pytest.raises(MeasureError):
        sine_fit(record, CYCLES)


@pytest.mark.parametrize("cycles", [0, 64, 70, -5, True, "63"])
def test_bad_cycles_fail(cycles):
    with pytest.raises(MeasureError):
        sine_fit(tone(100, noise=1.0), cycles)


def test_no_tone_or_no_residual_fails():
    with pytest.raises(MeasureError):
        sine_fit(np.random.default_rng(2).normal(128, 5, N), CYCLES)
    with pytest.raises(MeasureError):
        sine_fit(tone(100, quantise=False), CYCLES)
