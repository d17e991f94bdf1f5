import math

import numpy as np
import pytest

from weave import blocks, spice

PS = 1e-12


def test_pump_currents_from_source_currents():
    quiet = np.array([1e-10, -2e-10])
    found = {"quiet": quiet, "up": quiet + [25e-6, 30e-6], "down": quiet - [24e-6, 31e-6], "fwin": quiet + 26e-6}
    currents = blocks.pump_from_source_currents(found)
    np.testing.assert_allclose(currents["i_up"], [25e-6, 30e-6])
    np.testing.assert_allclose(currents["i_dn"], [24e-6, 31e-6])
    np.testing.assert_allclose(currents["i_fwin"], [26e-6, 26e-6])
    np.testing.assert_allclose(currents["leakage"], quiet)


def test_pump_currents_swapped_sign_fails():
    quiet = np.zeros(2)
    with pytest.raises(spice.SimulationError):
        blocks.pump_from_source_currents({"quiet": quiet, "up": quiet + 25e-6, "down": quiet + 25e-6,
                                          "fwin": quiet + 25e-6})
    with pytest.raises(ValueError):
        blocks.pump_from_source_currents({"quiet": [np.nan, 0], "up": quiet, "down": quiet, "fwin": quiet})


def test_capacitance():
    assert blocks.capacitance(-2 * math.pi * 1e6 * 4.3e-12, 1e6) == pytest.approx(4.3e-12)
    with pytest.raises(spice.SimulationError):
        blocks.capacitance(2 * math.pi * 1e6 * 4.3e-12, 1e6)
    with pytest.raises(spice.SimulationError):
        blocks.capacitance(float("nan"), 1e6)


def test_capacitances_from_a_log():
    admittance = -2 * math.pi * 1e6 * np.array([4.3e-12, 3.9e-12])
    text = "".join(f"admittance{index} = {value:.6e}\n" for index, value in enumerate(admittance))
    np.testing.assert_allclose(blocks.capacitances(text, 2, 1e6), [4.3e-12, 3.9e-12], rtol=1e-5)
    np.testing.assert_allclose(blocks.capacitances(text, 2, 2e6), [2.15e-12, 1.95e-12], rtol=1e-5)
    with pytest.raises(spice.SimulationError):
        blocks.capacitances(text, 3, 1e6)
    with pytest.raises(spice.SimulationError):
        blocks.capacitances("admittance0 = nan\nadmittance1 = -2.4e-5\n", 2, 1e6)
    with pytest.raises(spice.SimulationError):
        blocks.capacitances("admittance0 = -2.7e-5\nadmittance1 = 2.4e-5\n", 2, 1e6)


@pytest.mark.parametrize("vctrls", [[0.6, 0.4], [0.4], [0.4, float("nan")]])
def test_loop_capacitance_needs_rising_points(tmp_path, vctrls):
    with pytest.raises(ValueError):
        blocks.loop_capacitance(tmp_path, "nokit_header.spice", "cells.spice", 1.2, 3, vctrls, "capacitance")


def test_pulse_width():
    assert blocks.pulse_width(230 * PS, 240 * PS) == pytest.approx(235 * PS)
    for up, down in ((0.0, 240 * PS), (230 * PS, 2e-9), (float("nan"), 240 * PS)):
        with pytest.raises(spice.SimulationError):
            blocks.pulse_width(up, down)


def bisection(early, late, span=250 * PS):
    return {"early_threshold": early, "late_threshold": late, "early_low": early - 1 * PS, "early_high": early + 1 * PS,
            "late_low": late - 1 * PS, "late_high": late + 1 * PS}


def test_sampler_thresholds():
    assert blocks.thresholds(bisection(-29 * PS, 25 * PS), 250 * PS) == {"early": -29 * PS, "late": 25 * PS}


def test_sampler_flag_that_never_switched_fails():
    found = bisection(-29 * PS, 25 * PS)
    found["late_high"] = 250 * PS
    with pytest.raises(spice.SimulationError):
        blocks.thresholds(found, 250 * PS)


def test_sampler_thresholds_out_of_order_fail():
    with pytest.raises(spice.SimulationError):
        blocks.thresholds(bisection(25 * PS, -29 * PS), 250 * PS)


def test_sampler_thresholds_garbled_fail():
    found = bisection(-29 * PS, 25 * PS)
    found["early_threshold"] = float("nan")
    with pytest.raises(ValueError):
        blocks.thresholds(found, 250 * PS)
    with pytest.raises(spice.SimulationError):
        blocks.thresholds(bisection(float("nan"), 25 * PS), 250 * PS)
    found = bisection(-29 * PS, 25 * PS)
    del found["early_low"]
    with pytest.raises(KeyError):
        blocks.thresholds(found, 250 * PS)


def pulse_starts(deck):
    """Start of each tap's pulse source as written, by net."""
    starts = {}
    for text in deck.splitlines():
        fields = text.split()
        if fields and fields[0].startswith("vph"):
            starts[fields[1].removesuffix("_src")] = text.split("pulse(")[1].split()[2]
    return starts


def test_sampler_deck_edges():
    deck = blocks.sampler_deck("nokit_header.spice", "cells.spice", 1.2)
    assert "xsampler ph0 ph12 ph24 early late vdd 0 sampler" in deck
    starts = pulse_starts(deck)
    assert set(starts) == {"ph0", "ph12", "ph24"}
    # ph12 sets the latch well ahead of ph0, and ph24 follows ph0 by the swept offset
    ph0 = float(starts["ph0"])
    assert ph0 == pytest.approx(blocks.SAMPLER_START)
    assert float(starts["ph12"].removesuffix("n")) * 1e-9 < ph0 - 1e-9
    assert starts["ph24"] == f"{{{starts['ph0']}+offset}}"
    for net in ("ph0", "ph12", "ph24"):
        assert f"r{net} {net}_src {net} 1k" in deck


def ladder(v_lo=0.401, v_hi=0.749):
    return {"vclamp": 0.325, "v_lo": v_lo, "vpre": 0.7, "v_hi": v_hi, "lo_low": v_lo - 0.0002,
            "lo_high": v_lo + 0.0002, "hi_low": v_hi - 0.0002, "hi_high": v_hi + 0.0002}


def test_comparator_levels():
    assert blocks.levels(ladder(), 1.2, 0.06) == {"vclamp": 0.325, "v_lo": 0.401, "vpre": 0.7, "v_hi": 0.749}


def test_comparator_that_never_tripped_fails():
    found = ladder()
    found["hi_high"] = 0.75 + 0.06
    with pytest.raises(spice.SimulationError):
        blocks.levels(found, 1.2, 0.06)


def test_levels_out_of_order_fail():
    found = ladder()
    found["vpre"] = 0.76
    with pytest.raises(spice.SimulationError):
        blocks.levels(found, 1.2, 0.06)


@pytest.mark.parametrize("start, final", [(0.325, 0.7), (0.9, 0.7)])
def test_settling_tau_known_answer(start, final):
    time = np.linspace(0, 400e-9, 2001)
    begin = 2e-9
    vctrl = np.where(time < begin, start, final + (start - final) * np.exp(-(time - begin) / 30e-9))
    assert blocks.settling_tau(time, vctrl, begin) == pytest.approx(30e-9, rel=0.01)


def test_settling_tau_bad_input():
    time = np.linspace(0, 400e-9, 2001)
    with pytest.raises(ValueError):
        blocks.settling_tau(time, np.full_like(time, 0.7), 2e-9)
    with pytest.raises(ValueError):
        blocks.settling_tau(time, np.full(10, 0.7), 2e-9)
    broken = 0.7 - 0.3 * np.exp(-time / 30e-9)
    broken[50] = np.nan
    with pytest.raises(ValueError):
        blocks.settling_tau(time, broken, 2e-9)


OLD_LINE = """
.subckt line_stage in out vbp vbn vdd vss
XMPI st in sp vdd sg13_lv_pmos w=2u l=0.13u
XMNI st in sn vss sg13_lv_nmos w=1u l=0.13u
.ends line_stage
"""

SPLIT_LINE = """
.subckt line_half in out vbp vbn vdd vss
XMPI st in sp vdd sg13_lv_pmos w=2u l=0.13u $ switch
XC st vss cap_cmim w=2.8u l=2.8u
.ends line_half
* delay stage
.subckt line_stage in out vbp vbn vdd vss
XA in mid vbp vbn vdd vss line_half
XB mid out vbp vbn vdd vss line_half
.ends line_stage
"""


def test_starved_nodes():
    assert blocks.starved_nodes(OLD_LINE) == ["st"]
    assert blocks.starved_nodes(SPLIT_LINE) == ["xa.st", "xb.st"]
    with pytest.raises(ValueError):
        blocks.starved_nodes(SPLIT_LINE.replace(" st ", " node "))
    with pytest.raises(ValueError):
        blocks.starved_nodes("")


def test_split_noise():
    frequency = np.array([1e3, 1e6, 1e9])
    split = blocks.split_noise(frequency, [4e-22, 2e-24, 1e-24], [3e-22, 1e-24, 1e-24])
    np.testing.assert_allclose(split["bias"], [1e-22, 1e-24, 0], atol=1e-40)
    np.testing.assert_allclose(split["own"], [3e-22, 1e-24, 1e-24])


@pytest.mark.parametrize("total, own", [([1e-24] * 3, [2e-24] * 3), ([1e-24] * 3, [0.0] * 3),
                                        ([1e-24, np.nan, 1e-24], [1e-24] * 3), ([1e-24] * 2, [1e-24] * 2)])
def test_split_noise_bad_input(total, own):
    with pytest.raises(ValueError):
        blocks.split_noise([1e3, 1e6, 1e9], total, own)


def test_voltage_over_slew():
    assert blocks.voltage_over_slew(1e-3, 1e10) == pytest.approx(1e-13)
    with pytest.raises(spice.SimulationError):
        blocks.voltage_over_slew(1e-3, 0.0)


def test_kick_response_known_answer():
    first = np.arange(13) * 10e-9
    drift = np.linspace(0, 6, 13) * PS
    shifts = np.array([0, 0, 5, 0, 0, 20, 0.5, 0, 10, 0, 0, -2, 0]) * PS
    later = first + 6.6e-9 + drift + shifts
    expected = (np.array([5, 20, 10, -2]) + 0.5) * PS / 2e-15
    np.testing.assert_allclose(blocks.kick_response(first, later, 4, 2e-15), expected)


def test_kick_response_bad_input():
    first = np.arange(13) * 10e-9
    with pytest.raises(spice.SimulationError):
        blocks.kick_response(first, first[:12] + 6.6e-9, 4, 2e-15)
    scattered = first + 6.6e-9 + np.array([0, 3, 4, -3, 3, 5, 0, -3, 4, 3, -3, 2, 0]) * PS
    with pytest.raises(spice.SimulationError):
        blocks.kick_response(first, scattered, 4, 2e-15)
    with pytest.raises(spice.SimulationError):
        blocks.kick_response(first, first - 1e-9, 4, 2e-15)


def test_sensitivity_integrals():
    offsets = np.linspace(-1e-9, 1e-9, 201)
    response = np.where(np.abs(offsets) <= 0.25e-9, 5e4, 0.0)
    mean, square = blocks.sensitivity_integrals(offsets, response)
    assert mean == pytest.approx(5e4 * 0.5e-9, rel=0.03)
    assert square == pytest.approx(5e4 ** 2 * 0.5e-9, rel=0.03)
    with pytest.raises(ValueError):
        blocks.sensitivity_integrals(offsets[::-1], response)


def test_kick_deck_sends_ten_kicks_a_node(monkeypatch, tmp_path):
    decks = []

    def fake_run(deck, folder, name):
        decks.append(deck)
        if name.endswith("_probe"):
            return "arrival = 5.2e-9\ncross0 = 1.9e-9\ncross1 = 2.3e-9\n", 1.0
        raise spice.SimulationError("stop after the kick deck is written")

    monkeypatch.setattr(spice, "run", fake_run)
    with pytest.raises(spice.SimulationError, match="stop after"):
        blocks.impulse_sensitivity(tmp_path, "header.spice", "cells.spice", 1.2, 3, 0.5, 20e-9, ["xa.st", "xb.st"],
                                   "kicks")
    peaks = {}
    for text in decks[1].splitlines():
        if text.startswith("ikick"):
            words = text.split("pwl(")[1].rstrip(")").split()
            points = zip(map(float, words[::2]), map(float, words[1::2]))
            peaks[text.split()[0]] = [at for at, current in points if current > 0]
    assert sorted(peaks) == ["ikick0", "ikick1"]
    assert [len(times) for times in peaks.values()] == [10, 10]
    crossings = {"ikick0": 0.9e-9, "ikick1": 1.3e-9}
    for source, times in peaks.items():
        offsets = np.array(times) - 1e-9 - crossings[source]
        edges = np.round(offsets / 6e-9)
        offsets -= edges * 6e-9
        np.testing.assert_allclose(offsets, np.linspace(-1.0, 0.6, 10) * 20e-9 / 24, atol=0.1 * PS)
        first = blocks.WAKE + 2 + (source == "ikick1") * 3
        np.testing.assert_array_equal(edges, first + 6 * np.arange(10))


# fine step windows
def test_fine_source_breakpoints_inside_windows():
    text = blocks.fine_source([(1e-9, 1.02e-9), (3e-9, 3.01e-9)], 5e-12)
    values = [float(value) for value in text.split("pwl(")[1].split(")")[0].split()]
    times = values[2::2]
    assert times == pytest.approx([1e-9, 1.005e-9, 1.01e-9, 1.015e-9, 1.02e-9, 3e-9, 3.005e-9, 3.01e-9])
    assert "rfine fine 0" in text
    with pytest.raises(ValueError):
        blocks.fine_source([(2e-9, 1e-9)], 5e-12)


def test_pump_gain_deck_steps():
    ladder = {"vpre": 0.7, "vclamp": 0.35}
    deck, count = blocks.pump_gain_deck("header.spice", "cells.spice", 1.2, 2, 0.6, ladder, 20e-9, 20e-12)
    assert count == len(blocks.PUMP_ERRORS) + 1
    tran = next(line for line in deck.splitlines() if line.startswith("tran "))
    assert [float(word) for word in tran.split()[1:]] == pytest.approx([20e-12, 8 * 20e-9 + 1e-9, 0, 20e-12])

    # a quarter of the step from 0.7 ns before every comparison to 0.7 ns after it
    fine = next(line for line in deck.splitlines() if line.startswith("vfine"))
    times = np.array([float(word) for word in fine.split("pwl(")[1].rstrip(")").split()[2::2]])
    for comparison in 1e-9 + 20e-9 * np.arange(1, count):
        inside = times[(times >= comparison - 0.7e-9 - 1e-15) & (times <= comparison + 0.7e-9 + 1e-15)]
        assert inside[0] == pytest.approx(comparison - 0.7e-9) and inside[-1] == pytest.approx(comparison + 0.7e-9)
        assert np.diff(inside) == pytest.approx(5e-12)


# bias response from the running line
NS = 1e-9
LAG_STARTS = np.array([-0.8, 19.2, 39.2, 59.2]) * NS


def lag_delays(shares, change=300 * PS, delay=20 * NS):
    return delay + change * np.array([0.0, *shares, 1.0])


def plain_lag_shares(lag, starts=LAG_STARTS):
    from weave.predict import seen_fraction
    return [seen_fraction(lag, start, 20 * NS) for start in starts[:-1]]


def test_bias_response_plain_lag():
    found = blocks.bias_response(LAG_STARTS, lag_delays(plain_lag_shares(2 * NS)))
    assert found["lag"] == pytest.approx(2 * NS, rel=1e-6)
    assert found["misfit"] < 1e-9
    assert all(abs(row[2]) < 1e-6 for row in found["tail"])
    # an edge in flight loses the lag's area, 2 ns, and the later ones nothing
    assert found["area"] == pytest.approx(2 * NS, rel=1e-3)
    assert found["mean_delay"] == pytest.approx(2 * NS, rel=1e-3)
    # a shortening step reads the same, a lag twice as long twice the figure
    assert blocks.bias_response(LAG_STARTS, 40 * NS - lag_delays(plain_lag_shares(2 * NS)))["area"] == \
        pytest.approx(2 * NS, rel=1e-3)
    assert blocks.bias_response(LAG_STARTS, lag_delays(plain_lag_shares(4 * NS)))["lag"] == \
        pytest.approx(4 * NS, rel=1e-6)


def test_bias_response_overshoot():
    # the fast corner's shape: the edge in flight sees about an instant step, the next 5 % too much
    shares = [0.9607, 1.0488, 0.9914]
    delays = np.array([19.9947, 19.9947 + 0.9607 * 0.3483, 19.9947 + 1.0488 * 0.3483, 19.9947 + 0.9914 * 0.3483,
                       20.343]) * NS
    found = blocks.bias_response(np.array([-0.882, 19.152, 39.152, 59.152]) * NS, delays)
    # the edge in flight saw a little more than an instant bias gives, so the lag is nil and that is the misfit
    assert found["lag"] == 0.0
    assert found["misfit"] == pytest.approx(shares[0] - (19.9947 - 0.882) / 19.9947, abs=2e-4)
    assert [row[2] for row in found["tail"]] == pytest.approx([0.0488, -0.0086], abs=2e-4)
    assert found["tail"][0][:2] == pytest.approx([19.152 * NS, (19.152 + 19.9947) * NS])
    # every edge's lost time counts without its sign: 0.1, 0.98 and 0.17 ns
    assert found["area"] == pytest.approx((0.096 + 0.976 + 0.172) * NS, abs=0.01 * NS)
    assert found["mean_delay"] == pytest.approx((-0.096 - 0.976 + 0.172) * NS, abs=0.01 * NS)


def test_bias_response_tail_in_both_orders():
    lagging = plain_lag_shares(1 * NS)
    over = blocks.bias_response(LAG_STARTS, lag_delays([lagging[0], 1.03, 0.99]))
    under = blocks.bias_response(LAG_STARTS, lag_delays([lagging[0], 0.99, 1.03]))
    assert [row[2] for row in over["tail"]] == pytest.approx([0.03, -0.01], abs=1e-6)
    assert [row[2] for row in under["tail"]] == pytest.approx([-0.01, 0.03], abs=1e-6)
    assert over["lag"] == pytest.approx(under["lag"]) == pytest.approx(1 * NS, rel=1e-6)
    assert over["area"] == pytest.approx(under["area"])


def test_bias_lag_fails_on_a_leading_bias():
    # the edge in flight sees 5 % more than an instant bias would give: no lag can carry that
    instant = (20 - 0.8) / 20
    with pytest.raises(spice.SimulationError, match="no lag"):
        blocks.bias_lag(LAG_STARTS, lag_delays([instant + 0.05, 1.0, 1.0]))
    found = blocks.bias_lag(LAG_STARTS, lag_delays([instant + 0.01, 1.0, 1.0]))
    assert found["misfit"] == pytest.approx(0.01, abs=1e-6) and found["lag"] == 0.0


@pytest.mark.parametrize("starts, delays", [
    (LAG_STARTS, np.full(5, 20 * NS)),  # no change
    (LAG_STARTS, lag_delays([0.9, 1.0, 1.0])[:-1]),  # one delay short
    (LAG_STARTS[::-1], lag_delays([0.9, 1.0, 1.0])),  # out of order
    (LAG_STARTS, lag_delays([0.9, np.nan, 1.0])),  # garbled
    (LAG_STARTS - 25 * NS, lag_delays([0.9, 1.0, 1.0])),  # first edge gone before the step
    (LAG_STARTS, lag_delays([-0.2, 1.0, 1.0])),  # the edge in flight moved the wrong way
    (LAG_STARTS[:1], lag_delays([])),  # one edge only
])
def test_bias_response_bad_input(starts, delays):
    with pytest.raises(ValueError):
        blocks.bias_response(starts, delays)


def test_spacing_gain_known_answer():
    # the edge after a 0.5 ns longer gap runs 45 ps short: 9 %, and 45 ps long reads -9 %
    assert blocks.spacing_gain({"delay": 20 * NS, "spaced_delay": 20 * NS - 45 * PS}) == pytest.approx(0.09)
    assert blocks.spacing_gain({"delay": 20 * NS, "spaced_delay": 20 * NS + 45 * PS}) == pytest.approx(-0.09)
    assert blocks.spacing_gain({"delay": 20 * NS, "spaced_delay": 20 * NS - 45 * PS}, 0.25 * NS) == \
        pytest.approx(0.18)


@pytest.mark.parametrize("point", [{"delay": 20 * NS}, {"delay": 20 * NS, "spaced_delay": float("nan")},
                                   {"delay": -20 * NS, "spaced_delay": 20 * NS}])
def test_spacing_gain_garbled(point):
    with pytest.raises((KeyError, ValueError)):
        blocks.spacing_gain(point)


def test_spacing_gain_out_of_reason_fails():
    with pytest.raises(spice.SimulationError):
        blocks.spacing_gain({"delay": 20 * NS, "spaced_delay": 19.5 * NS})


def test_running_line_delays_the_spaced_edge(monkeypatch, tmp_path):
    decks = []
    period = 20 * NS
    launches = [1.8 * NS + k * period + (0.5 * NS if k >= blocks.SPACED_EDGE else 0.0) for k in range(8)]
    delays = [20.0, 20.0, 19.955, 20.0, 20.3, 20.3, 20.3, 20.3]

    def fake_run(deck, folder, name, minutes=60):
        decks.append(deck)
        lines = ["rise = 5e-11", "fall = 4e-11"]
        for k, (launch, delay) in enumerate(zip(launches, delays), start=1):
            lines += [f"launch{k} = {launch:.6e}", f"arrive{k} = {launch + delay * NS:.6e}"]
        return "\n".join(lines), 1.0

    monkeypatch.setattr(blocks.spice, "run", fake_run)
    point, starts, after, _ = blocks.running_line(tmp_path, tmp_path / "h.spice", tmp_path / "c.spice", 1.2, 3, 0.6,
                                                  period, 20 * PS, "running_line")
    assert point["delay"] == pytest.approx(20 * NS) and point["spaced_delay"] == pytest.approx(19.955 * NS)
    assert blocks.spacing_gain(point) == pytest.approx(0.09)
    source = next(line for line in decks[0].splitlines() if line.startswith("vref"))
    rises = [float(word) for word in source.split("pwl(")[1].rstrip(")").split()[2::8]]
    assert rises[:4] == pytest.approx([1 * NS, 21 * NS, 41.5 * NS, 61.5 * NS])
