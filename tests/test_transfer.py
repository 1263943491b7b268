"""Known answers for the steps, carries and decoded values (meas.transfer) and the model's agreement
figures (meas.agreement)."""
import pytest

from meas.agreement import figures
from meas.transfer import (LSB, carry_code_errors, carry_errors, carry_levels, decoded, digit, stage_gain,
                           stage_levels, stage_steps, step_error)
from meas.wave import MeasureError


def stage(x, gain=2.0, step=0.25, vos=0.0):
    """(x, d, r) of a stage with gain `gain`, DAC step `step` and thresholds at +-Vref/4."""
    d = (x > 0.125) - (x < -0.125)
    return x, d, gain * (x - vos) - gain * d * step


def test_decoded_and_digit():
    assert decoded(1, 0.1) == pytest.approx(0.25 + 0.05)
    assert decoded(-1, -0.1, gain=2.5) == pytest.approx(-0.25 - 0.04)
    assert [digit(1, 1), digit(0, 1), digit(0, 0)] == [1, 0, -1]
    with pytest.raises(MeasureError):
        digit(1, 0)
    with pytest.raises(MeasureError):
        decoded(2, 0.0)


def test_ideal_stage_has_no_step_error():
    gain, low, high = stage_steps([stage(x) for x in stage_levels()])
    assert gain == pytest.approx(2.0)
    assert low == pytest.approx(0.0, abs=1e-12) and high == pytest.approx(0.0, abs=1e-12)


def test_gain_error_shows_as_step_error():
    # G = 2.01 with a Vref/2 step: the decoded jump is G/2 * 0.25 too large against the slope's share,
    # (G/2 - 1) * 0.25 / (G/2) = 1.244 mV = 0.318 LSB, the same sign at both steps
    gain, low, high = stage_steps([stage(x, gain=2.01) for x in stage_levels()])
    expected = -(2.01 / 2 - 1) * 0.25 / (2.01 / 2)
    assert gain == pytest.approx(2.01)
    assert low == pytest.approx(expected) and high == pytest.approx(expected)
    assert abs(high) / LSB == pytest.approx(0.3184, abs=1e-3)


def test_short_dac_step_signs():
    # a DAC step 2 mV short leaves the residue 4 mV high beyond each point: the decoded value jumps 2 mV too far
    gain, low, high = stage_steps([stage(x, step=0.248) for x in stage_levels()])
    assert low == pytest.approx(0.002) and high == pytest.approx(0.002)
    gain, low, high = stage_steps([stage(x, step=0.2515) for x in stage_levels()])
    assert low == pytest.approx(-0.0015) and high == pytest.approx(-0.0015)
    # an offset moves every residue alike and leaves the steps alone
    gain, low, high = stage_steps([stage(x, vos=0.003) for x in stage_levels()])
    assert low == pytest.approx(0.0, abs=1e-12) and high == pytest.approx(0.0, abs=1e-12)


def test_bad_step_inputs_fail():
    levels = [stage(x) for x in stage_levels()]
    with pytest.raises(MeasureError):
        stage_steps(levels[:3])
    with pytest.raises(MeasureError):
        stage_steps(levels[::-1])
    with pytest.raises(MeasureError):
        step_error(levels[1], levels[0], 2.0)
    with pytest.raises(MeasureError):
        stage_gain(0.1, 0.2, 0.1, 0.3)
    with pytest.raises(MeasureError):
        stage_gain(0.1, 0.2, -0.1, 0.3)


def test_carry_levels_and_errors():
    levels = carry_levels()
    assert len(levels) == 10
    assert levels[0] == (pytest.approx(1 * LSB - 0.5 - LSB / 4), 0)
    assert levels[5] == (pytest.approx(128 * LSB - 0.5 + LSB / 4), 128)
    xs = [x for x, _ in levels]
    assert carry_errors(xs)[0] == pytest.approx(0.0, abs=1e-12)
    # an offset and a gain error are removed by the endpoint fit
    assert carry_errors([1.002 * x + 0.0007 for x in xs])[0] == pytest.approx(0.0, abs=1e-9)
    # a step of 0.5 LSB in the decoded input at 0 V: the levels above it read +0.5 LSB less the fit's share
    stepped = [x + (LSB / 2 if x > 0 else 0.0) for x in xs]
    error, fitted = carry_errors(stepped)
    assert fitted[5] == pytest.approx(0.5 - 0.5 * (xs[5] - xs[0]) / (xs[-1] - xs[0]))
    assert fitted[4] == pytest.approx(-0.5 * (xs[4] - xs[0]) / (xs[-1] - xs[0]))
    assert error == pytest.approx(max(fitted[1:-1], key=abs))
    # the opposite step gives the opposite sign
    assert carry_errors([x - (LSB / 2 if x > 0 else 0.0) for x in xs])[0] == pytest.approx(-error)
    with pytest.raises(MeasureError):
        carry_errors(xs[:-1])


def test_carry_code_errors():
    ideal = [code for _, code in carry_levels()]
    assert carry_code_errors(ideal) == [0] * 10
    late = list(ideal)
    late[5] = 127
    assert carry_code_errors(late)[5] == -1
    with pytest.raises(MeasureError):
        carry_code_errors(ideal[:3])


SPANS = {"release": range(0, 2), "steps": range(2, 6), "carries": range(6, 7), "over": range(7, 9)}


def test_agreement_known_answer_both_orders():
    zero = ((0, 0.0), (0, 0.0), (0, 0.0))
    measured = [200, 200, 10, 20, 30, 40, 50, 255, 0]
    reads = [zero] * 9
    codes = [203, 200, 10, 22, 30, 40, 50, 250, 0]
    # decoded through stage 1: 0.25 - 0.15 = 100 mV; through stages 1 and 2: 0.25 + (-0.15) / 2 = 175 mV
    # over-range: stage 3's residue 0.2 V off is 0.2 / 8 = 6.4 LSB at the input, more than the code's 5
    stages = [zero] * 5 + [((0, 0.004), (0, 0.0), (0, 0.0)), ((1, -0.3), (0, -0.3), (0, 0.0)), zero,
                           ((0, 0.0), (0, 0.0), (0, 0.2))]
    out = figures(SPANS, measured, reads, codes, stages)
    assert out == {"release_agree_lsb": 3, "over_agree_lsb": pytest.approx(6.4),
                   "decoded_err_mv": pytest.approx(175.0)}
    # the worst is found whichever comes first, and its size does not depend on the sign
    out = figures(SPANS, codes, stages, measured, reads)
    assert out["over_agree_lsb"] == pytest.approx(6.4) and out["decoded_err_mv"] == pytest.approx(175.0)
    # decoded through stage 1 alone
    stages[6] = ((1, -0.3), (0, -0.6), (0, 0.0))
    assert figures(SPANS, measured, reads, codes, stages)["decoded_err_mv"] == pytest.approx(100.0)


def test_stair_gap():
    from meas.agreement import stair_gap
    assert stair_gap([10, 20, 30], [10, 22, 29]) == 2
    assert stair_gap([10, 22, 29], [10, 20, 30]) == 2
    with pytest.raises(MeasureError):
        stair_gap([10, 20], [10])
    with pytest.raises(MeasureError):
        stair_gap([], [])


def test_release_gaps():
    from meas.agreement import release_gaps
    transistors = [0, 180, 204, 204]
    # unsettled in both: agree; the model settled a period early: the transistors' whole gap counts
    assert release_gaps(transistors, [7, 150, 204, 205], [0, 1, 2, 3]) == [0, 0, 0, 1]
    assert release_gaps(transistors, [7, 204, 204, 204], [0, 1, 2, 3]) == [0, 24, 0, 0]
    # a model that settles a period late
    assert release_gaps(transistors, [7, 150, 100, 204], [0, 1, 2, 3]) == [0, 0, -104, 0]


def test_agreement_fails_on_missing_parts_or_values():
    measured = [0] * 9
    reads = [((0, 0.0), (0, 0.0), (0, 0.0))] * 9
    with pytest.raises(MeasureError):
        figures({k: v for k, v in SPANS.items() if k != "over"}, measured, reads, measured, reads)
    with pytest.raises(MeasureError):
        figures(SPANS, measured[:8], reads, measured, reads)
