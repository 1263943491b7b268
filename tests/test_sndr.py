"""Short tests of the SNDR measurement: known answers tight enough to catch a factor of 2 in power, a
harmonic on either side of the tone, and records that must fail."""
import math

import numpy as np
import pytest

from meas.sndr import coherent_cycles, sndr_db, spectrum_dbfs
from meas.wave import MeasureError

N = 4096


def tone(cycles, peak, harmonic=None, noise=0.0, seed=1):
    n = np.arange(N)
    x = 127.5 + peak * np.sin(2 * np.pi * cycles * n / N + 0.3)
    if harmonic:
        order, level = harmonic
        x += level * np.sin(2 * np.pi * order * cycles * n / N + 1.1)
    x += np.random.default_rng(seed).normal(0.0, noise, N) if noise else 0.0
    return np.clip(np.round(x), 0, 255).astype(int)


def test_cycles_near_nyquist_and_coprime():
    assert coherent_cycles(4096) == 2047
    assert coherent_cycles(4095) == 2047
    assert coherent_cycles(4096, 0.1) == 409
    assert math.gcd(coherent_cycles(6000), 6000) == 1 and coherent_cycles(6000) < 3000


def test_known_noise():
    # peak 100 codes with 2 LSB rms of noise, then rounded (1/12 LSB**2): 30.88 dB, a factor of 2 is 3 dB
    expected = 10 * math.log10(100**2 / 2 / (2.0**2 + 1 / 12))
    assert sndr_db(tone(2047, 100, noise=2.0), 2047) == pytest.approx(expected, abs=0.3)


def test_ideal_8_bit_full_scale():
    assert sndr_db(tone(2047, 127.5), 2047) == pytest.approx(49.9, abs=0.15)
    assert sndr_db(tone(1001, 127.5), 1001) == pytest.approx(49.9, abs=0.15)


def test_spectrum_full_scale_and_harmonic():
    dbfs = spectrum_dbfs(tone(101, 64, harmonic=(3, 6.4)))
    assert len(dbfs) == N // 2 + 1
    assert dbfs[101] == pytest.approx(-6.02, abs=0.05)
    assert dbfs[303] == pytest.approx(-26.02, abs=0.2)


def test_harmonic_in_both_orders():
    # the third harmonic of bin 101 sits above the tone; that of bin 1901 aliases to bin 1607, below it
    expected = 10 * math.log10(120**2 / (12**2 + 1 / 6))
    above = sndr_db(tone(101, 120, harmonic=(3, 12)), 101)
    below = sndr_db(tone(1901, 120, harmonic=(3, 12)), 1901)
    assert 3 * 1901 % N == 1607
    assert spectrum_dbfs(tone(1901, 120, harmonic=(3, 12)))[1607] > -30
    assert above == pytest.approx(expected, abs=0.1)
    assert below == pytest.approx(above, abs=0.1)


@pytest.mark.parametrize("codes", [None, [], [128] * 100, "garbled", [[1, 2], [3, 4]] * 200,
                                   list(tone(2047, 100)[:-1]) + [float("nan")],
                                   list(tone(2047, 100)[:-1]) + [12.5],
                                   list(tone(2047, 100)[:-1]) + [256],
                                   list(tone(2047, 100)[:-1]) + [-1]])
def test_bad_record_fails(codes):
    with pytest.raises(MeasureError):
        sndr_db(codes, 2047)


@pytest.mark.parametrize("cycles", [0, 2048, 2046, 2047.0, -5])
def test_incoherent_cycles_fail(cycles):
    with pytest.raises(MeasureError):
        sndr_db(tone(2047, 100, noise=1.0), cycles)


def test_largest_bin_not_the_tone_fails():
    with pytest.raises(MeasureError):
        sndr_db(tone(2047, 100, noise=1.0), 2045)
