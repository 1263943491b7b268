"""Codes of the converter from its bridged digital outputs: DOUT[7:0] and VALID as analog waveforms
(0 or VDD), read at chosen instants (the bench reads them just before CLK rises, when the controller's
registers are quiet)."""
from .wave import MeasureError, value_at

BITS = [f"d{k}" for k in range(8)]


def bit(level, vdd, where):
    """A logic level: below 20 % of VDD is 0, above 80 % is 1; anything between fails."""
    if level < 0.2 * vdd:
        return 0
    if level > 0.8 * vdd:
        return 1
    raise MeasureError(f"{where}: level {level:.3f} V is neither 0 nor 1 at VDD {vdd:g} V")


def code_at(times, cols, t, vdd):
    """(code, valid) at time t from the columns d0..d7 (LSB first) and 'valid'."""
    missing = [name for name in BITS + ["valid"] if name not in cols]
    if missing:
        raise MeasureError(f"missing outputs {missing}")
    code = sum(bit(value_at(times, cols[name], t), vdd, f"{name} at {t:g} s") << k for k, name in enumerate(BITS))
    return code, bit(value_at(times, cols["valid"], t), vdd, f"valid at {t:g} s")


def codes_at(times, cols, instants, vdd, need_valid=True):
    """Codes at each instant; with need_valid, a code read while VALID is low fails."""
    out = []
    for t in instants:
        code, valid = code_at(times, cols, t, vdd)
        if need_valid and not valid:
            raise MeasureError(f"VALID is low at {t:g} s, where a code is read")
        out.append(code)
    return out
