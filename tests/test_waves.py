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
    settling_time,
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
    np.testing.assert_array_equal(data["time"], [0, 10 * PS, 20 * PS])
    np.testing.assert_array_equal(data["v(ph0)"], [0, 0.6, 1.2])
    np.testing.assert_array_equal(data["v(xcore.vctrl)"], [0.55, 0.5501, 0.5502])


# Each file is garbled in one way only, so that the named check alone must catch it.
@pytest.mark.parametrize("name, reason", [
    ("empty.txt", "empty file"),
    ("no_header.txt", "not a header"),
    ("non_numeric.txt", "line 3: non-numeric"),
    ("ragged.txt", "line 3: 2 fields, header has 3"),
    ("one_row.txt", "fewer than 2 rows"),
    ("time_backwards.txt", "not strictly increasing"),
    ("time_repeated.txt", "not strictly increasing"),
    ("repeated_name.txt", "repeated vector name"),
    ("nan.txt", "non-finite"),
    ("nan_time.txt", "non-finite"),
    ("inf.txt", "non-finite"),
])
def test_read_wrdata_garbled(name, reason):
    with pytest.raises(ValueError, match=reason):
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
    ([0, 1, 2], [0, np.inf, 0]),
    ([0, 1, np.inf], [0, 1.2, 0]),
    ([0, np.nan, 2], [0, 1.2, 0]),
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
    np.testing.assert_allclose(late, np.full(6, 300 * PS))
    times, early = phase_errors(ref, ref - 200 * PS)
    np.testing.assert_allclose(times, ref)
    np.testing.assert_allclose(early, np.full(6, -200 * PS))


def test_phase_error_from_clock_waveforms():
    ref = np.arange(4) * PERIOD + 1 * NS
    fb = ref + [0.5 * NS, 0.4 * NS, -0.1 * NS, 7 * PS]
    time, ph0 = clock(ref, ref + PERIOD / 2, 4 * PERIOD)
    _, ph24 = clock(fb, fb + PERIOD / 2, 4 * PERIOD)
    _, errors = phase_errors(rising_edges(time, ph0, 0.6), rising_edges(time, ph24, 0.6))
    np.testing.assert_allclose(errors, fb - ref, atol=1e-16)


def test_phase_error_with_unequal_ref_periods():
    # Periods of 30, 20, 22, 18 and 40 ns put the pairing window at half the median (11 ns),
    # which the mean, the first, the last or the shortest period would each move.
    ref = np.array([0, 30, 50, 72, 90, 130]) * NS
    fb = np.array([0.3, 18, 60.5, 71.5, 90.2, 130.1]) * NS
    times, errors = phase_errors(ref, fb)
    np.testing.assert_allclose(times, ref[[0, 2, 3, 4, 5]], rtol=0, atol=1e-18)
    np.testing.assert_allclose(errors, np.array([0.3, 10.5, -0.5, 0.2, 0.1]) * NS, rtol=0, atol=1e-18)


def test_phase_error_drops_unpaired_ref_edges():
    ref = np.arange(6) * PERIOD
    fb = np.array([ref[1] + 50 * PS, ref[4] - 80 * PS, ref[5] - 0.4 * PERIOD])
    times, errors = phase_errors(ref, fb)
    np.testing.assert_allclose(times, [ref[1], ref[4], ref[5]])
    np.testing.assert_allclose(errors, [50 * PS, -80 * PS, -0.4 * PERIOD])


def test_phase_error_bad_input():
    ref = np.arange(5) * PERIOD
    with pytest.raises(ValueError, match="ref_edges must be a 1-D array"):
        phase_errors(np.stack([ref, ref]), ref)
    with pytest.raises(ValueError, match="no fb edge"):
        phase_errors(ref, [ref[-1] + 3 * PERIOD])
    with pytest.raises(ValueError, match="need at least 2"):
        phase_errors(ref[:1], ref[:1])
    with pytest.raises(ValueError, match="need at least 1"):
        phase_errors(ref, [])


# Two neighbouring edges swapped leave the median period and every pairing intact,
# so only the order check can catch them.
@pytest.mark.parametrize("which", ["ref", "fb"])
@pytest.mark.parametrize("order", [[0, 1, 3, 2, 4, 5], [5, 4, 3, 2, 1, 0]])
def test_phase_error_edges_out_of_order(which, order):
    ref = np.arange(6) * PERIOD
    edges = {"ref": ref, "fb": ref + 100 * PS}
    edges[which] = edges[which][order]
    with pytest.raises(ValueError, match=f"{which}_edges: edge times are not strictly increasing"):
        phase_errors(edges["ref"], edges["fb"])


@pytest.mark.parametrize("index, bad", [(2, np.nan), (5, np.inf), (0, -np.inf)])
@pytest.mark.parametrize("which", ["ref", "fb"])
def test_phase_error_non_finite_edge(which, index, bad):
    ref = np.arange(6) * PERIOD
    edges = {"ref": ref, "fb": ref + 100 * PS}
    edges[which][index] = bad
    with pytest.raises(ValueError, match=f"{which}_edges: non-finite"):
        phase_errors(edges["ref"], edges["fb"])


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
    for period in [0, -PERIOD, np.nan, np.inf]:
        with pytest.raises(ValueError, match="period"):
            deterministic_jitter_pp(np.arange(4) * PERIOD, period)


@pytest.mark.parametrize("index, bad", [(2, np.nan), (4, np.inf), (0, -np.inf)])
def test_jitter_non_finite_edge(index, bad):
    edges = np.arange(5) * PERIOD
    edges[index] = bad
    with pytest.raises(ValueError, match="non-finite"):
        deterministic_jitter_pp(edges, PERIOD)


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


@pytest.mark.parametrize("which", ["rises", "falls"])
@pytest.mark.parametrize("index, bad", [(1, np.nan), (-1, np.inf)])
def test_duty_non_finite_edge(which, index, bad):
    edges = dict(zip(["rises", "falls"], cycles([50, 50, 50])))
    edges[which][index] = bad
    with pytest.raises(ValueError, match=f"{which}: non-finite"):
        duty_error_pct(edges["rises"], edges["falls"])


def test_duty_one_cycle():
    assert duty_error_pct([0, PERIOD], [0.45 * PERIOD]) == pytest.approx(5.0, rel=1e-9)


def test_duty_missing_or_extra_fall():
    rises, falls = cycles([50, 50, 50])
    with pytest.raises(ValueError):
        duty_error_pct(rises, np.delete(falls, 1))
    with pytest.raises(ValueError):
        duty_error_pct(rises, np.sort(np.append(falls, falls[1] + 1 * NS)))
    with pytest.raises(ValueError):
        duty_error_pct(rises[:1], falls[:1])


# edge spacing

# Moving fall k by d changes the spacings on both sides of it by +d and -d, except at the last
# edge. The larger move gives the worst, which must win whether it comes first or last.
@pytest.mark.parametrize("worst, other", [
    ((0, 0.15), (2, -0.05)),
    ((0, -0.15), (2, 0.05)),
    ((3, -0.15), (0, 0.05)),
    ((3, 0.15), (1, -0.05)),
])
def test_spacing_worst_in_both_orders(worst, other):
    ideal = 5 * NS
    rises = np.arange(4) * 2 * ideal
    falls = rises + ideal
    for index, shift in [worst, other]:
        falls[index] += shift * NS
    assert spacing_error_pct(rises, falls, ideal) == pytest.approx(3.0, rel=1e-9)


def test_spacing_from_waveform():
    ideal = 5 * NS
    rises = np.array([1, 11, 21]) * NS
    falls = rises + ideal - 0.2 * NS
    time, volts = clock(rises, falls, 30 * NS)
    measured = spacing_error_pct(rising_edges(time, volts, 0.6), falling_edges(time, volts, 0.6), ideal)
    assert measured == pytest.approx(4.0, abs=1e-6)


def test_spacing_needs_alternation():
    with pytest.raises(ValueError, match="alternate"):
        spacing_error_pct([0, 1 * NS], [3 * NS], 1 * NS)
    with pytest.raises(ValueError, match="alternate"):
        spacing_error_pct([0, 2 * NS], [2 * NS], 1 * NS)
    with pytest.raises(ValueError, match="at least 2"):
        spacing_error_pct([0], [], 1 * NS)
    with pytest.raises(ValueError, match="ideal"):
        spacing_error_pct([0], [1 * NS], 0)


@pytest.mark.parametrize("which", ["rises", "falls"])
@pytest.mark.parametrize("index, bad", [(1, np.nan), (-1, np.inf)])
def test_spacing_non_finite_edge(which, index, bad):
    edges = {"rises": np.array([0, 10, 20]) * NS, "falls": np.array([5, 15, 25]) * NS}
    edges[which][index] = bad
    with pytest.raises(ValueError, match=f"{which}: non-finite"):
        spacing_error_pct(edges["rises"], edges["falls"], 5 * NS)


# settling

def stepped(a, step=500 * PS, baseline=2 * PS, before=6, after=30):
    return np.concatenate([np.full(before, baseline), baseline + step_errors(a, -step, after)])


def test_settling_tau_matches_model():
    assert settling_tau(stepped(0.26), 6) == pytest.approx(decay_tau(0.26), rel=1e-6)
    assert settling_tau(stepped(0.5), 6) == pytest.approx(decay_tau(0.5), rel=1e-6)


def test_settling_tau_baseline_is_median():
    # The five errors before the step have a median of zero offset but a mean of 7.8 ps,
    # a first of +2 ps and a last of -2 ps. The +50 ps before them is outside the baseline.
    errors = stepped(0.26)
    errors[:6] += np.array([50, 2, 40, -1, 0, -2]) * PS
    assert settling_tau(errors, 6) == pytest.approx(decay_tau(0.26), rel=1e-6)
    assert settle_cycles(errors, 6) == 5


def test_settling_tau_small_step():
    # A 100 ps step at a = 0.75 leaves 75, 18.8 and 4.7 ps, just three errors above the 3 ps floor.
    assert settling_tau(stepped(0.75, step=100 * PS), 6) == pytest.approx(decay_tau(0.75), rel=1e-6)


def test_settling_first_and_last_step_index():
    errors = stepped(0.26, before=1)
    assert settling_tau(errors, 1) == pytest.approx(decay_tau(0.26), rel=1e-6)
    assert settle_cycles(errors, 1) == 5
    errors = np.array([0, 0, 0, -500, 1]) * PS
    assert settle_cycles(errors, 3) == 1
    with pytest.raises(ValueError, match="one after it"):
        settle_cycles(errors, 4)


def test_settling_tau_fails():
    with pytest.raises(ValueError, match="finite"):
        settling_tau(np.where(np.arange(36) == 20, np.nan, stepped(0.26)), 6)
    with pytest.raises(ValueError, match="decay"):
        settling_tau(np.concatenate([np.zeros(3), [-500 * PS], 20 * PS * 1.2 ** np.arange(10)]), 3)
    with pytest.raises(ValueError, match="floor"):
        settling_tau(stepped(0.9), 6)
    with pytest.raises(ValueError):
        settling_tau(stepped(0.26), 0)
    with pytest.raises(ValueError, match="no step"):
        settling_tau(np.zeros(10), 5)


def test_settle_cycles():
    errors = stepped(0.26)
    assert settle_cycles(errors, 6) == 5
    assert settle_cycles(errors, 6, fraction=0.2) == 2


def test_settle_cycles_with_offset_baseline():
    # The step is taken from the baseline, so an offset of 100 ps either way changes nothing.
    assert settle_cycles(stepped(0.26, baseline=100 * PS), 6) == 5
    assert settle_cycles(stepped(0.26, baseline=-100 * PS), 6) == 5


def test_settle_cycles_counts_late_excursion():
    errors = stepped(0.26)
    errors[6 + 9] = 2 * PS + 60 * PS
    assert settle_cycles(errors, 6) == 10


def test_settle_cycles_fails():
    with pytest.raises(ValueError, match="settled"):
        settle_cycles(stepped(0.26, after=4), 6)
    for fraction in [0, 1]:
        with pytest.raises(ValueError, match="fraction"):
            settle_cycles(stepped(0.26), 6, fraction=fraction)


def test_settling_time_known():
    # 130 ps after the step, falling by 0.74 a comparison, crosses 50 ps at 1 + ln(2.6) / ln(1 / 0.74)
    expected = 1 + np.log(2.6) / np.log(1 / 0.74)
    assert settling_time(stepped(0.26), 6) == pytest.approx(expected, rel=1e-6)
    assert settling_time(stepped(0.26, baseline=-100 * PS), 6) == pytest.approx(expected, rel=1e-6)
    assert settling_time(stepped(0.26), 6, fraction=0.2) < expected


def test_settling_time_counts_late_excursion():
    errors = stepped(0.26)
    errors[14] += 200 * PS
    assert settling_time(errors, 6) > 8


def test_settling_time_within_one_comparison():
    # interpolated from the step itself: ln(500 / 50) / ln(500 / 20)
    errors = np.concatenate([np.zeros(6), [-500 * PS, 20 * PS, 5 * PS, 1 * PS, 0, 0]])
    assert settling_time(errors, 6) == pytest.approx(np.log(10) / np.log(25), rel=1e-9)
    assert settling_time(stepped(0.95), 6) == pytest.approx(1 + np.log(9.5) / np.log(20), rel=1e-6)


def test_settling_time_fails():
    with pytest.raises(ValueError, match="not settled"):
        settling_time(stepped(0.26, after=4), 6)
    with pytest.raises(ValueError, match="finite"):
        settling_time(np.where(np.arange(36) == 20, np.nan, stepped(0.26)), 6)
    with pytest.raises(ValueError, match="fraction"):
        settling_time(stepped(0.26), 6, fraction=1.5)


def test_settling_tau_starts_at_the_peak():
    # a late error that first grows, then decays by 0.7 a comparison
    tail = 100 * PS * 0.7 ** np.arange(12)
    errors = np.concatenate([np.zeros(5), [-500 * PS, 20 * PS, 60 * PS], tail])
    assert settling_tau(errors, 5) == pytest.approx(-1 / np.log(0.7), rel=1e-6)
    # the same tail one comparison later reads the same
    later = np.concatenate([np.zeros(5), [-500 * PS, 20 * PS, 40 * PS, 60 * PS], tail])
    assert settling_tau(later, 5) == pytest.approx(-1 / np.log(0.7), rel=1e-6)


def test_settling_tau_flat_top_reads_alike():
    # two near-equal errors at the top, in either order, then a decay by 0.7 a comparison
    tail = 95 * PS * 0.7 ** np.arange(1, 10)
    higher_first = np.concatenate([np.zeros(5), [-500 * PS, 20 * PS, 100 * PS, 95 * PS], tail])
    higher_last = np.concatenate([np.zeros(5), [-500 * PS, 20 * PS, 95 * PS, 100 * PS], 100 / 95 * tail])
    assert settling_tau(higher_first, 5) == pytest.approx(-1 / np.log(0.7), rel=1e-6)
    assert settling_tau(higher_last, 5) == pytest.approx(-1 / np.log(0.7), rel=1e-6)
