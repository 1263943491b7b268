"""Supply power from a simulated supply current."""
from .wave import MeasureError, average


def supply_power_mw(times, current_into_circuit, volts, t0, t1):
    """Average power in mW delivered at `volts` over [t0, t1], from the current flowing into the circuit.

    ngspice's i(Vsource) is the current into the source's positive node, so a source that feeds a circuit
    reads negative: pass its negation. A negative average means the sign was not turned and fails.
    """
    if volts <= 0:
        raise MeasureError(f"supply of {volts:g} V")
    amps = average(times, current_into_circuit, t0, t1)
    if amps < 0:
        raise MeasureError(f"average current {amps:g} A flows out of the circuit: wrong sign of the supply current")
    return amps * volts * 1e3
