"""A switched opamp's residue over its amplification phase, as the model computes it, and the fit of that
waveform's parameters to a transistor run.

When the amplification phase closes its switches, the output node shares charge with the next stage's
plate, which still holds that stage's own last output: it starts at rho * target + kappa * previous. From
ton on it slews at sr while the error is above elin = 2 zeta sr / wn, and then settles as a second-order
loop (wn, zeta) from the error and slope that slewing left.
"""
import numpy as np

from .wave import MeasureError

PARAMS = ("rho", "kappa", "ton", "sr", "wn", "zeta")


def linear_error(t, e, de, wn, zeta):
    """Error of a second-order loop t after it starts from error e and slope de."""
    t = np.asarray(t, dtype=float)
    if abs(zeta - 1.0) < 1e-6:
        return np.exp(-wn * t) * (e + (de + wn * e) * t)
    if zeta < 1.0:
        wd = wn * np.sqrt(1.0 - zeta * zeta)
        return np.exp(-zeta * wn * t) * (e * np.cos(wd * t) + (de + zeta * wn * e) / wd * np.sin(wd * t))
    root = np.sqrt(zeta * zeta - 1.0)
    s1, s2 = -wn * (zeta - root), -wn * (zeta + root)
    a = (de - s2 * e) / (s1 - s2)
    return a * np.exp(s1 * t) + (e - a) * np.exp(s2 * t)


def residue(t, target, previous, rho, kappa, ton, sr, wn, zeta):
    """Output at times t after the clock edge that starts the amplification."""
    t = np.asarray(t, dtype=float)
    v0 = rho * target + kappa * previous
    e0 = target - v0
    sign = 1.0 if e0 >= 0 else -1.0
    elin = 2.0 * zeta * sr / wn
    active = t - ton
    out = np.full(t.shape, v0)

    if abs(e0) > elin:
        ts = (abs(e0) - elin) / sr
        slewing = (active > 0) & (active <= ts)
        out[slewing] = v0 + sign * sr * active[slewing]
        settling = active > ts
        out[settling] = target - linear_error(active[settling] - ts, sign * elin, -sign * sr, wn, zeta)
    else:
        settling = active > 0
        out[settling] = target - linear_error(active[settling], e0, 0.0, wn, zeta)
    return out


def fit(windows, guess):
    """Fit PARAMS, shared by every window, to waveforms whose settled targets are known.

    windows: [(t, v, target, previous)] with t from the clock edge that starts the amplification, target the
    value the window settles to and previous the plate's voltage at that edge; guess: dict of PARAMS.
    Returns (params dict, rms error in V, whether the solver met its tolerance). A solver that stops at
    its evaluation limit still returns its best point: a slew-limited waveform leaves wn and zeta free
    along a valley that it walks slowly, while the waveform no longer changes.
    """
    from scipy.optimize import least_squares

    if not windows:
        raise MeasureError("no amplification windows to fit")
    for t, v, _, _ in windows:
        if len(t) < 20 or len(t) != len(v) or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
            raise MeasureError("an amplification window is empty, short or not finite")
    # ton, sr and wn are fitted in units near one, so the solver steps them like the others
    scale = np.array([1.0, 1.0, 1e-9, 1e8, 1e9, 1.0])
    start = np.array([guess[p] for p in PARAMS]) / scale
    # the start state mixes the target and the plate's charge: rho and kappa are not negative
    lower = np.array([0.0, 0.0, 0.0, 1e-3, 1e-3, 0.2])
    upper = np.array([1.5, 1.5, 20.0, 1e3, 20.0, 5.0])

    def errors(x):
        values = x * scale
        return np.concatenate([residue(t, target, previous, *values) - v for t, v, target, previous in windows])

    result = least_squares(errors, np.clip(start, lower, upper), bounds=(lower, upper), x_scale="jac")
    if result.status < 0 or not np.all(np.isfinite(result.fun)):
        raise MeasureError(f"settling fit failed: {result.message}")
    return dict(zip(PARAMS, result.x * scale)), float(np.sqrt(np.mean(result.fun ** 2))), bool(result.success)


def gain_offset(inputs, targets):
    """Closed-loop gain and input-referred offset: the least-squares line through (input, settled target)
    points, two or more.

    An input here is x - d vref / 2, the stage input less its digit's reference step."""
    x = np.asarray(inputs, dtype=float)
    y = np.asarray(targets, dtype=float)
    if len(x) != len(y) or len(x) < 2:
        raise MeasureError(f"a gain fit needs two or more points, each with a target ({len(x)}, {len(y)})")
    if np.ptp(x) == 0:
        raise MeasureError("the inputs of the gain fit are equal")
    gain, intercept = np.polyfit(x, y, 1)
    if gain <= 0:
        raise MeasureError(f"stage gain {gain:g}: the residue does not rise with the input")
    return float(gain), float(-intercept / gain)
