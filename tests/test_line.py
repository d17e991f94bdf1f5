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
