"""Static linearity from the code histogram of a slow ramp that runs past both ends of the range.

Every code but the two end codes should be hit equally often; DNL is each inner code's count against the
mean count, and INL the running sum of DNL with the line through its ends removed, both in LSB. INL is
given at the upper transition of codes 1 to 254, positive where the transition comes late.
"""
import numpy as np

from .wave import MeasureError

CODES = 256
MIN_HITS = 8          # mean hits a code below which the histogram says little


def histogram(codes):
    values = np.asarray(codes, dtype=float) if codes is not None else np.array([])
    if values.ndim != 1 or values.size == 0:
        raise MeasureError("no ramp record")
    if not np.all(np.isfinite(values)) or np.any(values != np.round(values)):
        raise MeasureError("the ramp record holds something that is not a code")
    if values.min() < 0 or values.max() > CODES - 1:
        raise MeasureError(f"codes {values.min():g}..{values.max():g} lie outside 0..{CODES - 1}")
    counts = np.bincount(values.astype(int), minlength=CODES)
    if counts[0] == 0 or counts[-1] == 0:
        raise MeasureError("the ramp does not reach both end codes, so the inner codes are not all covered")
    return counts


def dnl_inl(codes):
    """(dnl, inl) of codes 1 to 254, in LSB."""
    inner = histogram(codes)[1:-1].astype(float)
    mean = inner.mean()
    if mean < MIN_HITS:
        raise MeasureError(f"{mean:.1f} hits a code on average: the ramp is too fast for a histogram")
    dnl = inner / mean - 1.0
    edges = np.concatenate([[0.0], np.cumsum(dnl)])
    line = np.linspace(edges[0], edges[-1], len(edges))
    inl = (edges - line)[1:]
    return dnl, inl

