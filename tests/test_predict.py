import numpy as np
import pytest

from weave.predict import (bandwidth_fraction, decay_tau, fit_lag, loop_gain,
                           seen_fraction, step_errors)

PS = 1e-12


def test_loop_gain():
    assert loop_gain(26e-6, 40e-9, 4e-12) == pytest.approx(0.26)
    assert loop_gain(52e-6, 40e-9, 4e-12) == pytest.approx(0.52)


@pytest.mark.parametrize("args, name", [
    ((0, 40e-9, 4e-12), "i_cp"),
    ((26e-6, -40e-9, 4e-12), "k_dl"),
    ((26e-6, 40e-9, np.nan), "capacitance"),
    ((np.inf, 40e-9, 4e-12), "i_cp"),
    ((26e-6, np.inf, 4e-12), "k_dl"),
    ((26e-6, 40e-9, -4e-12), "capacitance"),
])
def test_loop_gain_bad_input(args, name):
    with pytest.raises(ValueError, match=f"{name} must be positive"):
        loop_gain(*args)


def test_step_errors():
    np.testing.assert_allclose(step_errors(0.26, 500 * PS, 4), np.array([-500, 130, 96.2, 71.188]) * PS)
    np.testing.assert_allclose(step_errors(0.5, -100 * PS, 3), np.array([100, -50, -25]) * PS)
    assert step_errors(0.26, 500 * PS, 1).tolist() == [-500 * PS]


@pytest.mark.parametrize("args, reason", [
    ((0, 1e-12, 3), "loop gain"),
    ((1, 1e-12, 3), "loop gain"),
    ((np.nan, 1e-12, 3), "loop gain"),
    ((0.3, np.inf, 3), "step"),
    ((0.3, np.nan, 3), "step"),
    ((0.3, 1e-12, 0), "count"),
    ((0.3, 1e-12, 2.0), "count"),
])
def test_step_errors_bad_input(args, reason):
    with pytest.raises(ValueError, match=reason):
        step_errors(*args)


def test_decay_tau():
    assert decay_tau(0.26) == pytest.approx(3.3211, rel=1e-4)
    assert np.exp(-1 / decay_tau(0.145)) == pytest.approx(0.855)
    with pytest.raises(ValueError, match="loop gain"):
        decay_tau(1.2)


@pytest.mark.parametrize("a, fraction", [(0.145, 1 / 40), (0.456, 1 / 10)])
def test_bandwidth_known_answers(a, fraction):
    assert bandwidth_fraction(a) == pytest.approx(fraction, rel=0.03)


def test_bandwidth_closed_form():
    a = 0.26
    cosine = (1 + (1 - a) ** 2 - 2 * a**2) / (2 * (1 - a))
    assert bandwidth_fraction(a) == pytest.approx(np.arccos(cosine) / (2 * np.pi), rel=1e-9)


def test_bandwidth_bad_input():
    with pytest.raises(ValueError, match="stays above -3 dB"):
        bandwidth_fraction(0.9)
    with pytest.raises(ValueError, match="loop gain"):
        bandwidth_fraction(0)


# bias lag

NS = 1e-9


def test_seen_fraction_known():
    # the edge launched with the step sees 1 - (lag / D)(1 - exp(-D / lag))
    assert seen_fraction(10 * NS, 0, 20 * NS) == pytest.approx(1 - 0.5 * (1 - np.exp(-2)))
    assert seen_fraction(10 * NS, 20 * NS, 20 * NS) == pytest.approx(1 - 0.5 * np.exp(-2) * (1 - np.exp(-2)))
    assert seen_fraction(0, 0, 20 * NS) == 1
    assert seen_fraction(0, -5 * NS, 20 * NS) == pytest.approx(0.75)
    assert seen_fraction(10 * NS, -30 * NS, 20 * NS) == 0


def test_seen_fraction_grows_with_start_and_falls_with_lag():
    assert seen_fraction(10 * NS, 0, 20 * NS) < seen_fraction(10 * NS, 5 * NS, 20 * NS)
    assert seen_fraction(20 * NS, 0, 20 * NS) < seen_fraction(10 * NS, 0, 20 * NS)


@pytest.mark.parametrize("args, reason", [
    ((-1 * NS, 0, 20 * NS), "lag"),
    ((np.nan, 0, 20 * NS), "lag"),
    ((10 * NS, np.inf, 20 * NS), "start"),
    ((10 * NS, 0, 0), "delay"),
])
def test_seen_fraction_bad_input(args, reason):
    with pytest.raises(ValueError, match=reason):
        seen_fraction(*args)


def test_fit_lag_finds_known_lag():
    starts = np.array([0.3, 20.3, 40.3]) * NS
    shares = [seen_fraction(8 * NS, start, 20 * NS) for start in starts]
    lag, misfit = fit_lag(starts, shares, 20 * NS)
    assert lag == pytest.approx(8 * NS, rel=1e-3)
    assert misfit < 1e-4
    lag, _ = fit_lag(starts, [seen_fraction(16 * NS, start, 20 * NS) for start in starts], 20 * NS)
    assert lag == pytest.approx(16 * NS, rel=1e-3)


@pytest.mark.parametrize("starts, shares", [
    ([0, 20 * NS], [0.5]),
    ([0], [0.5]),
    ([0, np.nan], [0.5, 0.9]),
    ([0, 20 * NS], [0.5, np.inf]),
])
def test_fit_lag_bad_input(starts, shares):
    with pytest.raises(ValueError):
        fit_lag(starts, shares, 20 * NS)
