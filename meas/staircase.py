"""The staircase test: 64 steps, each at the centre of a code, one conversion
a step; the error of each step against its ideal code after an endpoint fit, in LSB.

Full scale is 1 V peak-to-peak differential: code = floor(256 * (Vin + 0.5 V) / 1 V), so the centre of
code c is Vin = (c + 0.5) / 256 - 0.5 V.
"""
from .wave import MeasureError

FULL_SCALE = 1.0
CODES = 256


def step_codes(steps=64, first=2, last=254):
    """Ideal codes of an evenly spaced staircase from `first` to `last` (steps fall between codes)."""
    if steps < 2 or not 0 <= first < last < CODES:
        raise MeasureError(f"bad staircase: {steps} steps from {first} to {last}")
    span = last - first
    if span % (steps - 1):
        raise MeasureError(f"{steps} steps do not divide codes {first}..{last} evenly")
    return [first + k * span // (steps - 1) for k in range(steps)]


def centre_volts(code):
    """Differential input at the centre of a code."""
    if not 0 <= code < CODES:
        raise MeasureError(f"code {code} outside 0..{CODES - 1}")
    return (code + 0.5) / CODES * FULL_SCALE - FULL_SCALE / 2


def endpoint_errors(ideal, measured):
    """Each step's error in LSB after the line through the first and the last step is removed.

    ideal and measured are codes of the same steps, in the order applied. The fit takes the measured
    codes as m = g * c + o through the two end steps; error_k = m_k - (g * c_k + o), divided by g so
    that it is in LSB of the fitted converter.
    """
    if len(ideal) != len(measured):
        raise MeasureError(f"{len(ideal)} ideal steps but {len(measured)} measured")
    if len(ideal) < 3:
        raise MeasureError("a staircase needs at least three steps")
    c0, c1, m0, m1 = ideal[0], ideal[-1], measured[0], measured[-1]
    if c1 == c0:
        raise MeasureError("the end steps have the same ideal code")
    gain = (m1 - m0) / (c1 - c0)
    if gain <= 0:
        raise MeasureError(f"endpoint gain {gain:g}: the converter's codes do not rise with its input")
    return [(m - (m0 + gain * (c - c0))) / gain for c, m in zip(ideal, measured)]


def worst(errors):
    """The error of largest magnitude, with its sign, and its index."""
    if len(errors) == 0:
        raise MeasureError("no errors to judge")
    k = max(range(len(errors)), key=lambda i: abs(errors[i]))
    return errors[k], k
