import math

import numpy as np
import pytest

from weave import window

NS = 1e-9
PERIOD = 20 * NS
VDD = 1.2
LEVEL = VDD / 2
VCTRLS = [0.4, 0.575, 0.75]


def clock(rises, falls, stop, edge=50e-12):
    """Trapezoid sampled every 10 ps, crossing vdd/2 exactly at the given times."""
    corners = [(0.0, 0.0)]
    for when, low, high in sorted([(t, 0.0, VDD) for t in rises] + [(t, VDD, 0.0) for t in falls]):
        corners += [(when - edge / 2, low), (when + edge / 2, high)]
    corners.append((stop, corners[-1][1]))
    time = np.arange(0, stop, 10e-12)
    knots, levels = zip(*corners)
    return time, np.interp(time, knots, levels)


def bands(starts):
    """Delays at VCTRLS for bands whose log delay falls 2 per volt from the given delay at 0.4 V."""
    return {band: [start * math.exp(-2 * (volts - 0.4)) for volts in VCTRLS] for band, start in starts.items()}


# case set-up

def test_target_delay():
    assert window.target_delay(0.9) == pytest.approx(18.7826 * NS, rel=1e-5)
    assert window.target_delay(2.0, 25 * NS) == pytest.approx(52.1739 * NS, rel=1e-5)
    with pytest.raises(ValueError):
        window.target_delay(-1.6)


def test_choose_start_interpolates_in_log():
    measured = bands({0: 60 * NS, 1: 42 * NS, 2: 29 * NS, 3: 20 * NS})
    band, volts = window.choose_start(measured, VCTRLS, 30 * NS, 0.4, 0.75)
    assert band == 1
    assert volts == pytest.approx(0.4 + math.log(42 / 30) / 2, abs=1e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_choose_start_takes_band_nearest_middle(order):
    # band 0 reaches 50 ns at 0.491 V and band 1 at 0.728 V, so band 0 is nearer 0.575 V
    starts = {0: 60 * NS, 1: 96.4 * NS}
    measured = {band: bands(starts)[band] for band in order}
    band, volts = window.choose_start(measured, VCTRLS, 50 * NS, 0.4, 0.75)
    assert band == 0
    assert volts == pytest.approx(0.4 + math.log(60 / 50) / 2, abs=1e-9)


def test_choose_start_no_band():
    with pytest.raises(ValueError, match="no band reaches"):
        window.choose_start(bands({0: 60 * NS}), VCTRLS, 70 * NS, 0.4, 0.75)
    # reached only outside the allowed window
    with pytest.raises(ValueError, match="no band reaches"):
        window.choose_start(bands({0: 60 * NS}), VCTRLS, 58 * NS, 0.45, 0.75)


@pytest.mark.parametrize("measured, vctrls", [
    ({0: [60 * NS, math.nan, 40 * NS]}, VCTRLS),
    ({0: [60 * NS, 0.0, 40 * NS]}, VCTRLS),
    ({0: [40 * NS, 50 * NS, 60 * NS]}, VCTRLS),
    ({0: [60 * NS, 50 * NS]}, VCTRLS),
    ({0: [60 * NS, 50 * NS, 40 * NS]}, [0.75, 0.575, 0.4]),
    ({}, VCTRLS),
])
def test_choose_start_garbled(measured, vctrls):
    with pytest.raises(ValueError):
        window.choose_start(measured, vctrls, 50 * NS, 0.4, 0.75)


def test_choose_case_lengthens_the_period():
    # 0.9 periods at 20 ns needs 18.8 ns, which the slow band 0 alone cannot give
    measured = bands({0: 40 * NS})
    period, band, volts = window.choose_case(measured, VCTRLS, 0.9, 0.4, 0.75)
    assert period == pytest.approx(25 * NS)
    assert band == 0
    assert volts == pytest.approx(0.4 + math.log(40 * NS / window.target_delay(0.9, 25 * NS)) / 2, abs=1e-9)
    with pytest.raises(ValueError, match="no band and period"):
        window.choose_case(bands({0: 200 * NS}), VCTRLS, 0.9, 0.4, 0.75)


def test_log_slope_and_refine():
    delays = [60 * NS, 42 * NS, 36 * NS]
    assert window.log_slope(delays, VCTRLS, 0.5) == pytest.approx(math.log(42 / 60) / 0.175)
    assert window.log_slope(delays, VCTRLS, 0.7) == pytest.approx(math.log(36 / 42) / 0.175)
    # measured 5 % long on a slope of -2 per volt: raise vctrl by ln(1.05)/2
    assert window.refine(0.5, 31.5 * NS, 30 * NS, -2.0, 0.4, 0.75) == pytest.approx(0.5 + math.log(1.05) / 2)
    assert window.refine(0.5, 28.5 * NS, 30 * NS, -2.0, 0.4, 0.75) < 0.5
    assert window.refine(0.74, 40 * NS, 30 * NS, -2.0, 0.4, 0.75) == 0.75
    with pytest.raises(ValueError):
        window.refine(0.5, 31.5 * NS, 30 * NS, 2.0, 0.4, 0.75)


@pytest.mark.parametrize("ratio", window.CASES.values())
def test_release_between_ph0_and_ph8_of_second_edge(ratio):
    delay = window.target_delay(ratio)
    edges, release, stop = window.timeline(delay)
    assert edges[1] - edges[0] == pytest.approx(PERIOD)
    assert edges[1] + delay / 24 < release < edges[1] + delay / 3
    # ph0 lags the reference by two stages, and fwin closes at ph6
    assert stop > edges[-1] + delay / 12 + delay / 4


def test_deck():
    deck, release = window.case_deck("header.spice", "cells.spice", VDD, 2, 0.6123, 20 * NS)
    assert deck.startswith("* window bench")
    assert "set num_threads=1" in deck and "method=trap" in deck
    assert ".ic v(vctrl)=0.61230" in deck
    assert ".include" not in deck.split("cells.spice", 1)[1]
    assert ".subckt dll_loop" in deck
    assert "xw ref_in 0 vdd " in deck
    assert f"{release:.6e} 1.2 {release + window.RISE:.6e} 0" in deck


# measurements

def test_started_ratio():
    time, ph0 = clock([2 * NS, 22 * NS], [12 * NS, 32 * NS], 60 * NS)
    _, ph23 = clock([20 * NS, 40 * NS], [30 * NS, 50 * NS], 60 * NS)
    assert window.started_ratio(time, ph0, ph23, LEVEL, PERIOD) == pytest.approx(0.9, abs=1e-3)
    with pytest.raises(ValueError, match="before ph0"):
        window.started_ratio(time, ph23, ph0, LEVEL, PERIOD)
    with pytest.raises(ValueError, match="never rose"):
        window.started_ratio(time, ph0, np.zeros_like(time), LEVEL, PERIOD)


def test_lost_edges():
    delay = 41.7 * NS
    sent = [2 * NS, 22 * NS, 42 * NS, 62 * NS, 82 * NS]
    time, ph0 = clock(sent, [t + 10 * NS for t in sent[:-1]], 94 * NS)
    _, three = clock([43.7 * NS, 63.7 * NS, 83.7 * NS], [53.7 * NS, 73.7 * NS], 94 * NS)
    # a line that has grown 20 % slower still delivers its edges
    _, late = clock([52 * NS, 76 * NS], [62 * NS], 94 * NS)
    _, one = clock([83.7 * NS], [], 94 * NS)
    assert window.lost_edges(time, ph0, three, LEVEL, delay) == 0
    assert window.lost_edges(time, ph0, late, LEVEL, delay) == 0
    assert window.lost_edges(time, ph0, one, LEVEL, delay) == 1
    assert window.lost_edges(time, ph0, np.zeros_like(time), LEVEL, delay) == 2


def test_forced():
    low = np.zeros(200)
    time = np.arange(200) * NS
    before = np.where(time < 30 * NS, VDD, 0.0)
    after = np.where((time > 60 * NS) & (time < 70 * NS), VDD, 0.0)
    assert window.forced(time, low, low, LEVEL, 40 * NS) == 0
    assert window.forced(time, before, before, LEVEL, 40 * NS) == 0
    assert window.forced(time, after, low, LEVEL, 40 * NS) == 1
    assert window.forced(time, low, after, LEVEL, 40 * NS) == 1
    with pytest.raises(ValueError):
        window.forced(time, low, low, LEVEL, 300 * NS)
    with pytest.raises(ValueError):
        window.forced(time, low[:-1], low, LEVEL, 40 * NS)
    with pytest.raises(ValueError):
        window.forced(time, np.where(time > 50 * NS, np.nan, 0.0), low, LEVEL, 40 * NS)


@pytest.mark.parametrize("widths", [(8.35, 9.0), (9.0, 8.35)])
def test_narrowest_pulse(widths):
    rises = [5 * NS, 42 * NS, 62 * NS, 90 * NS]
    falls = [15 * NS, 42 * NS + widths[0] * NS, 62 * NS + widths[1] * NS]
    time, fwin = clock(rises, falls, 95 * NS)
    # the pulse before the release and the one cut by the end are left out
    assert window.narrowest_pulse(time, fwin, LEVEL, 30 * NS) == pytest.approx(8.35 * NS, abs=20e-12)


def test_narrowest_pulse_none():
    time = np.arange(100) * NS
    assert window.narrowest_pulse(time, np.zeros(100), LEVEL, 10 * NS) == 0.0


@pytest.mark.parametrize("sign", [1, -1])
def test_vctrl_change(sign):
    time = np.arange(0, 100.001 * NS, 10e-12)
    ripple = 0.002 * np.sin(2 * np.pi * time / PERIOD)
    vctrl = 0.55 + sign * 0.1 * time / (100 * NS) + ripple
    assert window.vctrl_change(time, vctrl, 4, PERIOD) == pytest.approx(sign * 0.08, abs=1e-4)
    with pytest.raises(ValueError, match="shorter"):
        window.vctrl_change(time, vctrl, 6, PERIOD)


def start_waves(shorter):
    """Waveforms of a forced start: tap 23 at 1.6 periods, fwin pulses of 8.3 ns from the third edge."""
    cycles = window.CYCLES
    stop = 14 * NS + cycles * PERIOD
    sent = [2 * NS + k * PERIOD for k in range(cycles + 1)]
    time, ph0 = clock(sent, [t + 10 * NS for t in sent[:-1]], stop)
    delay = window.target_delay(1.6)
    arrive = [t + delay for t in sent if t + delay < stop - 1 * NS]
    _, ph24 = clock(arrive, [t + 2 * NS for t in arrive], stop)
    _, ph23 = clock([t - delay / 24 for t in arrive], [t + 2 * NS - delay / 24 for t in arrive], stop)
    forced = [t + 0.3 * NS for t in sent[2:]]
    _, fwin = clock(forced, [t + 8.3 * NS for t in forced[:-1]] + [stop - 0.5 * NS], stop)
    _, long = clock([forced[0]], [], stop)
    ramp = np.clip((time - 14 * NS) / (cycles * PERIOD), 0, 1)
    vctrl = 0.5 + (0.1 if shorter else -0.1) * ramp
    data = {"time": time, "v(ph0)": ph0, "v(ph23)": ph23, "v(ph24)": ph24, "v(vctrl)": vctrl,
            "v(fwin)": fwin, "v(long)": long, "v(pfd_hold)": ph0, "v(xw.up)": ph0, "v(xw.dn)": ph0}
    return data, delay


@pytest.mark.parametrize("shorter", [True, False])
def test_case_figures(shorter):
    data, delay = start_waves(shorter)
    found = window.case_figures(data, VDD, delay, 1.6, 25 * NS)
    assert found["forced"] == 1
    assert found["shorter"] == int(shorter)
    assert found["tap23"] == pytest.approx(1.6, abs=2e-3)
    assert found["fwin_ns"] == pytest.approx(8.3, abs=0.02)
    assert found["dvctrl_mv"] == pytest.approx(100 if shorter else -100, abs=0.5)


def test_case_figures_refuses_a_bad_start():
    data, delay = start_waves(True)
    with pytest.raises(ValueError, match="not 2.0"):
        window.case_figures(data, VDD, delay, 2.0, 25 * NS)
    del data["v(fwin)"]
    with pytest.raises(ValueError, match="lack"):
        window.case_figures(data, VDD, delay, 1.6, 25 * NS)


def test_case_figures_refuses_a_lost_edge():
    data, delay = start_waves(True)
    time = data["time"]
    data["v(ph24)"] = np.where(time > 40 * NS, 0.0, data["v(ph24)"])
    with pytest.raises(ValueError, match="lost"):
        window.case_figures(data, VDD, delay, 1.6, 25 * NS)


def test_line_delays_use_the_early_edge_and_source_stepping(tmp_path, monkeypatch):
    from weave import spice

    seen = []

    def fake_run(deck, folder, name):
        seen.append(deck)
        return "delay0 = 30e-9\ndelay1 = 20e-9\npump0 = 1e-5\npump1 = 2e-5\n", 1.0

    monkeypatch.setattr(spice, "run", fake_run)
    delay, _ = window.line_delays(tmp_path, "h", "n", VDD, 1, [0.4, 0.75], "delay1")
    assert list(delay) == [30e-9, 20e-9]
    assert "gminsteps=0" in seen[0] and "1.000000e-10 0 3.500000e-10 1.2" in seen[0]


def test_line_delays_fail_on_a_missing_delay(tmp_path, monkeypatch):
    from weave import spice

    monkeypatch.setattr(spice, "run", lambda deck, folder, name: ("delay0 = 30e-9\npump0 = 1e-5\npump1 = 2e-5\n", 1.0))
    with pytest.raises(spice.SimulationError):
        window.line_delays(tmp_path, "h", "n", VDD, 1, [0.4, 0.75], "delay1")


@pytest.mark.parametrize("change_mv, shorter", [(6, 1), (4, 0), (-6, 0), (-50, 0)])
def test_shorter_threshold_five_millivolts(change_mv, shorter):
    # the 2 mV of clock coupling must not count, a 6 mV rise must
    data, delay = start_waves(True)
    data["v(vctrl)"] = 0.5 + (data["v(vctrl)"] - 0.5) * change_mv / 100
    found = window.case_figures(data, VDD, delay, 1.6, 25 * NS)
    assert found["dvctrl_mv"] == pytest.approx(change_mv, abs=0.01)
    assert found["shorter"] == shorter


@pytest.mark.parametrize("shorter", [True, False])
def test_case_run_reports_shorter_for_a_forced_start(tmp_path, monkeypatch, shorter):
    data, delay = start_waves(shorter)
    monkeypatch.setattr(window, "case_deck", lambda *arguments: ("* deck", 25 * NS))
    monkeypatch.setattr(window.spice, "run", lambda deck, folder, name: ("", 1.0))
    monkeypatch.setattr(window.waves, "read_wrdata", lambda path: data)
    found = window.case_run(tmp_path, "h", "n", VDD, "1p6", 1.6, PERIOD, 2, 0.5)
    assert found["shorter_1p6"] == int(shorter)
    assert "forced_1p6" not in found
    assert found["dvctrl_mv_1p6"] == pytest.approx(100 if shorter else -100, abs=0.5)
    assert set(window.FORCED) == {"1p6", "2p0"}


@pytest.mark.parametrize("case", ["0p9", "1p1"])
@pytest.mark.parametrize("forced, shorter", [(1, 0), (0, 1)])
def test_case_run_reports_forced_for_a_free_start(tmp_path, monkeypatch, case, forced, shorter):
    found = {"forced": forced, "shorter": shorter, "tap23": 0.9, "fwin_ns": 0.0, "dvctrl_mv": -3.0}
    monkeypatch.setattr(window, "case_deck", lambda *arguments: ("* deck", 25 * NS))
    monkeypatch.setattr(window.spice, "run", lambda deck, folder, name: ("", 1.0))
    monkeypatch.setattr(window.waves, "read_wrdata", lambda path: {})
    monkeypatch.setattr(window, "case_figures", lambda *arguments: found)
    figures = window.case_run(tmp_path, "h", "n", VDD, case, window.CASES[case], PERIOD, 1, 0.5)
    assert figures[f"forced_{case}"] == forced
    assert f"shorter_{case}" not in figures
    assert figures[f"dvctrl_mv_{case}"] == -3.0
    assert {"0p9", "1p1"} == set(window.CASES) - set(window.FORCED)
