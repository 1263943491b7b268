"""The transfer below one LSB: stages 1 and 2's gains and DAC steps from their residues on either side of
each decision point, the major carries at code levels a quarter LSB either side of their transitions (from
the input that stages 1 and 2 decode there, so below the code's resolution), and a stage's decoded value
d * Vref / 2 + r / G.

A back end that weights each digit by Vref / 2 and each residue by 1 / G decodes a stage's input x as
d * Vref / 2 + r / G. Across a decision point the digit steps by one and the residue falls by the stage's
DAC step times its gain; the decoded value jumps by what is left, which is the step's error. Volts are
differential, at the stage's own input unless said.
"""
from .staircase import worst
from .wave import MeasureError

VREF = 0.5
LSB = 1.0 / 256
GAIN = 2.0
THRESHOLD = VREF / 4           # a stage's decision points at -Vref/4 and +Vref/4
INNER = 0.105                  # levels inside the zero digit, 20 mV short of the nominal decision points
OUTER = 0.245                  # and beyond them, past stage 1's trip in the converter (154-214 mV over corners)
CARRIES = (64, 128, 192)       # the codes whose lower transition is a major carry
ENDS = (1, 255)                # the end transitions that fix the endpoint fit


def decoded(d, residue, gain=GAIN):
    """A stage's decoded input from its digit and residue."""
    if d not in (-1, 0, 1):
        raise MeasureError(f"digit {d} is not -1, 0 or +1")
    return d * VREF / 2 + residue / gain


def digit(hi, lo):
    """The digit of a 1.5-bit stage from its two comparators (thermometer: hi without lo is garbled)."""
    if hi and not lo:
        raise MeasureError("upper comparator set without the lower one")
    return hi + lo - 1


def stage_levels():
    """The four input levels of one stage, rising: each decision point with a level either side."""
    return [-OUTER, -INNER, INNER, OUTER]


def decoded_input(stages):
    """The converter's input as stages 1 and 2 decode it, in V: stage 1's d1 * Vref / 2 + r1 / 2, and through
    stage 2 d1 * Vref / 2 + (d2 * Vref / 2 + r2 / 2) / 2. Each is continuous across either stage's digit flip.
    stages: ((d1, r1), (d2, r2))."""
    (d1, r1), (d2, r2) = stages
    return decoded(d1, r1), decoded(d1, 0.0) + decoded(d2, r2) / GAIN


def stage_gain(x_a, r_a, x_b, r_b):
    """Gain from two levels inside one digit."""
    if x_b == x_a:
        raise MeasureError("two levels at the same input give no gain")
    gain = (r_b - r_a) / (x_b - x_a)
    if gain <= 0:
        raise MeasureError(f"gain {gain:g}: the residue does not rise with the input")
    return gain


def step_error(low, high, gain):
    """Error of one DAC step, in V at the stage's input: the jump of the decoded value between two levels
    on either side of a decision point less the part that the stage's gain explains.

    low and high are (x, d, r) with x rising and d stepping up by one. With G the measured gain, the jump
    d * Vref / 2 + r / 2 between them must equal (G / 2) * (x_high - x_low); what is left, divided by G / 2,
    is the step's error referred to the stage's input.
    """
    (x_a, d_a, r_a), (x_b, d_b, r_b) = low, high
    if not x_b > x_a:
        raise MeasureError(f"levels {x_a:g} and {x_b:g} V are not rising")
    if d_b != d_a + 1:
        raise MeasureError(f"digits {d_a} and {d_b} either side of a decision point do not step by one")
    if gain <= 0:
        raise MeasureError(f"gain {gain:g} is not positive")
    jump = decoded(d_b, r_b) - decoded(d_a, r_a)
    return (jump - gain / GAIN * (x_b - x_a)) / (gain / GAIN)


def stage_steps(levels):
    """Gain and the two steps' errors (V at the stage's input) of one stage from its four levels.

    levels: four (x, d, r) rising through both decision points, digits -1, 0, 0, +1.
    """
    if len(levels) != 4:
        raise MeasureError(f"{len(levels)} levels, expected four")
    digits = [d for _, d, _ in levels]
    if digits != [-1, 0, 0, 1]:
        raise MeasureError(f"digits {digits} at the four levels, expected [-1, 0, 0, 1]")
    (x1, _, r1), (x2, _, r2) = levels[1], levels[2]
    gain = stage_gain(x1, r1, x2, r2)
    return gain, step_error(levels[0], levels[1], gain), step_error(levels[2], levels[3], gain)


def carry_levels():
    """(input level in V, ideal code) for each end and carry transition, a quarter LSB either side, rising."""
    out = []
    for k in sorted(ENDS + CARRIES):
        edge = k * LSB - 0.5
        out += [(edge - LSB / 4, k - 1), (edge + LSB / 4, k)]
    return out


def carry_errors(decoded_values):
    """The major carries' errors in LSB: each carry level's error of the input as stages 1 and 2 decode it
    (decoded_input's second value), less the line through the errors at the end transitions' levels (the
    endpoint fit), and the worst of them with its sign. decoded_values follow carry_levels()."""
    levels = carry_levels()
    if len(decoded_values) != len(levels):
        raise MeasureError(f"{len(decoded_values)} decoded values for {len(levels)} carry levels")
    xs = [x for x, _ in levels]
    errors = [d - x for d, x in zip(decoded_values, xs)]
    slope = (errors[-1] - errors[0]) / (xs[-1] - xs[0])
    fitted = [(e - errors[0] - slope * (x - xs[0])) / LSB for e, x in zip(errors, xs)]
    inner = [e for (_, code), e in zip(levels, fitted) if code not in (0, 255)]
    return worst(inner)[0], fitted


def carry_code_errors(measured):
    """Each carry level's code against its ideal code (no fit), in LSB."""
    levels = carry_levels()
    if len(measured) != len(levels):
        raise MeasureError(f"{len(measured)} codes for {len(levels)} carry levels")
    return [m - code for m, (_, code) in zip(measured, levels)]
