"""Least-squares sine fit of a record of codes (IEEE 1241's three- and four-parameter fits), and the SNDR
from the fit's residual: the fitted sine's power over the mean square of everything else."""
import math
from dataclasses import dataclass

import numpy as np

from .wave import MeasureError

MIN_SAMPLES = 16
ITERATIONS = 50


@dataclass
class SineFit:
    """values[n] = offset + amplitude * sin(2 pi cycles n / N + phase) + residual[n]"""
    amplitude: float
    phase: float
    offset: float
    cycles: float
    residual_rms: float
    sndr_db: float


def check_record(values, min_samples=MIN_SAMPLES):
    """The record as a float array, or MeasureError if it is missing, garbled, short or not finite."""
    if values is None:
        raise MeasureError("no record to fit")
    try:
        record = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"the record holds something that is not a number: {error}") from error
    if record.ndim != 1:
        raise MeasureError(f"the record has {record.ndim} dimensions, expected one")
    if record.size < min_samples:
        raise MeasureError(f"a record of {record.size} samples is shorter than {min_samples}")
    if not np.all(np.isfinite(record)):
        raise MeasureError("the record holds nan or inf")
    return record


def linear_fit(record, omega):
    """(a, b, c) of a sin + b cos + c at a known frequency in radians a sample."""
    n = np.arange(record.size)
    basis = np.column_stack([np.sin(omega * n), np.cos(omega * n), np.ones(record.size)])
    solution, *_ = np.linalg.lstsq(basis, record, rcond=None)
    return solution


def sine_fit(values, cycles, fit_frequency=False):
    """Fit a sine of `cycles` cycles in the record; with fit_frequency, `cycles` is the starting guess
    and the frequency is fitted too (four parameters)."""
    record = check_record(values)
    size = record.size
    if isinstance(cycles, bool) or not isinstance(cycles, (int, float, np.integer, np.floating)):
        raise MeasureError(f"tone cycles {cycles!r} is not a number")
    if not 0 < cycles < size / 2:
        raise MeasureError(f"tone cycles {cycles} outside 0..N/2 for N = {size}")
    omega = 2 * math.pi * float(cycles) / size
    n = np.arange(size)
    a, b, c = linear_fit(record, omega)
    if fit_frequency:
        for _ in range(ITERATIONS):
            # Gauss-Newton step: the sine's derivative in omega as a fourth column
            basis = np.column_stack([np.sin(omega * n), np.cos(omega * n), np.ones(size),
                                     n * (a * np.cos(omega * n) - b * np.sin(omega * n))])
            (a, b, c, step), *_ = np.linalg.lstsq(basis, record, rcond=None)
            omega += step
            if not 0 < omega < math.pi:
                raise MeasureError("the frequency fit left 0..N/2 cycles")
            if abs(step) < 1e-12:
                break
        else:
            raise MeasureError(f"the frequency fit did not converge in {ITERATIONS} steps")
        a, b, c = linear_fit(record, omega)
    residual = record - (a * np.sin(omega * n) + b * np.cos(omega * n) + c)
    amplitude = math.hypot(a, b)
    mean_square = float(np.mean(residual**2))
    if mean_square <= 1e-24 * max(amplitude**2, 1.0):
        raise MeasureError("the record holds no noise or distortion at all")
    if amplitude**2 / 2 <= mean_square:
        raise MeasureError("the fitted sine is weaker than the residual: no tone at that frequency")
    return SineFit(amplitude=amplitude, phase=math.atan2(b, a), offset=float(c), cycles=omega * size / (2 * math.pi),
                   residual_rms=math.sqrt(mean_square), sndr_db=10 * math.log10(amplitude**2 / 2 / mean_square))


def sndr_db(values, cycles, fit_frequency=False):
    return sine_fit(values, cycles, fit_frequency).sndr_db
