"""The front end's tracking lag: how far in time the sampled plate follows its source while the input
moves. A first-order lag tau behind a smooth input gives plate(t) = source(t - tau) once its start has
died out, which is source(t) - tau * source'(t) to first order; tau is the least-squares fit of that over a
window where the input moves."""
import numpy as np

from .wave import MeasureError


def lag(times, source, plate, t0, t1):
    """Delay in s from the source to the plate over [t0, t1], from their waveforms."""
    t = np.asarray(times, dtype=float)
    s = np.asarray(source, dtype=float)
    p = np.asarray(plate, dtype=float)
    if not (len(t) == len(s) == len(p)) or len(t) < 3:
        raise MeasureError("tracking: waveforms of unequal or too short length")
    if not (np.all(np.isfinite(s)) and np.all(np.isfinite(p))):
        raise MeasureError("tracking: a waveform is not finite")
    inside = (t >= t0) & (t <= t1)
    if inside.sum() < 5:
        raise MeasureError(f"tracking: fewer than five points in {t0:g}..{t1:g} s")
    slope = np.gradient(s, t)[inside]
    if np.max(np.abs(slope)) * (t1 - t0) < 1e-3:
        raise MeasureError("tracking: the source does not move in the window")
    return float(np.sum((s[inside] - p[inside]) * slope) / np.sum(slope * slope))
