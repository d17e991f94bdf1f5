"""First-order sampled model of the DLL loop."""

import numpy as np
from scipy.optimize import brentq, minimize_scalar


def _positive(value, name):
    if not (np.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive and finite, got {value!r}")
    return float(value)


def _gain(a):
    if not (np.isfinite(a) and 0 < a < 1):
        raise ValueError(f"loop gain must lie between 0 and 1, got {a!r}")
    return float(a)


def loop_gain(i_cp, k_dl, capacitance):
    """a = I_cp * K_DL / C, with K_DL as a magnitude in s/V."""
    return _positive(i_cp, "i_cp") * _positive(k_dl, "k_dl") / _positive(capacitance, "capacitance")


def step_errors(a, step, count):
    """Phase errors per comparison after the reference edges are delayed by `step`.

    The first comparison sees the whole step with fb early, after which the line
    has lengthened by a * step and the residue decays by (1 - a) per cycle.
    """
    a = _gain(a)
    if not np.isfinite(step):
        raise ValueError("step must be finite")
    if not (isinstance(count, (int, np.integer)) and count >= 1):
        raise ValueError("count must be a positive integer")
    errors = a * step * (1 - a) ** np.arange(-1, count - 1, dtype=float)
    errors[0] = -step
    return errors


def seen_fraction(lag, start, delay):
    """Share of a vctrl step at time 0 in the delay of an edge launched at `start`.

    The line's bias follows vctrl with the time constant `lag`, and an edge spends
    `delay` in the line at an even pace, so it sees the bias averaged over its transit.
    """
    delay = _positive(delay, "delay")
    if not (np.isfinite(lag) and lag >= 0):
        raise ValueError(f"lag must be finite and not negative, got {lag!r}")
    if not np.isfinite(start):
        raise ValueError("start must be finite")
    low, high = max(start, 0.0), start + delay
    if high <= low:
        return 0.0
    if lag == 0:
        return (high - low) / delay
    return ((high - low) - lag * (np.exp(-low / lag) - np.exp(-high / lag))) / delay


def fit_lag(starts, fractions, delay):
    """Bias time constant that best gives the measured shares of a vctrl step seen by
    edges launched at `starts` (s after the step); returns (lag, rms misfit)."""
    starts = np.asarray(starts, dtype=float)
    fractions = np.asarray(fractions, dtype=float)
    if starts.shape != fractions.shape or starts.ndim != 1 or starts.size < 2:
        raise ValueError("need two or more (start, fraction) pairs of equal length")
    if not (np.all(np.isfinite(starts)) and np.all(np.isfinite(fractions))):
        raise ValueError("starts and fractions must be finite")
    delay = _positive(delay, "delay")

    def misfit(lag):
        model = np.array([seen_fraction(lag, start, delay) for start in starts])
        return float(np.sqrt(np.mean((model - fractions) ** 2)))

    found = minimize_scalar(misfit, bounds=(0.0, 5 * delay), method="bounded", options={"xatol": 1e-12})
    return float(found.x), misfit(found.x)


def decay_tau(a):
    """Decay time constant in comparison cycles."""
    return -1 / np.log(1 - _gain(a))


def bandwidth_fraction(a):
    """-3 dB frequency of a / (z - 1 + a) as a fraction of the reference frequency."""
    a = _gain(a)

    def excess(fraction):
        z = np.exp(2j * np.pi * fraction)
        return abs(a / (z - 1 + a)) - 1 / np.sqrt(2)

    if excess(0.5) >= 0:
        raise ValueError(f"response with a = {a} stays above -3 dB up to half the reference frequency")
    return brentq(excess, 1e-9, 0.5, xtol=1e-12)
