from pathlib import Path

import numpy as np
import pytest

from weave.predict import decay_tau, step_errors
from weave.waves import (
    deterministic_jitter_pp,
    duty_error_pct,
    falling_edges,
    phase_errors,
    read_wrdata,
    rising_edges,
    settle_cycles,
    settling_tau,
    spacing_error_pct,
)

CASES = Path(__file__).parent / "cases"
PS = 1e-12
NS = 1e-9
PERIOD = 20 * NS


def clock(rises, falls, stop, edge=50 * PS, vdd=1.2):
    """Trapezoid clock sampled every 1 ps, crossing vdd/2 exactly at the given times."""
    corners = [(0.0, 0.0)]
    for when, low, high in sorted([(t, 0.0, vdd) for t in rises] + [(t, vdd, 0.0) for t in falls]):
        corners += [(when - edge / 2, low), (when + edge / 2, high)]
    corners.append((stop, corners[-1][1]))
    time = np.arange(0, stop, PS)
    knots, levels = zip(*corners)
    return time, np.interp(time, knots, levels)


# wrdata reader

def test_read_wrdata_columns():
    data = read_wrdata(CASES / "good.txt")
    assert list(data) == ["time", "v(ph0)", "v(xcore.vctrl)"]
    assert data["time"][1] == pytest.approx(10 * PS)
    assert data["v(xcore.vctrl)"][2] == pytest.approx(0.5502)


@pytest.mark.parametrize("name", [
    "empty.txt", "no_header.txt", "non_numeric.txt", "ragged.txt", "one_row.txt",
    "time_backwards.txt", "time_repeated.txt", "repeated_name.txt",
])
def test_read_wrdata_garbled(name):
    with pytest.raises(ValueError):
        read_wrdata(CASES / name)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")


# edges

def test_edges_of_clock():
    rises = [1.2345 * NS, 3.5 * NS]
    falls = [2.0007 * NS, 4.25 * NS]
    time, volts = clock(rises, falls, 5 * NS)
    np.testing.assert_allclose(rising_edges(time, volts, 0.6), rises, rtol=0, atol=1e-16)
    np.testing.assert_allclose(falling_edges(time, volts, 0.6), falls, rtol=0, atol=1e-16)


def test_edge_interpolates_between_samples():
    edges = rising_edges([0.0, 1.0], [0.0, 1.2], 0.3)
    np.testing.assert_allclose(edges, [0.25])


def test_sample_at_level_counts_once():
    time = np.arange(5.0)
    assert list(rising_edges(time, [0, 0.6, 0.6, 1.2, 1.2], 0.6)) == [1.0]
    assert list(falling_edges(time, [1.2, 0.6, 0.6, 0, 0], 0.6)) == [1.0]


def test_touching_level_is_no_edge():
    time = np.arange(5.0)
    assert rising_edges(time, [0, 0.6, 0, 0.6, 0], 0.6).size == 0
    assert falling_edges(time, [1.2, 0.6, 1.2, 0.6, 1.2], 0.6).size == 0


def test_edge_needs_other_side_before():
    time = np.arange(4.0)
    assert list(rising_edges(time, [0.6, 1.2, 0, 1.2], 0.6)) == [2.5]
    assert rising_edges(time, [1.2, 1.2, 1.2, 1.2], 0.6).size == 0


@pytest.mark.parametrize("time, volts", [
    ([0, 1, 2], [0, 1]),
    ([0, 2, 1], [0, 1, 0]),
    ([0, 1, 1], [0, 1, 0]),
    ([0], [0]),
    ([0, 1, 2], [0, np.nan, 1]),
])
def test_edges_bad_input(time, volts):
    with pytest.raises(ValueError):
        rising_edges(time, volts, 0.6)
    with pytest.raises(ValueError):
        falling_edges(time, volts, 0.6)


@pytest.mark.parametrize("level", [np.nan, "high", [0.5, 0.7]])
def test_edges_bad_level(level):
    with pytest.raises(ValueError):
        rising_edges([0, 1, 2], [0, 1.2, 0], level)


# phase errors

def test_phase_error_sign():
    ref = np.arange(6) * PERIOD + 1 * NS
    times, late = phase_errors(ref, ref + 300 * PS)
    np.testing.assert_allclose(times, ref)
    np.testing.assert_allclose(late, 300 * PS)
    _, early = phase_errors(ref, ref - 200 * PS)
    np.testing.assert_allclose(early, -200 * PS)


def test_phase_error_from_clock_waveforms():
    ref = np.arange(4) * PERIOD + 1 * NS
    fb = ref + [0.5 * NS, 0.4 * NS, -0.1 * NS, 7 * PS]
    time, ph0 = clock(ref, ref + PERIOD / 2, 4 * PERIOD)
    _, ph24 = clock(fb, fb + PERIOD / 2, 4 * PERIOD)
    _, errors = phase_errors(rising_edges(time, ph0, 0.6), rising_edges(time, ph24, 0.6))
    np.testing.assert_allclose(errors, fb - ref, atol=1e-16)


def test_phase_error_drops_unpaired_ref_edges():
    ref = np.arange(6) * PERIOD
    fb = np.array([ref[1] + 50 * PS, ref[4] - 80 * PS, ref[5] - 0.4 * PERIOD])
    times, errors = phase_errors(ref, fb)
    np.testing.assert_allclose(times, [ref[1], ref[4], ref[5]])
    np.testing.assert_allclose(errors, [50 * PS, -80 * PS, -0.4 * PERIOD])


def test_phase_error_bad_input():
    ref = np.arange(5) * PERIOD
    with pytest.raises(ValueError):
        phase_errors(ref, [ref[-1] + 3 * PERIOD])
    with pytest.raises(ValueError):
        phase_errors(ref[:1], ref[:1])
    with pytest.raises(ValueError):
        phase_errors(ref, [])
    with pytest.raises(ValueError):
        phase_errors(ref[::-1], ref)


# jitter

def test_jitter_of_ideal_grid_with_offset():
    edges = 3.3 * NS + 40 * PS + np.arange(10) * PERIOD
    assert deterministic_jitter_pp(edges, PERIOD) == pytest.approx(0, abs=1e-16)


def test_jitter_peak_to_peak():
    pattern = np.array([0, 3, -2, 0, 1]) * PS
    edges = np.arange(5) * PERIOD + pattern
    assert deterministic_jitter_pp(edges, PERIOD) == pytest.approx(5 * PS, rel=1e-6)


def test_jitter_counts_period_error():
    edges = np.arange(10) * (PERIOD + 1 * PS)
    assert deterministic_jitter_pp(edges, PERIOD) == pytest.approx(9 * PS, rel=1e-6)


@pytest.mark.parametrize("edges", [
    [0, PERIOD],
    [0, PERIOD, 3 * PERIOD, 4 * PERIOD],
    [0, PERIOD, 1.3 * PERIOD, 2 * PERIOD],
])
def test_jitter_bad_edges(edges):
    with pytest.raises(ValueError):
        deterministic_jitter_pp(np.array(edges, dtype=float), PERIOD)


def test_jitter_bad_period():
    with pytest.raises(ValueError):
        deterministic_jitter_pp(np.arange(4) * PERIOD, 0)


# duty cycle

def cycles(duties):
    rises = np.arange(len(duties) + 1) * PERIOD
    falls = rises[:-1] + np.array(duties) / 100 * PERIOD
    return rises, falls


@pytest.mark.parametrize("duty", [46, 54])
def test_duty_error(duty):
    rises, falls = cycles([duty] * 4)
    time, volts = clock(rises, falls, rises[-1] + 1 * NS)
    measured = duty_error_pct(rising_edges(time, volts, 0.6), falling_edges(time, volts, 0.6))
    assert measured == pytest.approx(4.0, abs=1e-6)


@pytest.mark.parametrize("duties, worst", [
    ([53, 50, 50, 49], 3.0),
    ([49, 50, 50, 48], 2.0),
])
def test_duty_worst_in_both_orders(duties, worst):
    assert duty_error_pct(*cycles(duties)) == pytest.approx(worst, abs=1e-9)


def test_duty_missing_or_extra_fall():
    rises, falls = cycles([50, 50, 50])
    with pytest.raises(ValueError):
        duty_error_pct(rises, np.delete(falls, 1))
    with pytest.raises(ValueError):
        duty_error_pct(rises, np.sort(np.append(falls, falls[1] + 1 * NS)))
    with pytest.raises(ValueError):
        duty_error_pct(rises[:1], falls[:1])


# edge spacing

def test_spacing_error_worst_first_and_last():
    ideal = 5 * NS
    rises = np.arange(4) * 2 * ideal
    falls = rises + ideal
    first = falls.copy()
    first[0] += 0.1 * NS
    assert spacing_error_pct(rises, first, ideal) == pytest.approx(2.0, rel=1e-9)
    last = falls.copy()
    last[-1] -= 0.15 * NS
    last[0] += 0.05 * NS
    assert spacing_error_pct(rises, last, ideal) == pytest.approx(3.0, rel=1e-9)


def test_spacing_from_waveform():
    ideal = 5 * NS
    rises = np.array([1, 11, 21]) * NS
    falls = rises + ideal - 0.2 * NS
    time, volts = clock(rises, falls, 30 * NS)
    measured = spacing_error_pct(rising_edges(time, volts, 0.6), falling_edges(time, volts, 0.6), ideal)
    assert measured == pytest.approx(4.0, abs=1e-6)


def test_spacing_needs_alternation():
    with pytest.raises(ValueError):
        spacing_error_pct([0, 1 * NS], [3 * NS], 1 * NS)
    with pytest.raises(ValueError):
        spacing_error_pct([0], [], 1 * NS)
    with pytest.raises(ValueError):
        spacing_error_pct([0], [1 * NS], 0)


# settling

def stepped(a, step=500 * PS, baseline=2 * PS, before=6, after=30):
    return np.concatenate([np.full(before, baseline), baseline + step_errors(a, -step, after)])


def test_settling_tau_matches_model():
    assert settling_tau(stepped(0.26), 6) == pytest.approx(decay_tau(0.26), rel=1e-6)
    assert settling_tau(stepped(0.5), 6) == pytest.approx(decay_tau(0.5), rel=1e-6)


def test_settling_tau_baseline_is_median():
    errors = stepped(0.26)
    errors[:6] += np.array([40, -1, 1, 0, -1, 1]) * PS
    assert settling_tau(errors, 6) == pytest.approx(decay_tau(0.26), rel=1e-6)


def test_settling_tau_fails():
    with pytest.raises(ValueError, match="decay"):
        settling_tau(np.concatenate([np.zeros(3), [-500 * PS], 20 * PS * 1.2 ** np.arange(10)]), 3)
    with pytest.raises(ValueError, match="floor"):
        settling_tau(stepped(0.9), 6)
    with pytest.raises(ValueError):
        settling_tau(stepped(0.26), 0)
    with pytest.raises(ValueError):
        settling_tau(np.zeros(10), 5)


def test_settle_cycles():
    errors = stepped(0.26)
    assert settle_cycles(errors, 6) == 5
    assert settle_cycles(errors, 6, fraction=0.2) == 2


def test_settle_cycles_counts_late_excursion():
    errors = stepped(0.26)
    errors[6 + 9] = 2 * PS + 60 * PS
    assert settle_cycles(errors, 6) == 10


def test_settle_cycles_fails():
    with pytest.raises(ValueError, match="settled"):
        settle_cycles(stepped(0.26, after=4), 6)
    with pytest.raises(ValueError):
        settle_cycles(stepped(0.26), 6, fraction=0)
