"""Model parameter files: reading one, and how far a fresh set lies from a committed one.

Each parameter has a tolerance by its kind, a share of the committed value or an absolute floor, whichever
is larger. A fresh run of the same block benches on the same netlists gives the same numbers to far less;
the shape of the settling (rho, kappa, ton, sr, wn, zeta) is loosely determined by its fit, so its
tolerances are wider, and for stages 3 to 6 it is not held at all: their fits are not unique (stage 5's
slew rate moved by a factor of 80 between two runs whose decks differed only in an over-range level). A
larger gap means the committed file no longer describes the circuit."""
import re

from .wave import MeasureError

TOLERANCES = (                   # name prefix, share of the value, absolute floor
    ("gain", 0.001, 0.0), ("vos", 0.0, 0.5e-3), ("os_", 0.0, 0.5e-3), ("swing", 0.0, 5e-3),
    ("vn", 0.02, 0.0), ("t_", 0.0, 0.05e-9), ("tau_s", 0.0, 0.02e-9), ("bias_", 0.0, 5e-9),
    ("ton", 0.0, 0.5e-9), ("sr", 0.05, 0.0), ("wn", 0.05, 0.0), ("rho", 0.0, 0.1), ("kappa", 0.0, 0.1),
    ("zeta", 0.0, 0.05), ("seed", 0.0, 0.5),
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


SHAPE = re.compile(r"(rho|kappa|ton|sr|wn|zeta)([3-6])$")


def held(name):
    """Whether the check holds a parameter (not the settling shape of stages 3 to 6)."""
    return not SHAPE.match(name)


def tolerance(name, committed):
    share, floor = next(((r, f) for prefix, r, f in TOLERANCES if name.startswith(prefix)), (0.0, 0.0))
    return max(share * abs(committed), floor)


def drift(committed, fresh):
    """The worst |fresh - committed| / tolerance over every parameter, and its name; both sets must hold
    the same names."""
    if set(committed) != set(fresh):
        raise MeasureError(f"parameter names differ: {sorted(set(committed) ^ set(fresh))}")
    ratios = {}
    for name, value in committed.items():
        if not held(name):
            continue
        limit = tolerance(name, value)
        if limit <= 0:
            raise MeasureError(f"{name}: no tolerance for a committed value of {value:g}")
        ratios[name] = abs(fresh[name] - value) / limit
    name = max(ratios, key=ratios.get)
    return ratios[name], name
