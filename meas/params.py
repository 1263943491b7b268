"""Model parameter files: reading one, and how far a fresh set lies from a committed one.

Each parameter has a tolerance of 1 % of the committed value or an absolute floor by its kind, whichever is
larger: a fresh run of the same block benches on the same netlists gives the same numbers to far less, so
a larger gap means the committed file no longer describes the circuit."""
from .wave import MeasureError

RELATIVE = 0.01
FLOORS = (                       # name prefix, absolute floor
    ("vos", 0.5e-3), ("os_", 0.5e-3), ("swing", 2e-3), ("vn", 2e-6),
    ("t_", 0.05e-9), ("tau_s", 0.02e-9), ("ton", 0.05e-9), ("bias_", 2e-9),
    ("rho", 0.01), ("kappa", 0.01), ("zeta", 0.01),
)


def read_params(path):
    """{name: value} of a parameter file: one name and value a line, '#' comments, every name once."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    values = {}
    for n, line in enumerate(text.split("\n"), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise MeasureError(f"{path}:{n}: expected a name and one value")
        if words[0] in values:
            raise MeasureError(f"{path}:{n}: {words[0]} given twice")
        try:
            values[words[0]] = float(words[1])
        except ValueError as error:
            raise MeasureError(f"{path}:{n}: {words[1]!r} is not a number") from error
    if not values:
        raise MeasureError(f"{path}: no parameters")
    return values


def tolerance(name, committed):
    floor = next((f for prefix, f in FLOORS if name.startswith(prefix)), 0.0)
    return max(RELATIVE * abs(committed), floor)


def drift(committed, fresh):
    """The worst |fresh - committed| / tolerance over every parameter, and its name; both sets must hold
    the same names."""
    if set(committed) != set(fresh):
        raise MeasureError(f"parameter names differ: {sorted(set(committed) ^ set(fresh))}")
    ratios = {}
    for name, value in committed.items():
        limit = tolerance(name, value)
        if limit <= 0:
            raise MeasureError(f"{name}: no tolerance for a committed value of {value:g}")
        ratios[name] = abs(fresh[name] - value) / limit
    name = max(ratios, key=ratios.get)
    return ratios[name], name
