import numpy as np
import pytest

from weave import mismatch

PS = 1e-12
NS = 1e-9
T = mismatch.PERIOD
START = 3 * NS
MULT_DELAY = 250 * PS


def edges(delay=T, moved=None, cycles=2):
    """Tap and clk_out edges of a line of delay `delay` run at T, every tap delay/24 apart.

    moved maps a tap to a shift of its clk_out edge in every cycle.
    """
    moved = moved or {}
    ph0 = START + T * np.arange(cycles + 1)
    ph24 = ph0[:-1] + delay
    rises, falls = [], []
    for launch in ph0[:-1]:
        for tap in range(24):
            at = launch + tap * delay / 24 + MULT_DELAY + moved.get(tap, 0.0)
            (rises if tap % 2 == 0 else falls).append(at)
    rises.append(ph0[-1] + MULT_DELAY + moved.get(0, 0.0))
    return ph0, ph24, np.array(rises), np.array(falls)


def clock(rises, falls, stop, edge=40 * PS, vdd=1.2, start=0.0):
    corners = [(0.0, start)]
    for when, low, high in sorted([(t, 0.0, vdd) for t in rises] + [(t, vdd, 0.0) for t in falls]):
        corners += [(when - edge / 2, low), (when + edge / 2, high)]
    corners.append((stop, corners[-1][1]))
    knots, levels = zip(*corners)
    return knots, levels


def table(ph0, ph24, rises, falls, vdd=1.2, running=False):
    """A wrdata-like table of the three probes, sampled every 1 ps.

    With running, ph0 and ph24 start high and fall half a period before their first rise.
    """
    stop = rises[-1] + 1 * NS
    time = np.arange(0, stop, PS)
    half = T / 2
    data = {"time": time}
    for name, starts in (("v(ph0)", ph0), ("v(ph24)", ph24)):
        falls_before = [starts[0] - half] if running else []
        knots, levels = clock(starts, np.concatenate([falls_before, starts + half]), stop,
                              start=vdd if running else 0.0)
        data[name] = np.interp(time, knots, levels)
    knots, levels = clock(rises, falls, stop)
    data["v(clk_out)"] = np.interp(time, knots, levels)
    return data


def spacing_of(delay):
    return delay / 24


# known answers

def test_even_taps_give_no_error():
    result = mismatch.figures(table(*edges()), 1.2)
    assert result["duty_error_pct"] == pytest.approx(0, abs=1e-3)
    assert result["spacing_error_pct"] == pytest.approx(0, abs=1e-3)
    assert result["delay_ns"] == pytest.approx(T / NS, abs=1e-5)


def test_one_late_fall():
    # fall of tap 5 late by 50 ps: that cycle is high 50 ps longer out of 2 spacings
    spacing = spacing_of(T)
    result = mismatch.figures(table(*edges(moved={5: 50 * PS})), 1.2)
    assert result["duty_error_pct"] == pytest.approx(100 * 50 * PS / (2 * spacing), rel=1e-3)
    assert result["spacing_error_pct"] == pytest.approx(100 * 50 * PS / spacing, rel=1e-3)


def test_late_rise_from_tap_zero():
    # a late rise shortens that cycle's high time and its period alike
    spacing = spacing_of(T)
    late = 30 * PS
    result = mismatch.figures(table(*edges(moved={0: late})), 1.2)
    assert result["spacing_error_pct"] == pytest.approx(100 * late / spacing, rel=1e-3)
    assert result["duty_error_pct"] == pytest.approx(100 * (late / 2) / (2 * spacing - late), rel=1e-3)


def test_long_line_taken_to_lock():
    # D 0.5 % over T: every spacing is D/24, and ph0 rises 100 ps early against ph24
    delay = 1.005 * T
    result = mismatch.figures(table(*edges(delay=delay)), 1.2)
    assert result["spacing_error_pct"] == pytest.approx(0, abs=1e-3)
    assert result["duty_error_pct"] == pytest.approx(0, abs=1e-3)
    assert result["delay_ns"] == pytest.approx(delay / NS, abs=1e-5)
    assert result["delay_error_ps"] == pytest.approx(100, abs=0.01)


def test_line_started_high_reads_its_first_rise():
    # ph0 and ph24 start high as in the x12 deck; the tap 7 fall is 25 ps late in every cycle
    spacing = spacing_of(T)
    ph0, ph24, rises, falls = edges(moved={7: 25 * PS})
    result = mismatch.figures(table(ph0, ph24, rises, falls, running=True), 1.2)
    assert result["spacing_error_pct"] == pytest.approx(100 * 25 * PS / spacing, rel=1e-3)
    assert result["duty_error_pct"] == pytest.approx(100 * 12.5 * PS / spacing, rel=1e-3)
    assert result["delay_ns"] == pytest.approx(T / NS, abs=1e-5)


def test_measured_cycle_is_the_first_one():
    # D of the first cycle 40 ps short, of the second 60 ps long: the figures read the first
    ph0, ph24, rises, falls = edges()
    ph24 = ph24 + np.array([-40 * PS, 60 * PS])
    result = mismatch.figures(table(ph0, ph24, rises, falls, running=True), 1.2)
    assert result["delay_error_ps"] == pytest.approx(-40, abs=0.01)


def test_short_line_taken_to_lock():
    delay = 0.996 * T
    result = mismatch.figures(table(*edges(delay=delay, moved={12: -20 * PS})), 1.2)
    assert result["spacing_error_pct"] == pytest.approx(100 * 20 * PS / spacing_of(delay), rel=1e-3)
    assert result["delay_error_ps"] == pytest.approx(-80, abs=0.01)


# the worst is picked whichever comes first

@pytest.mark.parametrize("moved, spacing_worst, duty_worst", [
    ({3: 40 * PS, 17: -15 * PS}, 40, 20),
    ({3: -15 * PS, 17: 40 * PS}, 40, 20),
])
def test_worst_in_both_orders(moved, spacing_worst, duty_worst):
    spacing = spacing_of(T)
    ph0, ph24, rises, falls = edges(moved=moved)
    result = mismatch.cycle_edges(ph0, ph24, rises, falls, 1)
    cycle, inside, delay = result
    assert cycle.size == 13 and inside.size == 12
    figures = mismatch.figures(table(ph0, ph24, rises, falls), 1.2)
    assert figures["spacing_error_pct"] == pytest.approx(100 * spacing_worst * PS / spacing, rel=1e-3)
    assert figures["duty_error_pct"] == pytest.approx(100 * duty_worst * PS / spacing, rel=1e-3)


# missing or garbled input fails

def test_missing_rise_fails():
    ph0, ph24, rises, falls = edges()
    with pytest.raises(ValueError, match="rise 12 times"):
        mismatch.cycle_edges(ph0, ph24, np.delete(rises, 16), falls, 1)


def test_twelfth_rise_after_the_next_ph0_fails():
    # rise 12 of the cycle lands 100 ps after the next ph0, before that edge's own first rise
    ph0, ph24, rises, falls = edges(moved={22: 2 * T / 24 - MULT_DELAY + 100 * PS})
    with pytest.raises(ValueError, match="rise 12 times"):
        mismatch.cycle_edges(ph0, ph24, rises, falls, 0)


def test_one_cycle_of_edges_is_enough():
    cycle, inside, delay = mismatch.cycle_edges(*edges(cycles=1), 0)
    assert (cycle.size, inside.size) == (13, 12)
    assert delay == pytest.approx(T)


def test_missing_fall_fails():
    ph0, ph24, rises, falls = edges()
    with pytest.raises(ValueError, match="falls 11 times"):
        mismatch.cycle_edges(ph0, ph24, rises, np.delete(falls, 15), 1)


def test_missing_ph24_fails():
    ph0, ph24, rises, falls = edges()
    with pytest.raises(ValueError, match="0 ph24 rises"):
        mismatch.cycle_edges(ph0, ph24[:1], rises, falls, 1)


def test_too_few_ph0_fails():
    ph0, ph24, rises, falls = edges()
    with pytest.raises(ValueError, match="ph0"):
        mismatch.cycle_edges(ph0[:2], ph24, rises, falls, 1)


@pytest.mark.parametrize("share", [1.03, 1.02, 0.98])
def test_far_miss_fails(share):
    with pytest.raises(ValueError, match="misses the next ph0"):
        mismatch.cycle_edges(*edges(delay=share * T), 1)


@pytest.mark.parametrize("share", [1.01, 0.99])
def test_miss_within_one_and_a_half_percent_is_taken_to_lock(share):
    cycle, _, delay = mismatch.cycle_edges(*edges(delay=share * T), 1)
    assert delay == pytest.approx(share * T)


def test_nan_edge_fails():
    ph0, ph24, rises, falls = edges()
    rises[5] = np.nan
    with pytest.raises(ValueError, match="non-finite or out of order"):
        mismatch.cycle_edges(ph0, ph24, rises, falls, 1)


def test_flat_output_fails():
    data = table(*edges())
    data["v(clk_out)"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError):
        mismatch.figures(data, 1.2)


# lock point

def test_crossing_known_answer():
    # D falls by 1.6 over 0.29 V and meets 20 ns a quarter of the way along on a log scale
    high_delay = 20 * NS / 1.6 ** 0.75
    volts, slope = mismatch.crossing((0.43, 20 * NS * 1.6 ** 0.25), (0.72, high_delay))
    assert volts == pytest.approx(0.43 + 0.25 * 0.29, abs=1e-9)
    assert slope == pytest.approx(20 * NS * np.log(1.6) / 0.29, rel=1e-9)


def test_crossing_either_order_and_outside():
    first, second = (0.5, 21 * NS), (0.55, 20.5 * NS)
    assert mismatch.crossing(first, second) == mismatch.crossing(second, first)
    volts, _ = mismatch.crossing(first, second)
    assert volts > 0.55


def curved(volts):
    """A band whose log D bends: 24 ns at 0.43 V, 15 ns at 0.72 V."""
    share = (volts - 0.43) / 0.29
    return 24 * NS * np.exp(np.log(15 / 24) * share ** 0.8)


@pytest.mark.parametrize("target", [16 * NS, 19 * NS, 22 * NS])
def test_refine_takes_the_bracketing_end(target):
    low_end, high_end = (0.43, curved(0.43)), (0.72, curved(0.72))
    guess, _ = mismatch.crossing(low_end, high_end, target)
    middle = (guess, curved(guess))
    volts, _ = mismatch.refine(middle, low_end, high_end, target)
    assert abs(curved(volts) / target - 1) < 0.25 * abs(middle[1] / target - 1)
    side = low_end if middle[1] < target else high_end
    assert min(side[0], guess) < volts < max(side[0], guess)


@pytest.mark.parametrize("first, second, reason", [
    ((0.5, 21 * NS), (0.5, 20 * NS), "different vctrls"),
    ((0.5, 21 * NS), (0.6, np.nan), "finite"),
    ((0.5, 19 * NS), (0.6, 21 * NS), "shorten"),
    ((0.5, -1 * NS), (0.6, -2 * NS), "positive"),
])
def test_crossing_garbled(first, second, reason):
    with pytest.raises(ValueError, match=reason):
        mismatch.crossing(first, second)


# deck

def test_combiner_loads_leave_mult_inputs_out():
    loads = mismatch.combiner_loads()
    for tap, (receivers, wire) in mismatch.line.MACRO_LOADS.items():
        expected = list(receivers)
        if tap < 24:
            expected.remove("rx_gate")
        assert loads[tap] == (expected, wire)


def test_deck_sets_on_even_taps_and_resets_on_odd():
    text = mismatch.deck("header.spice", "cells.spice", 1.2, 3, 0.5, "x12.txt")
    lines = text.splitlines()
    start = next(index for index, row in enumerate(lines) if row.startswith("xmult "))
    taps = lines[start].split()[1:]
    sets = lines[start + 1].split()[1:]
    resets = lines[start + 2].split()[1:]
    tail = lines[start + 3].split()[1:]
    assert taps == [f"ph{k}" for k in range(24)]
    assert sets == ["vdd" if k % 2 == 0 else "0" for k in range(24)]
    assert resets == ["0" if k % 2 == 0 else "vdd" for k in range(24)]
    assert tail == ["vdd", "clk_out", "vdd", "0", "mult"]
    assert "cload clk_out 0 100f" in lines
    assert "set num_threads=1" in lines
    assert not any(row.startswith(".nodeset") for row in lines)
    assert "alter vband0 dc = 1.2" in lines and "alter vband1 dc = 1.2" in lines



def test_runs_keep_only_the_measured_vectors():
    text = mismatch.deck("header.spice", "cells.spice", 1.2, 3, 0.5, "x12.txt")
    assert "save v(ph0) v(ph24) v(clk_out)" in text.splitlines()
    lines = mismatch.start_deck("header.spice", "cells.spice", 1.2, 3, [0.5, 0.6], 6).splitlines()
    # delete all drops a save, so every run sets its own
    assert lines.count("save v(ph0) v(ph6)") == 2
    assert lines.index("delete all") < len(lines) - 1 - lines[::-1].index("save v(ph0) v(ph6)")


def test_x12_run_stops_on_the_last_reference_edge():
    text = mismatch.deck("header.spice", "cells.spice", 1.2, 3, 0.5, "x12.txt")
    row = next(row for row in text.splitlines() if row.startswith("stop when time >"))
    assert float(row.split()[4]) == pytest.approx(mismatch.reference_rises()[-1], abs=1e-15)
    assert row.endswith("when v(ph0) > 1.0800 when v(ph24) > 1.0800 when v(clk_out) > 1.0800")
    assert f"{mismatch.reference_rises()[-1]:.6e} 0 " in text


# reference of a running line

def pwl_points(text):
    row = next(row for row in text.splitlines() if row.startswith("vref ref_in_src 0 pwl("))
    numbers = [float(word) for word in row[row.index("(") + 1:row.rindex(")")].split()]
    return list(zip(numbers[::2], numbers[1::2]))


def rise_times(points, vdd):
    return [later[0] for earlier, later in zip(points, points[1:]) if earlier[1] == 0 and later[1] == vdd]


def fall_times(points, vdd):
    return [earlier[0] for earlier, later in zip(points, points[1:]) if earlier[1] == vdd and later[1] == 0]


def test_x12_reference_falls_half_a_period_before_each_rise():
    points = pwl_points(mismatch.deck("header.spice", "cells.spice", 1.14, 3, 0.5, "x12.txt"))
    assert points[0] == (0.0, 1.14)
    rises = np.array(rise_times(points, 1.14)) - mismatch.EDGE_TIME
    falls = np.array(fall_times(points, 1.14))
    assert rises == pytest.approx([1 * NS + T / 2, 1 * NS + 1.5 * T], abs=1e-15)
    assert falls == pytest.approx([1 * NS, 1 * NS + T, 1 * NS + 2 * T], abs=1e-15)


def test_running_lock_deck_reads_its_first_rise():
    text = mismatch.start_deck("header.spice", "cells.spice", 1.2, 3, [0.5], 24, running=True)
    points = pwl_points(text)
    assert points[0] == (0.0, 1.2)
    rises = np.array(rise_times(points, 1.2)) - mismatch.EDGE_TIME
    assert rises == pytest.approx([1 * NS + T / 2, 1 * NS + 1.5 * T], abs=1e-15)
    lines = text.splitlines()
    assert "meas tran first when v(ph0)=0.6000 rise=1" in lines
    assert "meas tran last when v(ph24)=0.6000 rise=1" in lines
    assert f"stop when time > {rises[-1]:.6e} when v(ph24) > 1.0800" in lines
    tran = next(row for row in lines if row.startswith("tran "))
    assert float(tran.split()[2]) == pytest.approx(1 * NS + T / 2 + 1.1 * T + 3 * NS, rel=1e-4)


def test_rest_deck_starts_low_and_stops_on_arrival():
    lines = mismatch.start_deck("header.spice", "cells.spice", 1.2, 3, [0.5], 6).splitlines()
    assert pwl_points("\n".join(lines))[0] == (0.0, 0.0)
    assert "stop when v(ph6) > 1.0800" in lines


def test_reference_rise_before_the_fall_fails():
    with pytest.raises(ValueError, match="overlap"):
        mismatch.running_reference([0.5 * NS], 1.2)
    with pytest.raises(ValueError, match="overlap"):
        mismatch.running_reference([15 * NS, 20 * NS], 1.2)


# typical samples start from the typical lock point

TYPICAL_ENV = {"SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"}


@pytest.mark.parametrize("share", [0.012, -0.008])
def test_newton_known_answer(share):
    # D = T exp(share) at 0.45 V with dlnD/dvctrl = -2 /V meets T share/2 higher
    volts = mismatch.newton(0.45, T * np.exp(share), 2.0)
    assert volts == pytest.approx(0.45 + share / 2, abs=1e-12)


@pytest.mark.parametrize("volts, delay, rate", [
    (np.nan, T, 2.0), (0.45, -T, 2.0), (0.45, T, 0.0), (0.45, T, -2.0), (0.45, np.inf, 2.0),
])
def test_newton_garbled(volts, delay, rate):
    with pytest.raises(ValueError):
        mismatch.newton(volts, delay, rate)


@pytest.mark.parametrize("seed, expected", [("", False), ("  ", False), (None, False), ("7", True)])
def test_sample_read_from_the_seed(seed, expected):
    environment = dict(TYPICAL_ENV)
    if seed is not None:
        environment["SIGNOFF_SEED"] = seed
    assert mismatch.is_sample(environment) is expected


@pytest.mark.parametrize("changes, expected", [
    ({}, True),
    ({"SIGNOFF_VDD": "1.20"}, True),
    ({"SIGNOFF_PROCESS": "ss"}, False),
    ({"SIGNOFF_VDD": "1.14"}, False),
    ({"SIGNOFF_TEMP": "-40"}, False),
])
def test_typical_conditions(changes, expected):
    assert mismatch.at_typical(TYPICAL_ENV | changes) is expected


@pytest.mark.parametrize("environment", [
    {"SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2"},
    TYPICAL_ENV | {"SIGNOFF_TEMP": "warm"},
])
def test_typical_conditions_garbled(environment):
    with pytest.raises(mismatch.spice.SimulationError, match="missing or garbled"):
        mismatch.at_typical(environment)


def test_check_typical():
    band, volts, _ = mismatch.TYPICAL_LOCK
    mismatch.check_typical(band, volts + 0.4e-3)
    mismatch.check_typical(band, volts - 0.4e-3)
    for wrong in [(band, volts + 0.6e-3), (band, volts - 0.6e-3), (band - 1, volts)]:
        with pytest.raises(mismatch.spice.SimulationError, match="measure TYPICAL_LOCK again"):
            mismatch.check_typical(*wrong)


def fake_line(monkeypatch, delay):
    asked = []

    def start_delays(folder, header, netlist, vdd, band, vctrls, tap, name, running=False):
        asked.append((band, list(vctrls), tap, running))
        return [delay]
    monkeypatch.setattr(mismatch, "start_delays", start_delays)
    return asked


@pytest.mark.parametrize("share", [0.01, -0.004])
def test_sample_lock_point_steps_from_the_typical_one(monkeypatch, share):
    asked = fake_line(monkeypatch, T * np.exp(share))
    band, volts, slope = mismatch.sample_lock_point("run", "h", "n", 1.2, (2, 0.5, 2.0))
    assert asked == [(2, [0.5], 24, True)]
    assert band == 2
    assert volts == pytest.approx(0.5 + share / 2, abs=1e-12)
    assert slope == pytest.approx(2.0 * T, rel=1e-12)


@pytest.mark.parametrize("delay, start", [
    (T * np.exp(0.031), (2, 0.5, 2.0)),   # beyond the reach
    (T * np.exp(-0.031), (2, 0.5, 2.0)),
    (T * np.exp(0.02), (2, 0.9, 2.0)),    # the step leaves the band's high end
])
def test_sample_lock_point_gives_up(monkeypatch, delay, start):
    fake_line(monkeypatch, delay)
    assert mismatch.sample_lock_point("run", "h", "n", 1.2, start) is None


def stub_searches(monkeypatch, sample_result, search_result):
    calls = []
    monkeypatch.setattr(mismatch, "sample_lock_point", lambda *args: calls.append("sample") or sample_result)
    monkeypatch.setattr(mismatch, "lock_point", lambda *args: calls.append("search") or search_result)
    return calls


def test_typical_sample_skips_the_search(monkeypatch):
    calls = stub_searches(monkeypatch, (3, 0.446, 39e-9), None)
    chosen = mismatch.choose_lock_point("run", "h", "n", 1.2, TYPICAL_ENV | {"SIGNOFF_SEED": "3"})
    assert chosen == (3, 0.446, 39e-9, False)
    assert calls == ["sample"]


def test_sample_out_of_reach_searches(monkeypatch):
    calls = stub_searches(monkeypatch, None, (2, 0.6, 40e-9))
    chosen = mismatch.choose_lock_point("run", "h", "n", 1.2, TYPICAL_ENV | {"SIGNOFF_SEED": "3"})
    assert chosen == (2, 0.6, 40e-9, True)
    assert calls == ["sample", "search"]


@pytest.mark.parametrize("environment", [
    {"SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.14", "SIGNOFF_TEMP": "125", "SIGNOFF_SEED": ""},
    {"SIGNOFF_PROCESS": "ff", "SIGNOFF_VDD": "1.26", "SIGNOFF_TEMP": "-40", "SIGNOFF_SEED": "4"},
])
def test_other_runs_search(monkeypatch, environment):
    calls = stub_searches(monkeypatch, (3, 0.446, 39e-9), (1, 0.55, 41e-9))
    assert mismatch.choose_lock_point("run", "h", "n", 1.2, environment) == (1, 0.55, 41e-9, True)
    assert calls == ["search"]


def test_nominal_typical_checks_the_constant(monkeypatch):
    band, volts, _ = mismatch.TYPICAL_LOCK
    calls = stub_searches(monkeypatch, None, (band, volts + 1e-4, 38e-9))
    environment = TYPICAL_ENV | {"SIGNOFF_SEED": ""}
    assert mismatch.choose_lock_point("run", "h", "n", 1.2, environment)[3] is True
    assert calls == ["search"]
    stub_searches(monkeypatch, None, (band, volts + 2e-3, 38e-9))
    with pytest.raises(mismatch.spice.SimulationError, match=f"moved to band {band}"):
        mismatch.choose_lock_point("run", "h", "n", 1.2, environment)
