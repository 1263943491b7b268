"""SNDR of the converter's codes for a coherent tone, and their spectrum against a full-scale sine.

The tone must make a whole number of cycles in the record, coprime to its length, so that it falls into
one bin and no window is needed. Full scale is the 8-bit code range: a full-scale sine has a peak of
128 codes.
"""
import math

import numpy as np

from .sinefit import check_record
from .wave import MeasureError

CODES = 256
FULL_SCALE_PEAK = CODES / 2
MIN_SAMPLES = 256


def check_codes(codes):
    """The record as an integer array, or MeasureError if it is missing, short, non-integer or out of range."""
    values = check_record(codes, MIN_SAMPLES)
    if np.any(values != np.round(values)):
        raise MeasureError("the record holds a code that is not an integer")
    if values.min() < 0 or values.max() > CODES - 1:
        raise MeasureError(f"codes {values.min():g}..{values.max():g} lie outside 0..{CODES - 1}")
    return values


def power_spectrum(codes):
    """One-sided power of bins 0..N/2 in codes squared (a sine of peak A gives A**2 / 2 in its bin)."""
    values = check_codes(codes)
    n = values.size
    power = np.abs(np.fft.rfft(values)) ** 2 / n**2
    # every bin but DC and an even record's Nyquist bin has a mirror image at N - k
    last = len(power) if n % 2 else len(power) - 1
    power[1:last] *= 2
    return power


def check_cycles(cycles, n):
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)):
        raise MeasureError(f"tone cycles {cycles!r} is not a whole number")
    if not 0 < cycles < n / 2:
        raise MeasureError(f"tone cycles {cycles} outside 1..N/2 for N = {n}")
    if math.gcd(int(cycles), n) != 1:
        raise MeasureError(f"tone cycles {cycles} is not coprime to N = {n}, so the sampling is not coherent")


def sndr_db(codes, cycles):
    """Signal to noise and distortion of a coherent tone of `cycles` cycles, in dB.

    Signal is the tone's bin; noise and distortion are every other bin from 1 to N/2 (DC excluded).
    """
    power = power_spectrum(codes)
    n = len(codes)
    check_cycles(cycles, n)
    signal = power[cycles]
    rest = np.delete(power[1:], cycles - 1)
    if signal <= rest.max():
        k = 1 + int(np.argmax(power[1:]))
        raise MeasureError(f"the largest bin is {k}, not the tone's bin {cycles}")
    noise = rest.sum()
    if noise == 0:
        raise MeasureError("the record holds no noise or distortion at all")
    return 10 * math.log10(signal / noise)


def spectrum_dbfs(codes):
    """Bins 0..N/2 in dB against a full-scale sine (peak 128 codes); empty bins read -300 dBFS."""
    power = power_spectrum(codes)
    full_scale = FULL_SCALE_PEAK**2 / 2
    return 10 * np.log10(np.maximum(power / full_scale, 1e-30))


def coherent_cycles(n, fraction=0.5):
    """A tone's cycle count for a record of n samples: the largest count coprime to n below fraction * n.

    The default gives the tone nearest Nyquist.
    """
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < MIN_SAMPLES:
        raise MeasureError(f"record length {n!r} is not a whole number of at least {MIN_SAMPLES}")
    if not 0 < fraction <= 0.5:
        raise MeasureError(f"tone at {fraction!r} of the sample rate, expected above 0 and at most 0.5")
    cycles = math.ceil(fraction * n) - 1
    while cycles > 0 and math.gcd(cycles, n) != 1:
        cycles -= 1
    if cycles < 1:
        raise MeasureError(f"no coherent tone below {fraction:g} of the sample rate for N = {n}")
    return cycles
