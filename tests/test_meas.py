"""Short tests of the measurement code: known answers tight enough to catch a factor of 2, a swapped edge
or a sign; a worst picked from unequal values in both orders; missing or garbled input must fail."""
import pytest

from meas import codes, power, staircase, wave
from meas.wave import MeasureError


def write_table(path, rows):
    path.write_text("\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")


def table(t_values, *cols):
    return [[x for t, *vs in [(t, *c)] for pair in [(t, v) for v in vs] for x in pair] for t, *c in zip(t_values, *cols)]


# --- wave ---

def test_read_wrdata_known(tmp_path):
    f = tmp_path / "w.txt"
    write_table(f, table([0, 1e-9, 2e-9], [0.0, 1.0, 2.0], [5.0, 5.0, 5.0]))
    t, cols = wave.read_wrdata(f, ["a", "b"])
    assert t == [0, 1e-9, 2e-9] and cols["a"] == [0.0, 1.0, 2.0] and cols["b"] == [5.0, 5.0, 5.0]


@pytest.mark.parametrize("text", ["0 1 0\n1e-9 2 1e-9 3\n", "0 x 0 1\n1e-9 1 1e-9 1\n", "0 1 0 nan\n1 1 1 1\n",
                                  "0 1 5 1\n1 1 1 1\n", "1 1 1 1\n0 1 0 1\n", ""])
def test_read_wrdata_garbled_fails(tmp_path, text):
    f = tmp_path / "w.txt"
    f.write_text(text)
    with pytest.raises(MeasureError):
        wave.read_wrdata(f, ["a", "b"])


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        wave.read_wrdata(tmp_path / "none.txt", ["a"])


def test_average_known_and_window():
    t = [0.0, 1.0, 2.0, 3.0]
    v = [0.0, 2.0, 2.0, 0.0]
    assert wave.average(t, v, 1.0, 2.0) == pytest.approx(2.0)
    assert wave.average(t, v, 0.0, 3.0) == pytest.approx(4.0 / 3.0)
    assert wave.value_at(t, v, 0.25) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        wave.average(t, v, 2.0, 1.0)
    with pytest.raises(MeasureError):
        wave.average(t, v, -1.0, 1.0)


# --- power ---

def test_power_known_answer_and_sign():
    t = [0.0, 1e-6]
    i = [1e-3, 1e-3]                       # 1 mA at 1.8 V is 1.8 mW, not 0.9 or 3.6
    assert power.supply_power_mw(t, i, 1.8, 0.0, 1e-6) == pytest.approx(1.8, rel=1e-9)
    with pytest.raises(MeasureError):
        power.supply_power_mw(t, [-x for x in i], 1.8, 0.0, 1e-6)


def test_macro_current_signs():
    # ngspice's i(vvdd) is -1 mA and i(vibias) +20 uA when both feed the macro: 1.836 mW at 1.8 V
    t = [0.0, 1e-6]
    cols = {"vvdd": [-1e-3, -1e-3], "vibias": [20e-6, 20e-6]}
    total = power.macro_current(cols)
    assert total == pytest.approx([1.02e-3, 1.02e-3], rel=1e-12)
    assert power.supply_power_mw(t, total, 1.8, 0.0, 1e-6) == pytest.approx(1.836, rel=1e-9)
    # the bias input's sign turned would give 1.764 mW
    swapped = power.macro_current({"vvdd": [-1e-3, -1e-3], "vibias": [-20e-6, -20e-6]})
    assert power.supply_power_mw(t, swapped, 1.8, 0.0, 1e-6) == pytest.approx(1.764, rel=1e-9)
    # the VDD sign turned flows out of the macro and fails
    with pytest.raises(MeasureError):
        power.supply_power_mw(t, power.macro_current({"vvdd": [1e-3, 1e-3], "vibias": [20e-6, 20e-6]}),
                              1.8, 0.0, 1e-6)


def test_macro_current_keeps_points_apart():
    cols = {"vvdd": [-1e-3, -2e-3], "vibias": [10e-6, 30e-6]}
    assert power.macro_current(cols) == pytest.approx([1.01e-3, 2.03e-3], rel=1e-12)


@pytest.mark.parametrize("cols", [{"vvdd": [-1e-3]}, {"vibias": [2e-5]}, {"ivdd": [-1e-3], "ibias": [2e-5]},
                                  {"vvdd": [-1e-3, -1e-3], "vibias": [2e-5]}, {"vvdd": [], "vibias": []},
                                  {"vvdd": [-1e-3], "vibias": ["x"]}, {"vvdd": [float("nan")], "vibias": [2e-5]}])
def test_macro_current_missing_or_garbled_fails(cols):
    with pytest.raises(MeasureError):
        power.macro_current(cols)


def test_macro_current_from_a_garbled_file_fails(tmp_path):
    f = tmp_path / "supply.txt"
    f.write_text("0 -1e-3 0\n1e-6 -1e-3 1e-6 2e-5\n")
    with pytest.raises(MeasureError):
        power.macro_current(wave.read_wrdata(f, list(power.SOURCES))[1])


# --- codes ---

def bits_of(code, vdd):
    return {f"d{k}": [vdd * ((code >> k) & 1)] * 2 for k in range(8)}


def test_code_at_known_answer_lsb_first():
    t = [0.0, 1e-6]
    cols = bits_of(0b00000110, 1.8) | {"valid": [1.8, 1.8]}
    assert codes.code_at(t, cols, 5e-7, 1.8) == (6, 1)     # 6, not 96 (bit order swapped)
    cols = bits_of(200, 1.62) | {"valid": [0.0, 0.0]}
    assert codes.code_at(t, cols, 5e-7, 1.62) == (200, 0)


def test_codes_need_valid_and_reject_mid_levels():
    t = [0.0, 1e-6]
    cols = bits_of(5, 1.8) | {"valid": [0.0, 0.0]}
    with pytest.raises(MeasureError):
        codes.codes_at(t, cols, [5e-7], 1.8)
    cols = bits_of(5, 1.8) | {"valid": [1.8, 1.8]}
    cols["d3"] = [0.9, 0.9]
    with pytest.raises(MeasureError):
        codes.codes_at(t, cols, [5e-7], 1.8)
    del cols["d3"]
    with pytest.raises(MeasureError):
        codes.codes_at(t, cols, [5e-7], 1.8)


def test_code_read_on_the_right_edge():
    # d0 rises at 1 us: read before it, the code is 0; after it, 1 (a swapped edge reads the other)
    t = [0.0, 0.999e-6, 1.001e-6, 2e-6]
    cols = {f"d{k}": [0.0] * 4 for k in range(8)} | {"valid": [1.8] * 4}
    cols["d0"] = [0.0, 0.0, 1.8, 1.8]
    assert codes.codes_at(t, cols, [0.9e-6, 1.1e-6], 1.8) == [0, 1]


# --- staircase ---

def test_step_codes_and_centres():
    steps = staircase.step_codes()
    assert len(steps) == 64 and steps[0] == 2 and steps[-1] == 254 and steps[1] == 6
    assert staircase.centre_volts(128) == pytest.approx(0.5 / 256)
    assert staircase.centre_volts(0) == pytest.approx(-0.5 + 0.5 / 256)
    with pytest.raises(MeasureError):
        staircase.centre_volts(256)
    with pytest.raises(MeasureError):
        staircase.step_codes(steps=64, first=0, last=250)


def test_endpoint_errors_known_answer():
    ideal = [0, 10, 20, 30]
    # offset 3 and gain 2 are removed by the fit; step 2 is 1 LSB of the fitted converter high (2 codes)
    measured = [3, 23, 45, 63]
    err = staircase.endpoint_errors(ideal, measured)
    assert err == pytest.approx([0.0, 0.0, 1.0, 0.0])
    # the sign follows the code: low is negative
    err = staircase.endpoint_errors(ideal, [0, 9, 20, 30])
    assert err == pytest.approx([0.0, -1.0, 0.0, 0.0])


def test_endpoint_errors_rejects_bad_input():
    with pytest.raises(MeasureError):
        staircase.endpoint_errors([0, 1, 2], [0, 1])
    with pytest.raises(MeasureError):
        staircase.endpoint_errors([0, 1, 2], [5, 3, 1])          # falling codes
    with pytest.raises(MeasureError):
        staircase.endpoint_errors([0, 1], [0, 1])


def test_worst_picks_largest_magnitude_in_both_orders():
    assert staircase.worst([0.2, -1.5, 1.0]) == (-1.5, 1)
    assert staircase.worst([1.0, -1.5, 0.2]) == (-1.5, 1)
    assert staircase.worst([0.3, 0.9]) == (0.9, 1)
    assert staircase.worst([0.9, 0.3]) == (0.9, 0)
    with pytest.raises(MeasureError):
        staircase.worst([])
