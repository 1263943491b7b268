"""Supply current and power from a simulated transient."""
import math

from .wave import MeasureError, average

SOURCES = ("vvdd", "vibias")


def macro_current(columns):
    """Current into the macro at each point: its VDD current plus its bias input's.

    columns holds the bench's two source currents as ngspice gives them (i(V) flows from the source's
    positive node through the source). The VDD source sits between the macro's VDD and ground, so the
    macro draws -i(vvdd); the 0 V source sits between the bias mirror's drain and the IBIAS pin, so the
    macro takes +i(vibias).
    """
    missing = [name for name in SOURCES if name not in columns]
    if missing:
        raise MeasureError(f"missing supply columns {missing}")
    supply, bias = columns["vvdd"], columns["vibias"]
    if len(supply) != len(bias) or not supply:
        raise MeasureError(f"supply columns of {len(supply)} and {len(bias)} points")
    total = []
    for a, b in zip(supply, bias):
        if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in (a, b)):
            raise MeasureError(f"supply current {a!r}, bias current {b!r} is not a number")
        total.append(b - a)
    return total


def supply_power_mw(times, current_into_circuit, volts, t0, t1):
    """Average power in mW delivered at `volts` over [t0, t1], from the current flowing into the circuit.

    A negative average means a sign was not turned and fails.
    """
    if volts <= 0:
        raise MeasureError(f"supply of {volts:g} V")
    amps = average(times, current_into_circuit, t0, t1)
    if amps < 0:
        raise MeasureError(f"average current {amps:g} A flows out of the circuit: wrong sign of the supply current")
    return amps * volts * 1e3
