import numpy as np
import pytest

from weave.pump import crossing, cycle_charge, cycle_ripple, ripple_deck, settle_time

NS = 1e-9
PERIOD = 20 * NS


def square(levels, stop, step=0.01 * NS, drift=0.0):
    """vctrl at 0.5 V plus a level for each half period, and an optional slope in V/s."""
    time = np.arange(0, stop, step)
    half = (time // (PERIOD / 2)).astype(int) % 2
    return time, 0.5 + np.where(half == 0, levels[0], levels[1]) + drift * time


# ripple within a cycle

def test_square_wave_ripple():
    time, volts = square((-1e-3, 1e-3), 3 * PERIOD)
    starts = np.array([0.25, 1.25, 2.25]) * PERIOD
    assert cycle_ripple(time, volts, starts) == pytest.approx([2e-3, 2e-3], abs=1e-5)


def test_drift_is_not_ripple():
    time, volts = square((0.0, 0.0), 3 * PERIOD, drift=1e4)
    starts = np.array([0.1, 1.1, 2.1]) * PERIOD
    assert np.all(cycle_ripple(time, volts, starts) < 1e-6)


def test_ripple_per_cycle_in_order():
    time, volts = square((0.0, 1e-3), 3 * PERIOD)
    volts = np.where(time > 1.5 * PERIOD, 0.5 + 2 * (volts - 0.5), volts)
    first_small = cycle_ripple(time, volts, np.array([0.25, 1.25, 2.25]) * PERIOD)
    assert first_small == pytest.approx([1e-3, 2e-3], abs=1e-5)
    time, volts = square((0.0, 1e-3), 3 * PERIOD)
    volts = np.where(time < 1.5 * PERIOD, 0.5 + 2 * (volts - 0.5), volts)
    first_large = cycle_ripple(time, volts, np.array([0.25, 1.25, 2.25]) * PERIOD)
    assert first_large == pytest.approx([2e-3, 1e-3], abs=1e-5)


def test_ripple_rejects_bad_input():
    time, volts = square((0.0, 1e-3), 3 * PERIOD)
    with pytest.raises(ValueError):
        cycle_ripple(time, volts, [0.5 * PERIOD])
    with pytest.raises(ValueError):
        cycle_ripple(time, volts, [2 * PERIOD, 1 * PERIOD])
    with pytest.raises(ValueError):
        cycle_ripple(time, volts, [1 * PERIOD, 5 * PERIOD])
    broken = volts.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError):
        cycle_ripple(time, broken, [0, PERIOD])
    with pytest.raises(ValueError):
        cycle_ripple(time[::-1], volts, [0, PERIOD])


# charge within a cycle

def test_charge_of_a_pulse():
    time = np.arange(0, 2 * PERIOD, 0.01 * NS)
    current = np.where((time % PERIOD) < PERIOD / 4, 2e-6, 0.0)
    rows = cycle_charge(time, current, [0, PERIOD, 2 * PERIOD - 0.01 * NS], points=4)
    assert rows[0] == pytest.approx([10e-15, 10e-15, 10e-15, 10e-15], rel=0.02)
    assert rows[0][0] > 0


# lock voltage

def test_crossing_in_log_delay():
    vctrls = [0.4, 0.6]
    delays = [40 * NS, 10 * NS]
    assert crossing(vctrls, delays, 20 * NS) == pytest.approx(0.5, abs=1e-9)
    assert crossing([0.4, 0.5, 0.6], [40 * NS, 20 * NS, 10 * NS], 30 * NS) == pytest.approx(
        0.4 + 0.1 * np.log(40 / 30) / np.log(2), abs=1e-9)


def test_crossing_rejects_bad_input():
    with pytest.raises(ValueError):
        crossing([0.4, 0.6], [10 * NS, 40 * NS], 20 * NS)
    with pytest.raises(ValueError):
        crossing([0.4, 0.6], [40 * NS, 30 * NS], 20 * NS)
    with pytest.raises(ValueError):
        crossing([0.4], [40 * NS], 20 * NS)
    with pytest.raises(ValueError):
        crossing([0.4, 0.6], [40 * NS, -1.0], 20 * NS)


# deck

def test_deck_omissions():
    deck, edges = ripple_deck("h.spice", "n.spice", 1.2, 2, 0.55)
    assert "xsatcmp vctrl ref_clk " in deck and "xpfd " in deck
    assert len(edges) == 6 and edges[1] - edges[0] == pytest.approx(PERIOD)
    held, _ = ripple_deck("h.spice", "n.spice", 1.2, 2, 0.55, omit=("satcmp_clock",))
    assert "xsatcmp vctrl 0 " in held
    without, _ = ripple_deck("h.spice", "n.spice", 1.2, 2, 0.55, omit=("pfd",))
    assert "xpfd " not in without and "vupb upb 0 1.2" in without
    probed, _ = ripple_deck("h.spice", "n.spice", 1.2, 2, 0.55, probes=True)
    assert "vprobe_satcmp vctrl vctrl_satcmp 0" in probed and "xsatcmp vctrl_satcmp " in probed
    with pytest.raises(ValueError):
        ripple_deck("h.spice", "n.spice", 1.2, 2, 0.55, omit=("mult",))


# PRESET settling

def test_settle_time_of_an_exponential():
    time = np.arange(0, 400 * NS, 0.1 * NS)
    volts = 0.7 - 0.3 * np.exp(-time / (50 * NS))
    assert settle_time(time, volts, 0.7, 0.010) == pytest.approx(50 * NS * np.log(30), rel=1e-3)
    falling = 0.7 + 0.1 * np.exp(-time / (50 * NS))
    assert settle_time(time, falling, 0.7, 0.010) == pytest.approx(50 * NS * np.log(10), rel=1e-3)


def test_settle_time_counts_the_last_excursion():
    time = np.arange(0, 100 * NS, 0.1 * NS)
    volts = np.where((time > 40 * NS) & (time < 50 * NS), 0.75, 0.70)
    assert settle_time(time, volts, 0.7, 0.010) == pytest.approx(50 * NS, abs=0.2 * NS)


def test_settle_time_rejects_bad_input():
    time = np.arange(0, 100 * NS, 0.1 * NS)
    with pytest.raises(ValueError):
        settle_time(time, 0.5 + 0 * time, 0.7, 0.010)
    with pytest.raises(ValueError):
        settle_time(time, 0.7 + 0 * time, float("nan"), 0.010)
    with pytest.raises(ValueError):
        settle_time(time, 0.7 + 0 * time, 0.7, 0.0)


def test_charge_rejects_bad_input():
    time = np.arange(0, 2 * PERIOD, 0.01 * NS)
    current = 0 * time
    with pytest.raises(ValueError):
        cycle_charge(time, current[:-1], [0, PERIOD])
    with pytest.raises(ValueError):
        cycle_charge(time, current, [0, 3 * PERIOD])
    broken = current.copy()
    broken[5] = np.inf
    with pytest.raises(ValueError):
        cycle_charge(time, broken, [0, PERIOD])


def test_divider_for_the_ladder_keeps_both_clamp_levels():
    deck, _ = ripple_deck("h.spice", "n.spice", 1.2, 2, 0.55, omit=("satcmp",))
    lengths = {}
    for line in deck.splitlines():
        words = line.split()
        if words and words[0].startswith("xrc"):
            lengths[words[0]] = float(words[6].removeprefix("l=").removesuffix("u"))
    assert lengths["xrcl2"] / (lengths["xrcl"] + lengths["xrcl2"]) == pytest.approx(13 / 48, abs=0.005)
    assert lengths["xrclh2"] / (lengths["xrclh"] + lengths["xrclh2"]) == pytest.approx(32 / 48)
    assert "cw_vclamph vclamph 0 7.0f" in deck and " vpre vclamp vclamph icp " in deck
