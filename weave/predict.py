"""First-order sampled model of the DLL loop."""

import numpy as np
from scipy.optimize import brentq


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
