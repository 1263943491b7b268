"""Reading ngspice `wrdata` tables: one time column before every vector, as ngspice writes them."""
import math


class MeasureError(Exception):
    """The input can't be measured: missing, garbled, or outside what the measure accepts."""


def read_wrdata(path, names):
    """Read a wrdata file written for the vectors `names` (in that order).

    Returns (times, {name: values}). Every row must hold 2*len(names) numbers whose time columns agree.
    """
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    times, cols = [], {name: [] for name in names}
    for n, line in enumerate(lines, 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2 * len(names):
            raise MeasureError(f"{path}:{n}: {len(words)} columns, expected {2 * len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise MeasureError(f"{path}:{n}: not a number: {error}") from error
        if any(math.isnan(v) or math.isinf(v) for v in values):
            raise MeasureError(f"{path}:{n}: nan or inf")
        t = values[0]
        if any(abs(values[2 * k] - t) > 1e-15 + 1e-9 * abs(t) for k in range(len(names))):
            raise MeasureError(f"{path}:{n}: the time columns disagree")
        if times and t < times[-1]:
            raise MeasureError(f"{path}:{n}: time runs backwards")
        times.append(t)
        for k, name in enumerate(names):
            cols[name].append(values[2 * k + 1])
    if len(times) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    return times, cols


def value_at(times, values, t):
    """Linear interpolation of a waveform at time t, which must lie inside the record."""
    if not times[0] <= t <= times[-1]:
        raise MeasureError(f"time {t:g} s is outside the record {times[0]:g}..{times[-1]:g} s")
    lo, hi = 0, len(times) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if times[mid] <= t:
            lo = mid
        else:
            hi = mid
    t0, t1 = times[lo], times[hi]
    if t1 == t0:
        return values[hi]
    return values[lo] + (values[hi] - values[lo]) * (t - t0) / (t1 - t0)


def average(times, values, t0, t1):
    """Time average of a waveform over [t0, t1] by the trapezoidal rule on its own points."""
    if not t1 > t0:
        raise MeasureError(f"empty window {t0:g}..{t1:g} s")
    if t0 < times[0] or t1 > times[-1]:
        raise MeasureError(f"window {t0:g}..{t1:g} s is outside the record {times[0]:g}..{times[-1]:g} s")
    pts = [(t0, value_at(times, values, t0))]
    pts += [(t, v) for t, v in zip(times, values) if t0 < t < t1]
    pts.append((t1, value_at(times, values, t1)))
    area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(pts, pts[1:]))
    return area / (t1 - t0)


def crossing(times, values, level, rising, after):
    """First time after `after` that the waveform crosses `level` upwards (rising) or downwards."""
    for k in range(1, len(times)):
        if times[k] <= after:
            continue
        a, b = values[k - 1] - level, values[k] - level
        if (a < 0 <= b) if rising else (a > 0 >= b):
            return times[k - 1] + (times[k] - times[k - 1]) * a / (a - b)
    edge = "rising" if rising else "falling"
    raise MeasureError(f"no {edge} crossing of {level:g} after {after:g} s")
