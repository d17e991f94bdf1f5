import numpy as np
import pytest

from weave import line, spice

NS = 1e-9


# band edges

SLOW = np.array([40.0, 28.0, 19.5, 13.5]) * NS
FAST = np.array([21.0, 14.5, 10.0, 7.0]) * NS


def test_band_edges_known():
    bands = line.band_figures(SLOW, FAST)
    assert bands["fmin"][0] == pytest.approx(25e6)
    assert bands["fmax"][3] == pytest.approx(1 / (7 * NS))
    assert bands["span"][0] == pytest.approx(40 / 21)
    assert bands["overlap"][0] == pytest.approx(100 * (28 / 21 - 1))


def test_worst_overlap_first_and_last():
    low_first = line.band_figures([40e-9, 25e-9, 19.5e-9, 13.5e-9], FAST)
    assert low_first["overlap_min"] == pytest.approx(100 * (25 / 21 - 1))
    low_last = line.band_figures([40e-9, 28e-9, 19.5e-9, 10.5e-9], FAST)
    assert low_last["overlap_min"] == pytest.approx(100 * (10.5 / 10 - 1))


def test_gap_between_bands_is_negative():
    bands = line.band_figures([40e-9, 15e-9, 10e-9, 8e-9], [21e-9, 12e-9, 8.5e-9, 6e-9])
    assert bands["overlap"][0] == pytest.approx(100 * (15 / 21 - 1))
    assert bands["overlap_min"] < 0


def test_band_edges_swapped_fail():
    with pytest.raises(ValueError):
        line.band_figures(FAST, SLOW)


@pytest.mark.parametrize("bad", [[40e-9, 28e-9, 19.5e-9], [40e-9, np.nan, 19.5e-9, 13.5e-9], "garbage"])
def test_band_edges_garbled_fail(bad):
    with pytest.raises(ValueError):
        line.band_figures(bad, FAST)


# loop gain

def test_slope_and_gain_known():
    slope = line.gain_slope(30e-9, 28.5e-9, 0.03)
    assert slope == pytest.approx(50e-9)
    assert line.loop_gain(20e-6, slope) == pytest.approx(20e-6 * 50e-9 / 4.064e-12)


def test_slope_with_wrong_sign_fails():
    with pytest.raises(ValueError):
        line.gain_slope(28.5e-9, 30e-9, 0.03)


@pytest.mark.parametrize("pump", [0.0, -20e-6, np.nan])
def test_gain_needs_positive_pump(pump):
    with pytest.raises(ValueError):
        line.loop_gain(pump, 50e-9)


# ph24 high time

def test_lowest_share_either_order():
    assert line.lowest_share([[0.49, 0.41], [0.48, 0.47]]) == pytest.approx(0.41)
    assert line.lowest_share([[0.48, 0.47], [0.41, 0.49]]) == pytest.approx(0.41)


@pytest.mark.parametrize("bad", [[], [[0.49, np.nan]], [[0.49, 1.2]], [[0.0, 0.4]]])
def test_lowest_share_garbled_fails(bad):
    with pytest.raises(ValueError):
        line.lowest_share(bad)


# deck pieces

def test_every_tap_loaded_like_the_macro():
    text = line.tap_loads()
    for tap in range(25):
        assert f"cwire{tap} ph{tap} 0 " in text
        assert f"xload{tap}_0 ph{tap} " in text
    assert text.count("rx_pfd\n") == 1 + 3
    assert "xload0_3 ph0" in text and "xload0_4" not in text


def test_pulse_source_is_fifty_percent():
    text = line.pulse_source(40e-9, 1.2)
    fields = text.split("pulse(")[1].split(")")[0].split()
    rise, width, period = float(fields[3]), float(fields[5]), float(fields[6])
    assert period == pytest.approx(40e-9)
    assert width + rise == pytest.approx(20e-9)
    assert "1k" in text


def test_bad_vctrls_fail():
    with pytest.raises(ValueError):
        line.delays("unused", "none.inc", "none.spice", 1.2, 0, [], "empty")


def test_missing_header_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        line.delays(tmp_path, tmp_path / "missing.inc", tmp_path / "missing.spice", 1.2, 0, [0.5], "missing")


def test_high_shares_need_points():
    with pytest.raises(ValueError):
        line.high_shares("unused", "none.inc", "none.spice", 1.2, 0, [], "empty")


def test_sweep_tap_must_divide_the_line():
    with pytest.raises(ValueError):
        line.sweep("unused", "none.inc", "none.spice", 1.2, 0, [0.5], "odd", tap=7)


@pytest.mark.parametrize("ops", [[np.nan], ["garbage"]])
def test_sweep_garbled_ops_fail(ops):
    with pytest.raises(ValueError):
        line.sweep("unused", "none.inc", "none.spice", 1.2, 0, [0.5], "ops", ops=ops)


def test_sweep_deck_keeps_only_measured_vectors(tmp_path, monkeypatch):
    decks_seen = []

    def fake_run(deck, folder, name):
        decks_seen.append(deck)
        return "delay0 = 2e-8\ndelay1 = 1.5e-8\npump0 = 1e-5\npump1 = 2e-5\npump2 = 2.1e-5\n", 1.0

    monkeypatch.setattr(spice, "run", fake_run)
    delay, pump, _ = line.sweep(tmp_path, "h", "n", 1.2, 1, [0.4, 0.7], "s", ops=[0.73])
    assert list(delay) == [2e-8, 1.5e-8] and list(pump) == [1e-5, 2e-5, 2.1e-5]
    lines = decks_seen[0].splitlines()
    # delete all drops a save, so every run sets its own
    assert lines.count("save v(ph0) v(ph6) vicp#branch") == 2 and lines.count("save vicp#branch") == 1
    assert lines.index("op") > lines.index("alter vctl dc = 0.73000")


def test_sweep_missing_op_current_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: ("delay0 = 2e-8\npump0 = 1e-5\n", 1.0))
    with pytest.raises(spice.SimulationError):
        line.sweep(tmp_path, "h", "n", 1.2, 1, [0.4], "s", ops=[0.73])


@pytest.mark.parametrize("printed", [
    "share0 = 0.47\npower0 = 0.001\nshare1 = 0.44\npower1 = 0.002\n",
    "share1 = 0.44\npower1 = 0.002\nshare0 = 0.47\npower0 = 0.001\n",
])
def test_high_shares_read_in_point_order(tmp_path, monkeypatch, printed):
    decks_seen = []

    def fake_run(deck, folder, name):
        decks_seen.append(deck)
        return printed, 1.0

    monkeypatch.setattr(spice, "run", fake_run)
    share, power, _ = line.high_shares(tmp_path, "h", "n", 1.2, 1, [(0.45, 40 * NS), (0.75, 20 * NS)], "high")
    assert list(share) == [0.47, 0.44] and list(power) == [1e-3, 2e-3]
    lines = decks_seen[0].splitlines()
    # the high time runs from ph24's first rise to its first fall, over each point's own period
    assert "meas tran rises when v(ph24)=0.6000 rise=1" in lines
    assert "meas tran falls when v(ph24)=0.6000 fall=1" in lines
    assert [line_ for line_ in lines if line_.startswith("let share")] == [
        "let share = (falls - rises) / 4.000000e-08", "let share = (falls - rises) / 2.000000e-08"]


@pytest.mark.parametrize("printed", [
    "share0 = 0.47\npower0 = 0.001\n",
    "share0 = -0.47\npower0 = 0.001\nshare1 = 0.44\npower1 = 0.002\n",
    "share0 = nan\npower0 = 0.001\nshare1 = 0.44\npower1 = 0.002\n",
    "share0 = 0.47\npower0 = 0\nshare1 = 0.44\npower1 = 0.002\n",
])
def test_high_shares_garbled_output_fails(tmp_path, monkeypatch, printed):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: (printed, 1.0))
    with pytest.raises(spice.SimulationError):
        line.high_shares(tmp_path, "h", "n", 1.2, 1, [(0.45, 40 * NS), (0.75, 20 * NS)], "high")


# V-to-I slope above v_hi

def test_vti_slopes_known():
    slopes, ratio = line.vti_slopes([0.72, 0.75, 0.78], [90e-6, 96e-6, 99e-6])
    assert slopes == pytest.approx([200e-6, 100e-6])
    assert ratio == pytest.approx(0.5)


def test_vti_ratio_is_upper_over_lower():
    _, steep_below = line.vti_slopes([0.72, 0.75, 0.78], [90e-6, 99e-6, 102e-6])
    _, steep_above = line.vti_slopes([0.72, 0.75, 0.78], [90e-6, 93e-6, 102e-6])
    assert steep_below == pytest.approx(1 / 3)
    assert steep_above == pytest.approx(3.0)


def test_vti_collapse_shows_as_small_ratio():
    _, ratio = line.vti_slopes([0.72, 0.75, 0.78], [90e-6, 96e-6, 96.1e-6])
    assert ratio < 0.05


@pytest.mark.parametrize("volts, amps", [
    ([0.72, 0.75], [90e-6, 96e-6]),
    ([0.72, 0.75, 0.78], [90e-6, 96e-6]),
    ([0.75, 0.72, 0.78], [90e-6, 96e-6, 99e-6]),
    ([0.72, 0.75, 0.78], [90e-6, float("nan"), 99e-6]),
    ([0.72, 0.75, 0.78], [96e-6, 90e-6, 99e-6]),
])
def test_vti_garbled_input_fails(volts, amps):
    with pytest.raises(ValueError):
        line.vti_slopes(volts, amps)


# source stepping first, gmin stepping where it fails

DECK = "* t\n.option method=trap\n.control\nop\n.endc\n"


def test_source_first_sets_gminsteps(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: (seen.append(deck), ("x = 1\n", 2.0))[1])
    assert line.run_source_first(DECK, tmp_path, "d") == ("x = 1\n", 2.0)
    assert seen == ["* t\n.option method=trap\n.option gminsteps=0\n.control\nop\nrusage traniter tranpoints\n.endc\n"]


def test_source_first_falls_back_on_a_failed_operating_point(tmp_path, monkeypatch):
    seen = []

    def fake_run(deck, folder, name):
        seen.append(deck)
        if line.SOURCE_FIRST in deck:
            (tmp_path / "d.log").write_text("failed")
            raise spice.SimulationError("op", "Error: Transient op failed, timestep too small", 3.0)
        return "x = 1\n", 2.0

    monkeypatch.setattr(spice, "run", fake_run)
    assert line.run_source_first(DECK, tmp_path, "d") == ("x = 1\n", 5.0)
    assert seen[1] == DECK.replace(".endc", "rusage traniter tranpoints\n.endc")
    assert (tmp_path / "d.source.log").read_text() == "failed"


def test_source_first_keeps_other_failures(tmp_path, monkeypatch):
    def fake_run(deck, folder, name):
        raise spice.SimulationError("crash", "Error: unknown subckt", 1.0)

    monkeypatch.setattr(spice, "run", fake_run)
    with pytest.raises(spice.SimulationError, match="crash"):
        line.run_source_first(DECK, tmp_path, "d")


def test_source_first_needs_the_trap_option(tmp_path):
    with pytest.raises(ValueError):
        line.run_source_first("* t\n.control\nop\n.endc\n", tmp_path, "d")


def test_sweep_edge_moves_the_reference(tmp_path, monkeypatch):
    seen = []

    def fake_run(deck, folder, name):
        seen.append(deck)
        return "delay0 = 2e-8\npump0 = 1e-5\n", 1.0

    monkeypatch.setattr(spice, "run", fake_run)
    line.sweep(tmp_path, "h", "n", 1.2, 1, [0.4], "s", edge=0.1e-9, source_first=True)
    source = next(row for row in seen[0].splitlines() if row.startswith("vref "))
    assert "1.000000e-10 0 3.500000e-10 1.2" in source
    assert line.SOURCE_FIRST in seen[0]


# one band of the bench

def test_band_run_reads_the_vti_from_the_sweep(tmp_path, monkeypatch):
    decks_seen = []

    def fake_run(deck, folder, name):
        decks_seen.append((name, deck))
        if name.startswith("delay"):
            return ("delay0 = 40e-9\ndelay1 = 38e-9\ndelay2 = 26e-9\ndelay3 = 25e-9\n"
                    "pump0 = 10e-6\npump1 = 11e-6\npump2 = 24e-6\npump3 = 26e-6\npump4 = 27e-6\n"), 1.0
        return "share0 = 0.49\npower0 = 1e-3\nshare1 = 0.51\npower1 = 2e-3\n", 1.0

    monkeypatch.setattr(spice, "run", fake_run)
    grid = [0.4, 0.43, 0.72, 0.75]
    delay, pump, share, power, extra, currents = line.band_run(tmp_path, "h", "n", 1.2, 2, grid)
    assert list(currents) == [24e-6, 26e-6, 27e-6]
    assert list(pump) == [10e-6, 11e-6, 24e-6, 26e-6] and extra.size == 0
    sweep_deck = decks_seen[0][1].splitlines()
    assert sweep_deck.count("op") == 1 and "alter vctl dc = 0.78000" in sweep_deck
    assert "alter vctl dc = 0.72000" in sweep_deck and sweep_deck.count("alter vctl dc = 0.72000") == 1
    high_deck = decks_seen[1][1]
    assert "4.000000e-08" in high_deck and "2.500000e-08" in high_deck


def test_band_run_needs_the_inward_point_below_v_hi(tmp_path):
    with pytest.raises(ValueError):
        line.band_run(tmp_path, "h", "n", 1.2, 2, [0.4, 0.43, 0.70, 0.75])


# row figures of the whole bench from canned band runs

def _bench_figures(monkeypatch, capsys, tmp_path, powers, shares):
    inward_slow = SLOW * 0.95
    inward_fast = FAST * 1.05

    def fake_band_run(folder, header, netlist, vdd, band, grid, extra=()):
        delay = np.array([SLOW[band], inward_slow[band], inward_fast[band], FAST[band]])
        pump = np.array([20e-6, 21e-6, 22e-6, 23e-6])
        extra_delay = np.array([30 * NS]) if extra else np.array([])
        return delay, pump, np.array(shares[band]), np.array(powers[band]), extra_delay, np.array([30e-6, 33e-6, 35e-6])

    monkeypatch.setattr(line, "band_run", fake_band_run)
    monkeypatch.setattr(spice, "header_and_netlist", lambda: ("h", "n"))
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_VDD", "1.2")):
        monkeypatch.setenv(name, value)
    line.main()
    printed = {}
    for row in capsys.readouterr().out.splitlines():
        name, value = row.split(" = ")
        printed[name] = float(value)
    return printed


RISING_POWERS = [(1e-3, 2e-3), (1.5e-3, 2.5e-3), (2e-3, 3e-3), (2.5e-3, 3.5e-3)]
RISING_SHARES = [(0.49, 0.47), (0.48, 0.46), (0.47, 0.45), (0.46, 0.44)]


@pytest.mark.parametrize("order", [1, -1])
def test_bench_row_figures_known(monkeypatch, capsys, tmp_path, order):
    printed = _bench_figures(monkeypatch, capsys, tmp_path, RISING_POWERS[::order], RISING_SHARES[::order])
    assert printed["fmin_mhz"] == pytest.approx(25.0, rel=1e-5)
    assert printed["fmax_mhz"] == pytest.approx(1e3 / 7, rel=1e-5)
    assert printed["fmin_inward_mhz"] == pytest.approx(1e3 / 38, rel=1e-5)
    assert printed["fmax_inward_mhz"] == pytest.approx(1e3 / 7.35, rel=1e-5)
    assert printed["overlap_min_pct"] == pytest.approx(100 * (28 / 21 - 1), rel=1e-5)
    assert printed["overlap_inward_min_pct"] == pytest.approx(100 * (0.95 * 28 / (1.05 * 21) - 1), rel=1e-5)
    assert printed["power_max_mw"] == pytest.approx(3.5, rel=1e-5)
    assert printed["ph24_high_min_pct"] == pytest.approx(44, rel=1e-5)
    assert printed["fmin_b3_mhz"] == pytest.approx(1e3 / 13.5, rel=1e-5)
    assert printed["fmax_b0_mhz"] == pytest.approx(1e3 / 21, rel=1e-5)
    assert printed["delay_fixed_b1_ns"] == pytest.approx(30, rel=1e-5)


def test_bench_fails_on_a_band_without_its_delays(monkeypatch, capsys, tmp_path):
    def short_band_run(folder, header, netlist, vdd, band, grid, extra=()):
        return (np.array([SLOW[band], FAST[band]]), np.full(4, 20e-6), np.array([0.5, 0.5]), np.array([1e-3, 1e-3]),
                np.array([30 * NS]), np.array([30e-6, 33e-6, 35e-6]))

    monkeypatch.setattr(line, "band_run", short_band_run)
    monkeypatch.setattr(spice, "header_and_netlist", lambda: ("h", "n"))
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_VDD", "1.2")):
        monkeypatch.setenv(name, value)
    with pytest.raises((ValueError, IndexError)):
        line.main()


# source-stepped sweep
LINE_LOG = "delay0 = 5.2866E-08\npump0 = 1.0032E-05\ndelay1 = 1.3584E-08\npump1 = 6.1992E-05\n"


def test_source_first_sweep_known_answer(monkeypatch, tmp_path):
    seen = []

    def fake_run(deck, folder, name, minutes=60):
        seen.append(deck)
        return LINE_LOG, 83.0

    monkeypatch.setattr(spice, "run", fake_run)
    delay, pump, cpu = line.sweep(tmp_path, "h", "n", 1.2, 1, [0.325, 1.2], "line1", source_first=True)
    assert list(delay) == [5.2866e-8, 1.3584e-8] and list(pump) == [1.0032e-5, 6.1992e-5] and cpu == 83.0
    lines = seen[0].splitlines()
    assert ".option gminsteps=0" in lines and ".option noopiter rshunt=1e12" in lines
    assert "xline ref_clk ph0 " in seen[0] and " ph24 vctrl vdd 0 icp vddl 0 line" in seen[0]
    # each point its own run, delete all dropping the save, and the delay taken to ph6 four times over
    assert lines.count("save v(ph0) v(ph6) vicp#branch") == 2 and lines.count("delete all") == 2
    assert lines.index("alter vctl dc = 0.32500") < lines.index("alter vctl dc = 1.20000")
    assert "stop when v(ph6) > 1.0800" in lines and "let delay = (last - first) * 4" in lines


@pytest.mark.parametrize("log", [LINE_LOG.replace("delay1 = 1.3584E-08", "delay1 = -1.3584E-08"),
                                 LINE_LOG.replace("pump0 = 1.0032E-05", "pump0 = 0"),
                                 LINE_LOG.replace("delay1 = 1.3584E-08\n", ""),
                                 LINE_LOG.replace("pump1 = 6.1992E-05", "pump1 = nan"),
                                 ""])
def test_source_first_sweep_bad_log_fails(monkeypatch, tmp_path, log):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name, minutes=60: (log, 1.0))
    with pytest.raises(spice.SimulationError):
        line.sweep(tmp_path, "h", "n", 1.2, 1, [0.325, 1.2], "line1", source_first=True)


@pytest.mark.parametrize("vctrls", [[], [0.4, float("nan")], [[0.4, 0.5]]])
def test_source_first_sweep_bad_points(vctrls):
    with pytest.raises(ValueError):
        line.sweep("unused", "h", "n", 1.2, 1, vctrls, "line1", source_first=True)


def test_driver_included_only_when_named(monkeypatch):
    reference = "vref ref_in 0 0"
    monkeypatch.delenv("APUS_LINE_DRIVER", raising=False)
    plain = line.line_deck("* t", "h.spice", "n.spice", 1.2, 1, reference)
    assert "refrx.spice" not in plain
    monkeypatch.setenv("APUS_LINE_DRIVER", "cells/refrx.spice")
    deck = line.line_deck("* t", "h.spice", "n.spice", 1.2, 1, reference).splitlines()
    driver = [index for index, text in enumerate(deck) if text.endswith('cells/refrx.spice"')]
    netlist = deck.index('.include "n.spice"')
    assert len(driver) == 1 and driver[0] > netlist


def test_missing_driver_fails(monkeypatch):
    monkeypatch.setenv("APUS_LINE_DRIVER", "cells/nokit_refrx.spice")
    with pytest.raises(ValueError):
        line.line_deck("* t", "h.spice", "n.spice", 1.2, 1, "vref ref_in 0 0")
