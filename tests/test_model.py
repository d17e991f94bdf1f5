import json
import math
import threading
import time
from concurrent.futures import Future

import numpy as np
import pytest

from weave import model, model_bench, predict, spice

PS = 1e-12
NS = 1e-9
SPAN = 0.35 / math.log(1.9)  # V per e-fold of delay, a 1.9:1 band between v_lo and v_hi


def natural_pfd(up, down, leakage, width=250 * PS, capacitance=4e-12, period=20e-9):
    """Gains and balance of a PFD deck for pump currents that act exactly as their DC values."""
    late, early = up / capacitance, down / capacitance
    offset = (up * width - down * width + leakage * period) / capacitance
    balance = -offset / (late if offset <= 0 else early)
    return {"gain_late": late, "gain_early": early, "balance": balance}


def synthetic(up_ratio=1.0, leakage=0.0, **changes):
    """Four bands 1.45 apart, log D linear in vctrl, pump current giving a = 0.26 everywhere."""
    line_vctrl = [0.0, 0.3, 0.4, 0.575, 0.75, 1.2]
    pump_vctrl = list(np.linspace(0.0, 1.2, 13))

    def delay(band, vctrl):
        return 20e-9 * 1.45 ** (3 - band) * math.exp(-(vctrl - 0.575) / SPAN)

    def current(band, vctrl):
        return 0.26 * 4e-12 * SPAN / delay(band, vctrl)

    fields = dict(corner="synthetic", vdd=1.2, line_vctrl=line_vctrl,
                  delay=[[delay(band, v) for v in line_vctrl] for band in range(4)], pump_vctrl=pump_vctrl,
                  i_up=[[up_ratio * current(band, v) for v in pump_vctrl] for band in range(4)],
                  i_dn=[[current(band, v) for v in pump_vctrl] for band in range(4)],
                  i_fwin=[[current(band, v) for v in pump_vctrl] for band in range(4)],
                  leakage=[[leakage] * len(pump_vctrl) for _ in range(4)], reset_width=250 * PS,
                  cap_vctrl=[0.0, 1.2], loop_cap=[4e-12, 4e-12],
                  v_lo=0.4, v_hi=0.75, vpre=0.7, vclamp=0.35, vclamph=0.8, preset_tau=30e-9,
                  sampler_delay=[20e-9, 40e-9], early=[-40 * PS, -40 * PS], late=[70 * PS, 70 * PS],
                  bias_lag=0.0, gain_band=3, gain_vctrl=0.575, gain_period=20e-9,
                  **natural_pfd(up_ratio * current(3, 0.575), current(3, 0.575), leakage))
    fields.update(changes)
    if not {"gain_late", "gain_early", "balance"} & set(changes):
        # the deck's figures from the tables as the model interpolates them
        dc = model.Params(**fields)
        up, down, leak = dc.pump_dc(dc.gain_band, dc.gain_vctrl)
        fields.update(natural_pfd(up, down, leak, dc.reset_width, dc.capacitance(dc.gain_vctrl), dc.gain_period))
    return model.Params(**fields)


def frozen(params, band, delay, fref, cycles=3):
    """A loop held at one delay with the PFD held and the forced pump off; returns the last flags."""
    loop = model.Loop(params, fref, band=band, vctrl=params.vctrl_for(band, delay))
    for _ in range(cycles):
        flags = loop.cycle(band, False, True, False)
    return loop, flags


# fit
def test_line_delay_and_gain_known_answers():
    params = synthetic()
    assert params.line_delay(3, 0.575) == pytest.approx(20e-9, rel=1e-6)
    assert params.line_delay(2, 0.575 + SPAN) == pytest.approx(20e-9 * 1.45 / math.e, rel=1e-3)
    assert params.k_dl(3, 0.6) == pytest.approx(params.line_delay(3, 0.6) / SPAN, rel=1e-3)
    assert params.loop_gain(1, 0.5) == pytest.approx(0.26, rel=1e-3)
    assert params.vctrl_for(3, 20e-9) == pytest.approx(0.575, abs=1e-6)


def test_k_dl_at_a_pair_is_their_secant():
    params = synthetic(line_vctrl=[0.3, 0.74, 0.76, 1.2],
                       delay=[[30e-9, 12e-9, 11.6e-9, 10e-9]] * 4)
    assert params.k_dl(0, 0.75) == pytest.approx(0.4e-9 / 0.02 * params.line_delay(0, 0.75) / 11.8e-9, rel=0.01)


def test_bandwidths_match_the_sampled_response():
    found = model.bandwidths(synthetic())
    assert len(found) == 8
    for value in found.values():
        assert value == pytest.approx(predict.bandwidth_fraction(0.26), rel=0.01)


def falling_cap(low=4e-12, high=2e-12, **changes):
    """Loop capacitance falling linearly from low at 0.4 V to high at 0.75 V, flat outside."""
    return synthetic(cap_vctrl=[0.4, 0.75], loop_cap=[low, high], **changes)


def test_loop_gain_uses_the_capacitance_at_vctrl():
    flat, falling = synthetic(), falling_cap()
    assert falling.capacitance(0.575) == pytest.approx(3e-12, rel=1e-6)
    assert falling.capacitance(0.2) == pytest.approx(4e-12, rel=1e-6)
    assert falling.capacitance(1.0) == pytest.approx(2e-12, rel=1e-6)
    assert falling.loop_gain(2, 0.4) == pytest.approx(flat.loop_gain(2, 0.4), rel=1e-3)
    assert falling.loop_gain(2, 0.75) == pytest.approx(2 * flat.loop_gain(2, 0.75), rel=1e-3)
    low = model.bandwidths(falling)[(1, "lo")]
    high = model.bandwidths(falling)[(1, "hi")]
    assert low == pytest.approx(predict.bandwidth_fraction(0.26), rel=0.01)
    assert high == pytest.approx(predict.bandwidth_fraction(0.52), rel=0.01)


@pytest.mark.parametrize("vctrl, capacitance", [(0.37, 4e-12), (0.76, 2e-12)])
def test_charge_integration_uses_the_capacitance_at_vctrl(vctrl, capacitance):
    # 1 uA for one 20 ns cycle with the PFD held: 20 fC on C
    params = falling_cap(leakage=1e-6)
    loop = model.Loop(params, 1 / 20e-9, band=3, vctrl=vctrl)
    loop.cycle(3, False, True, False)
    assert loop.vctrl - vctrl == pytest.approx(20e-15 / capacitance, rel=1e-3)


@pytest.mark.parametrize("vctrl, leakage, held", [(0.79, 2e-6, 0.8), (0.95, 0.0, 0.8), (0.36, -2e-6, 0.35),
                                                  (0.2, 0.0, 0.35)])
def test_vctrl_is_held_between_the_clamps(vctrl, leakage, held):
    # 2 uA for 20 ns on 2 or 4 pF would move vctrl 20 or 10 mV, past the clamp 10 mV away
    params = falling_cap(leakage=leakage)
    loop = model.Loop(params, 1 / 20e-9, band=3, vctrl=vctrl)
    loop.cycle(3, False, True, False)
    assert loop.vctrl == pytest.approx(held, abs=1e-12)


def test_high_clamp_follows_vclamph():
    params = falling_cap(leakage=2e-6, vclamph=0.78)
    loop = model.Loop(params, 1 / 20e-9, band=3, vctrl=0.77)
    loop.cycle(3, False, True, False)
    assert loop.vctrl == pytest.approx(0.78, abs=1e-12)


@pytest.mark.parametrize("vclamph", [0.75, 0.7, 1.2, 1.3])
def test_vclamph_out_of_order_fails(vclamph):
    with pytest.raises(ValueError, match="out of order"):
        synthetic(vclamph=vclamph)


def test_fit_without_vclamph_fails(tmp_path):
    synthetic().save(tmp_path / "fit.json")
    data = json.loads((tmp_path / "fit.json").read_text())
    del data["vclamph"]
    (tmp_path / "old.json").write_text(json.dumps(data))
    with pytest.raises(TypeError, match="vclamph"):
        model.Params.load(tmp_path / "old.json")


def test_pump_noise_follows_the_capacitance_at_the_noise_point():
    flat, halved = noisy(own=1e-40), noisy(own=1e-40, cap=2e-12)
    frequency = np.array([1e4, 1e5])
    ratio = model.output_spectrum(halved, 50e6, frequency)["pump"] / model.output_spectrum(flat, 50e6, frequency)["pump"]
    a_flat, a_halved = flat.loop_gain(3, 0.575), halved.loop_gain(3, 0.575)
    z = np.exp(2j * np.pi * frequency / 50e6)
    expected = 4 * np.abs(z - 1 + a_flat) ** 2 / np.abs(z - 1 + a_halved) ** 2
    np.testing.assert_allclose(ratio, expected, rtol=1e-6)


def test_line_fit_matches_params():
    params = synthetic(line_vctrl=[0.3, 0.4, 0.45, 0.6, 1.2],
                       delay=[[70e-9, 40e-9, 31e-9, 22e-9, 9e-9], [50e-9, 30e-9, 24e-9, 16e-9, 7e-9],
                              [36e-9, 22e-9, 18e-9, 12e-9, 5e-9], [26e-9, 16e-9, 13e-9, 9e-9, 4e-9]])
    fit = model.LineFit(params.vdd, params.line_vctrl, params.delay)
    for band in range(4):
        for vctrl in (0.0, 0.35, 0.4004, 0.52, 1.2, 1.5):
            assert fit.line_delay(band, vctrl) == params.line_delay(band, vctrl)
        for delay in (3e-9, 20e-9, 33e-9, 90e-9):
            assert fit.vctrl_for(band, delay) == params.vctrl_for(band, delay)


class Levels:
    def __init__(self, levels):
        self.levels = levels

    def vctrl_for(self, band, delay):
        return self.levels[band]


def test_lock_point_nearest_the_window_middle_both_orders():
    assert model_bench.lock_point(Levels([0.9, 0.6, 0.52, 0.3]), 0.4, 0.75, 50e6) == (1, 0.6)
    assert model_bench.lock_point(Levels([0.3, 0.52, 0.6, 0.9]), 0.4, 0.75, 50e6) == (2, 0.6)
    band, vctrl = model_bench.lock_point(synthetic(), 0.4, 0.75, 50e6)
    assert band == 3 and vctrl == pytest.approx(0.575, abs=1e-6)


def fake_blocks(monkeypatch, events):
    """Block measurements that sleep briefly and return synthetic values, noting when each starts and ends."""
    lock = threading.Lock()
    running = []
    frequency = list(np.logspace(3, 10, 36))
    shape = synthetic()

    def timed(name, result, seconds=0.02):
        with lock:
            running.append(name)
            events.append(("start", name, len(running)))
        time.sleep(seconds)
        with lock:
            running.remove(name)
            events.append(("end", name, len(running)))
        return result, 1.0

    def sweep(folder, header, netlist, vdd, band, vctrls, name, source_first=False):
        assert source_first, "bench model's line sweeps start from source stepping"
        delays, cpu = timed(name, np.array([shape.line_delay(band, vctrl) for vctrl in vctrls]), 0.05)
        return delays, 15e-6 + 60e-6 * (np.asarray(vctrls) - 0.3), cpu

    def pumps(folder, header, netlist, vdd, band, vctrls, level, name):
        current = np.full(len(vctrls), 20e-6)
        return timed(name, {"i_up": current, "i_dn": current, "i_fwin": current, "leakage": 0 * current})

    def kicks(folder, header, netlist, vdd, band, vctrl, delay, paths, name, flat):
        events.append(("lock point", band, vctrl, delay))
        offsets = np.linspace(-1e-9, 0.5e-9, 10)
        responses, cpu = timed(name, [np.full(10, 2e4), np.full(10, 1e4)], 1.0)
        return offsets, responses, cpu

    def running_line(folder, header, netlist, vdd, band, vctrl, period, step, name):
        # a 2 ns lag seen by edges launched 0.5 ns before the step and 19.5, 39.5 and 59.5 ns after it
        starts = np.array([-0.5, 19.5, 39.5, 59.5]) * 1e-9
        shares = [predict.seen_fraction(2e-9, start, 20e-9) for start in starts[:-1]]
        lagged = 20e-9 - 300 * PS * np.array([0.0, *shares, 1.0])
        # the edge after the 0.5 ns longer gap runs 45 ps short
        (point, starts, lagged), cpu = timed(name, ({"delay": 20e-9, "spaced_delay": 20e-9 - 45 * PS}, starts, lagged))
        return point, starts, lagged, cpu

    def gain(folder, header, netlist, vdd, vctrl, ladder, period, step, line_icp, name):
        events.append(("gain", vctrl, model_bench.blocks.line_sink(*line_icp, vctrl)))
        return timed(name, tuple(natural_pfd(20e-6, 20e-6, 0.0).values()))

    def sampler(folder, header, netlist, vdd, sink, vctrl, name):
        events.append(("sampler", vctrl, sink))
        # thresholds that tell the two lock points apart
        return timed(name, {"early": -vctrl * 1e-10, "late": vctrl * 2e-10, "current": 5e-6})

    def loop_capacitance(folder, header, netlist, vdd, band, vctrls, name, stepped=False):
        assert stepped
        return timed(name, np.full(len(vctrls), 4e-12))

    def stage(folder, header, netlist, vdd, band, vctrl, path, name, flat):
        return timed(name, {"frequency": frequency, "own": [1e-24] * 36, "bias": [0.0] * 36})

    levels = {"vclamp": 0.35, "v_lo": 0.4, "vpre": 0.7, "v_hi": 0.75, "vclamph": 0.8}
    for target, function in [
            ("comparator_levels", lambda *args: timed(args[-1], levels)),
            ("pump_currents", pumps),
            ("loop_capacitance", loop_capacitance),
            ("reset_width", lambda *args: timed(args[-1], 250 * PS)),
            ("sampler_thresholds", sampler),
            ("preset_settling", lambda *args: timed(args[-1], 30e-9)),
            ("impulse_sensitivity", kicks),
            ("stage_noise", stage),
            ("pump_noise", lambda *args: timed(args[-1], {"frequency": frequency, "pump": [1e-24] * 36})),
            ("receiver_jitter", lambda *args: timed(args[-1], 2 * PS)),
            ("running_line", running_line),
            ("pump_gain", gain)]:
        monkeypatch.setattr(model_bench.blocks, target, function)
    monkeypatch.setattr(model_bench.line, "sweep", sweep)
    monkeypatch.setattr(model_bench.blocks, "starved_nodes", lambda text: ["xa.st", "xb.st"])
    monkeypatch.setattr(model_bench.blocks, "flat_line", lambda text: False)


def test_measure_starts_the_kicks_once_the_line_is_measured(monkeypatch, tmp_path):
    events = []
    fake_blocks(monkeypatch, events)
    (tmp_path / "cells.spice").write_text("* cells\n")
    params, _, window = model_bench.measure(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.2, "tt")

    order = [event[:2] for event in events]
    starts = [name for kind, name in order if kind == "start"]
    lines = {f"line{band}" for band in range(4)}
    assert max(event[2] for event in events if event[0] == "start") == model_bench.WORKERS == 4
    assert starts[:2] == ["levels", "reset"] and set(starts[2:6]) == lines
    assert order.index(("end", "levels")) < min(order.index(("start", name)) for name in lines)
    assert starts.index("kicks") < starts.index("bias_lag") < starts.index("pump_gain") < starts.index("pump0")
    # neighbours in the queue can start in either order, so these compare decks two apart
    assert starts.index("pump_gain_25mhz") < starts.index("sampler_25mhz") < starts.index("pump1")
    assert starts.index("sampler_50mhz") < starts.index("pump0")
    assert max(order.index(("end", f"line{band}")) for band in range(4)) < order.index(("start", "kicks"))
    assert order.index(("end", "preset")) < order.index(("end", "kicks"))
    assert len(starts) == len(set(starts)) == 22 and all(("end", name) in order for name in starts)

    lock_point = next(event for event in events if event[0] == "lock point")
    assert lock_point[1] == 3 and lock_point[2] == pytest.approx(0.575, abs=1e-3) and lock_point[3] == 20e-9
    assert params.noise["band"] == 3 and params.noise["vctrl"] == lock_point[2]
    assert [node["node"] for node in params.noise["nodes"]] == ["xa.st", "xb.st"]
    assert [node["isf_mean"] for node in params.noise["nodes"]] == pytest.approx([3e-5, 1.5e-5])
    assert params.edge_jitter > 0 and params.reset_width == 250 * PS and params.preset_tau == 30e-9
    assert params.bias_lag == pytest.approx(2e-9, rel=1e-3)
    assert params.spacing_gain == pytest.approx(0.09, rel=1e-6)
    assert (params.gain_band, params.gain_vctrl, params.gain_period) == (3, lock_point[2], 20e-9)
    gain = next(event for event in events if event[0] == "gain")
    assert gain[1] == lock_point[2] and gain[2] == pytest.approx((15e-6 + 60e-6 * (lock_point[2] - 0.3), 60e-6))

    # the sampler at the 50 and 25 MHz lock points, on the line's draw there, in the fit by D
    slow_band, slow_vctrl = model_bench.lock_point(synthetic(), 0.4, 0.75, 25e6)
    samplers = [event for event in events if event[0] == "sampler"]
    assert [event[1] for event in samplers] == pytest.approx([lock_point[2], slow_vctrl])
    assert samplers[1][2] == pytest.approx((15e-6 + 60e-6 * (slow_vctrl - 0.3), 60e-6))
    assert params.sampler_delay == pytest.approx([20e-9, 40e-9], rel=1e-3)
    assert params.early == pytest.approx([-lock_point[2] * 1e-10, -slow_vctrl * 1e-10])
    assert params.late == pytest.approx([lock_point[2] * 2e-10, slow_vctrl * 2e-10])
    assert [(row["fref"], row["band"], row["period"]) for row in window] == [(50e6, 3, 20e-9), (25e6, slow_band, 40e-9)]
    assert [row["vctrl"] for row in window] == pytest.approx([lock_point[2], slow_vctrl])
    assert all(row["balance"] == params.balance for row in window)


def test_measure_fails_with_a_failed_kick_run(monkeypatch, tmp_path):
    fake_blocks(monkeypatch, [])

    def broken(*args, **kwargs):
        raise spice.SimulationError("kicks: ngspice exited 1")

    monkeypatch.setattr(model_bench.blocks, "impulse_sensitivity", broken)
    (tmp_path / "cells.spice").write_text("* cells\n")
    with pytest.raises(spice.SimulationError, match="kicks"):
        model_bench.measure(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.2, "tt")


def test_noise_on_two_frequency_grids_fails():
    runs = {}
    for name, result in [("kicks", (np.linspace(-1e-9, 0.5e-9, 10), [np.full(10, 1e4)], 1.0)),
                         ("pump", ({"frequency": [1e3, 1e4], "pump": [1e-24] * 2}, 1.0)), ("receiver", (2 * PS, 1.0))]:
        runs[name] = Future()
        runs[name].set_result(result)
    runs["stages"] = [Future()]
    runs["stages"][0].set_result(({"frequency": [1e3, 1e5], "own": [1e-24] * 2, "bias": [0.0] * 2}, 1.0))
    with pytest.raises(ValueError, match="frequency grids"):
        model_bench.noise_sources(runs, ["xa.st"], 3, 0.575, 50e6)


def test_capacitance_points_cover_the_window_and_beyond():
    points = model_bench.capacitance_points({"vclamp": 0.35, "v_lo": 0.4, "v_hi": 0.75, "vclamph": 0.8}, 1.2)
    assert points[0] == pytest.approx(0.375) and points[-1] == pytest.approx(0.775)
    assert len(points) == 9 and np.all(np.diff(points) > 0)
    assert np.sum((points >= 0.4) & (points <= 0.75)) == 7
    with pytest.raises(ValueError):
        model_bench.capacitance_points({"vclamp": 0.39, "v_lo": 0.4, "v_hi": 0.75, "vclamph": 0.8}, 1.2)
    with pytest.raises(ValueError):
        model_bench.capacitance_points({"vclamp": 0.35, "v_lo": 0.4, "v_hi": 0.75, "vclamph": 0.77}, 1.2)


LEVELS_TT = {"vclamp": 0.325, "v_lo": 0.4, "vpre": 0.7, "v_hi": 0.75, "vclamph": 0.8}


def test_pump_points_stay_clear_of_both_clamps():
    points = np.array(model_bench.pump_points(LEVELS_TT, 1.2))
    assert points[0] == pytest.approx(0.35) and points[-1] == pytest.approx(0.775)
    assert len(points) == 18 and np.allclose(np.diff(points), 0.025)
    lower = np.array(model_bench.pump_points({**LEVELS_TT, "vclamph": 0.79}, 1.2))
    assert lower[-1] == pytest.approx(0.75)


def test_line_points_follow_the_line_past_v_hi():
    points = model_bench.line_points(LEVELS_TT, 1.2)
    assert points == pytest.approx([0.325, 0.39, 0.41, 0.575, 0.74, 0.76, 0.78, 0.81, 1.005, 1.2])
    assert np.all(np.diff(points) > 0)
    with pytest.raises(ValueError):
        model_bench.line_points({**LEVELS_TT, "vclamph": 0.765}, 1.2)
    with pytest.raises(ValueError):
        model_bench.line_points({**LEVELS_TT, "vclamph": 1.195}, 1.2)
    with pytest.raises(ValueError):
        model_bench.line_points({**LEVELS_TT, "vclamph": 1.145}, 1.2)


def test_save_and_load(tmp_path):
    params = synthetic()
    params.save(tmp_path / "fit.json", comment="generated for a test")
    again = model.Params.load(tmp_path / "fit.json")
    assert again.line_delay(1, 0.5) == params.line_delay(1, 0.5)
    assert again.capacitance(0.5) == params.capacitance(0.5)
    assert json.loads((tmp_path / "fit.json").read_text())["comment"] == "generated for a test"


@pytest.mark.parametrize("changes", [
    {"delay": [[1e-8] * 6] * 4},
    {"delay": [[1e-8] * 5] * 4},
    {"i_up": [[float("nan")] * 13] * 4},
    {"i_dn": [[-1e-6] * 13] * 4},
    {"vpre": 0.8},
    {"early": 80 * PS},
    {"early": [80 * PS, 80 * PS]},
    {"late": [70 * PS, -60 * PS]},
    {"early": [-40 * PS]},
    {"early": [-40 * PS, float("nan")]},
    {"early": [-40 * PS, True]},
    {"sampler_delay": [20e-9]},
    {"sampler_delay": [40e-9, 20e-9]},
    {"sampler_delay": [20e-9, 20e-9]},
    {"sampler_delay": [0.0, 20e-9]},
    {"reset_width": 0.0},
    {"line_vctrl": [0.0, 0.3, 0.3, 0.575, 0.75, 1.2]},
    {"cap_vctrl": [0.75, 0.4], "loop_cap": [4e-12, 2e-12]},
    {"cap_vctrl": [0.4], "loop_cap": [4e-12]},
    {"cap_vctrl": [0.4, 0.75], "loop_cap": [4e-12]},
    {"cap_vctrl": [0.4, 0.75], "loop_cap": [4e-12, float("nan")]},
    {"cap_vctrl": [0.4, 0.75], "loop_cap": [4e-12, -2e-12]},
    {"cap_vctrl": [0.4, 0.75], "loop_cap": 4e-12},
])
def test_garbled_fit_fails(changes):
    with pytest.raises(ValueError):
        synthetic(**changes)


def test_load_of_a_file_missing_a_field_fails(tmp_path):
    data = json.loads(json.dumps(synthetic().__dict__, default=str))
    data = {key: value for key, value in data.items() if not key.startswith("_") and key != "loop_cap"}
    (tmp_path / "fit.json").write_text(json.dumps(data))
    with pytest.raises(TypeError):
        model.Params.load(tmp_path / "fit.json")


# loop
@pytest.mark.parametrize("start", [0.9, 1.2])
def test_lock_from_a_held_start(start):
    params = synthetic()
    period = 20e-9
    loop = model.Loop(params, 1 / period, band=3, vctrl=params.vctrl_for(3, start * period))
    loop.cycle(3, False, True, True)
    assert model_bench.settles(loop)
    assert loop.delay == pytest.approx(period, rel=0.002)


def test_static_phase_from_pump_mismatch():
    # up 4 % strong over a 250 ps reset: the loop parks ph24 early by 0.04 * 250 ps
    params = synthetic(up_ratio=1.04)
    loop = model.Loop(params, 1 / 20e-9, band=3, vctrl=params.vctrl_for(3, 20e-9))
    loop.cycle(3, False, True, True)
    for _ in range(120):
        loop.cycle(3, False, False, True)
    assert loop.error == pytest.approx(-10 * PS, abs=0.5 * PS)


def test_static_phase_from_leakage():
    # 1 nA into vctrl for 20 ns is balanced by a down pulse of 20 fC / I_dn
    params = synthetic(leakage=1e-9)
    loop = model.Loop(params, 1 / 20e-9, band=3, vctrl=params.vctrl_for(3, 20e-9))
    loop.cycle(3, False, True, True)
    for _ in range(120):
        loop.cycle(3, False, False, True)
    current = params.pump(3, loop.vctrl)[1]
    assert loop.error == pytest.approx(-1e-9 * 20e-9 / current, rel=0.05)


def test_phase_step_decays_at_the_loop_gain():
    params = synthetic()
    loop = model.Loop(params, 1 / 20e-9, band=3, vctrl=params.vctrl_for(3, 20e-9))
    loop.cycle(3, False, True, True)
    for _ in range(60):
        loop.cycle(3, False, False, True)
    base = loop.error
    loop.phase_step(500 * PS)
    errors = []
    for _ in range(8):
        loop.cycle(3, False, False, True)
        errors.append(loop.error - base)
    # the step's own cycle ends late, so its comparison lands one cycle on
    a = params.loop_gain(3, loop.vctrl)
    np.testing.assert_allclose(errors[1:], predict.step_errors(a, 500 * PS, 7), atol=3 * PS)


@pytest.mark.parametrize("ratio, long_delay", [(1.4, False), (1.6, True), (2.0, True), (0.9, False)])
def test_long_flag(ratio, long_delay):
    _, flags = frozen(synthetic(), 2, ratio * 20e-9, 50e6)
    assert flags.long_delay is long_delay


@pytest.mark.parametrize("ratio, inper", [(0.9, True), (1.0, True), (1.1, False), (1.3, False)])
def test_inper_flag(ratio, inper):
    _, flags = frozen(synthetic(), 2, ratio * 20e-9, 50e6)
    assert flags.inper is inper


@pytest.mark.parametrize("offset, early, late", [(-60, True, False), (-30, False, False), (60, False, False),
                                                 (90, False, True)])
def test_sampler_flags(offset, early, late):
    _, flags = frozen(synthetic(), 2, 20e-9 + offset * PS, 50e6)
    assert (flags.early, flags.late) == (early, late)


def test_comparators_and_offsets():
    params = synthetic()
    loop = model.Loop(params, 50e6, band=3, vctrl=0.39)
    assert loop.cycle(3, False, True, False).sat_lo
    loop = model.Loop(params, 50e6, band=3, vctrl=0.41)
    assert not loop.cycle(3, False, True, False).sat_lo
    loop.offsets(lo=0.015)
    assert loop.cycle(3, False, True, False).sat_lo
    loop = model.Loop(params, 50e6, band=3, vctrl=0.76)
    loop.offsets(hi=0.015)
    assert not loop.cycle(3, False, True, False).sat_hi


def test_preset_pulls_toward_vpre():
    params = synthetic()
    loop = model.Loop(params, 50e6, band=3, vctrl=0.4)
    loop.cycle(3, True, True, False)
    assert loop.vctrl == pytest.approx(0.7 - 0.3 * math.exp(-20e-9 / 30e-9), abs=1e-3)


def test_clamp_holds_vctrl_up():
    loop = model.Loop(synthetic(), 50e6, band=3, vctrl=0.2)
    loop.cycle(3, False, True, False)
    assert loop.vctrl == pytest.approx(0.35)


def test_missing_and_stopped_reference():
    loop = model.Loop(synthetic(), 50e6, band=3)
    assert loop.cycle(3, False, False, True).ph0_edges == 1
    loop.skip_edge()
    assert loop.cycle(3, False, False, True).ph0_edges == 0
    loop.set_reference(None)
    assert loop.cycle(3, False, False, True).ph0_edges == 0
    with pytest.raises(ValueError):
        loop.set_reference(-1.0)


def test_forced_pump_shortens_a_long_line():
    params = synthetic()
    loop = model.Loop(params, 50e6, band=2, vctrl=params.vctrl_for(2, 1.8 * 20e-9))
    loop.cycle(2, False, True, True)
    start = loop.delay
    for _ in range(6):
        loop.cycle(2, False, False, True)
    assert loop.delay < start - 0.2 * 20e-9


def test_free_start_paired_fb_first_recovers_through_the_detector():
    params = synthetic()
    loop = model.Loop(params, 50e6, band=2, vctrl=params.vctrl_for(2, 1.3 * 20e-9))
    loop.release("fb")
    assert model_bench.settles(loop)


def test_free_start_paired_ref_first_below_t_sticks():
    params = synthetic()
    loop = model.Loop(params, 50e6, band=2, vctrl=params.vctrl_for(2, 0.8 * 20e-9))
    loop.release("ref")
    assert not model_bench.settles(loop, limit=150)


def test_start_sweep_counts_every_start():
    count, failures = model_bench.start_sweep(synthetic(), points=10)
    assert count == 120
    assert failures == []


def test_start_sweep_names_the_start_that_failed(monkeypatch):
    pairings = []
    original = model.Loop.release

    def release(loop, first="fb"):
        pairings.append(first)
        original(loop, first)

    monkeypatch.setattr(model.Loop, "release", release)
    monkeypatch.setattr(model_bench, "settles", lambda loop, logic=None: not loop.up)
    count, failures = model_bench.start_sweep(synthetic(), points=3)
    assert count == 36
    assert pairings == ["fb", "ref"] * 12
    assert [state for _, _, state in failures] == ["ref-first"] * 12
    assert sorted({band for band, _, _ in failures}) == [0, 1, 2, 3]


# bench figures
def test_worst_lock_both_orders():
    rows = [(25e6, 0.015, 0.015, 120), (50e6, -0.015, 0.015, 80)]
    assert model_bench.worst_lock(rows, 400) == 120
    assert model_bench.worst_lock(rows[::-1], 400) == 120
    assert model_bench.worst_lock(rows + [(30e6, 0.0, 0.0, None)], 400) == 400
    with pytest.raises(ValueError):
        model_bench.worst_lock([], 400)


def test_lock_frequencies_hold_the_band_edges_inside_range():
    frequencies = model_bench.lock_frequencies(synthetic())
    assert frequencies[0] == 25e6 and frequencies[-1] == 50e6
    edge = 1 / synthetic().line_delay(2, 0.4)
    assert any(abs(frequency - edge) < 1e3 for frequency in frequencies) == (25e6 <= edge <= 50e6)


def test_write_case_needs_a_tt_run(tmp_path):
    folder = tmp_path / "run" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    synthetic(corner="tt").save(folder / model_bench.FIT_NAME)
    model_bench.write_case(tmp_path / "run", tmp_path / "model_tt.json")
    assert "Generated" in json.loads((tmp_path / "model_tt.json").read_text())["comment"]
    synthetic(corner="slow").save(folder / model_bench.FIT_NAME)
    with pytest.raises(SystemExit):
        model_bench.write_case(tmp_path / "run", tmp_path / "model_tt.json")


def test_write_case_of_the_fast_corner(tmp_path):
    folder = tmp_path / "run" / "spec" / "model" / "fast"
    folder.mkdir(parents=True)
    synthetic(corner="fast").save(folder / model_bench.FIT_NAME)
    model_bench.write_case(tmp_path / "run", tmp_path / "model_fast.json", "fast")
    comment = json.loads((tmp_path / "model_fast.json").read_text())["comment"]
    assert "Generated" in comment and "--corner fast" in comment
    with pytest.raises(FileNotFoundError):
        model_bench.write_case(tmp_path / "run", tmp_path / "model_tt.json")
    synthetic(corner="tt").save(folder / model_bench.FIT_NAME)
    with pytest.raises(SystemExit):
        model_bench.write_case(tmp_path / "run", tmp_path / "model_fast.json", "fast")


# random jitter
def noisy(nodes=1, own=1e-24, pump=1e-24, receiver=0.0, cap=4e-12):
    frequency = list(np.logspace(3, 10, 36))
    node = {"node": "st", "own": [own] * 36, "bias": [0.0] * 36, "isf_mean": 5e-5, "isf_square": 2.0}
    params = synthetic(loop_cap=[cap, cap])
    params.noise = {"frequency": frequency, "nodes": [dict(node) for _ in range(nodes)], "pump": [pump] * 36,
                    "receiver_jitter": receiver, "band": 3, "vctrl": 0.575, "fref": 50e6}
    return params


def test_receiver_jitter_passes_straight_through():
    params = noisy(own=1e-40, pump=1e-40, receiver=2 * PS)
    spectrum = model.output_spectrum(params, 50e6, np.linspace(0, 25e6, 2001))
    assert model.rms_jitter(spectrum, ["receiver"], low=0.0) == pytest.approx(2 * PS, rel=1e-3)


@pytest.mark.parametrize("nodes", [1, 2])
def test_line_white_noise_known_answer(nodes):
    # 24 stages of sigma^2 = S/2 * integral of h^2 for each node, averaged over the set taps (11 stages), high-passed
    params = noisy(nodes=nodes, pump=1e-40)
    frequency = np.linspace(0, 25e6, 4001)
    spectrum = model.output_spectrum(params, 50e6, frequency)
    a = params.loop_gain(3, 0.575)
    z = np.exp(2j * np.pi * frequency / 50e6)
    gain = np.trapezoid(np.abs((z - 1) / (z - 1 + a)) ** 2, frequency) / 25e6
    expected = math.sqrt(nodes * 11 * 1e-24 / 2 * 2.0 * gain)
    assert model.rms_jitter(spectrum, ["line"], low=0.0) == pytest.approx(expected, rel=1e-3)
    assert model.edge_jitter(params.noise) == pytest.approx(math.sqrt(nodes * 24 * 1e-24 / 2 * 2.0))


def test_bias_noise_adds_across_stages_in_amplitude():
    params = noisy(own=1e-40, pump=1e-40)
    params.noise["nodes"][0]["bias"] = [1e-24] * 36
    frequency = np.array([1e4, 1e5])
    spectrum = model.output_spectrum(params, 50e6, frequency)
    a = params.loop_gain(3, 0.575)
    z = np.exp(2j * np.pi * frequency / 50e6)
    square = np.mean((np.arange(0, 24, 2) / 24) ** 2)
    expected = square * (24 * 5e-5) ** 2 * 1e-24 * np.abs((z - 1) / (z - 1 + a)) ** 2
    np.testing.assert_allclose(spectrum["line"], expected, rtol=1e-6)


def test_spectrum_without_noise_fails():
    with pytest.raises(ValueError):
        model.output_spectrum(synthetic(), 50e6)


def test_bandwidth_of_a_loop_gain_above_one_is_half_the_reference():
    params = synthetic(i_up=[[1e-4] * 13] * 4, i_dn=[[1e-4] * 13] * 4)
    assert params.loop_gain(0, 0.4) > 1
    assert model.bandwidths(params)[(0, "lo")] == 0.5


def test_relock_figures():
    done = {"case": "relock", "locked_before": True, "cycles": 120, "delay": 20.8e-9, "period": 1 / 48e6}
    assert model_bench.relock_figures([done], 600) == (120, 0)
    assert model_bench.relock_figures([{**done, "delay": 2 / 48e6}], 600) == (120, 1)
    assert model_bench.relock_figures([{**done, "cycles": None}], 600) == (600, 1)
    never = {"case": "relock", "locked_before": False, "cycles": None, "delay": None, "period": None}
    assert model_bench.relock_figures([never], 600) == (600, 1)
    for bad in ([], [done, done], [{**done, "locked_before": None}], [{**done, "cycles": -3}], [{**done, "delay": 0.0}],
                [{**done, "period": -1 / 48e6}],
                [{key: value for key, value in done.items() if key != "locked_before"}]):
        with pytest.raises(ValueError):
            model_bench.relock_figures(bad, 600)


# bias lag
def test_follow_known_answers():
    # a held vctrl: the bias closes the gap by exp(-span/lag), and its mean by the integral
    mean, end = model.follow(0.5, 0.6, 0.6, 2e-9, 2e-9)
    assert end == pytest.approx(0.6 - 0.1 * math.exp(-1))
    assert mean == pytest.approx(0.6 - 0.1 * (1 - math.exp(-1)))
    # a ramp from a settled bias ends lag * slope behind, less the part not yet built up
    mean, end = model.follow(0.5, 0.5, 0.6, 20e-9, 1e-9)
    assert end == pytest.approx(0.6 - 0.1 / 20 * (1 - math.exp(-20)))
    assert model.follow(0.5, 0.6, 0.6, 1e-9, 0.0) == (0.6, 0.6)


def test_line_response_is_the_seen_fractions():
    lag, period = 6e-9, 20e-9
    z = 1.1 * np.exp(2j * math.pi * 0.13)
    # F(z) = sum of f(jT) z^-(j+1), with f the share of a step seen by the edge launched jT after it;
    # the sum converges outside the unit circle
    series = sum(predict.seen_fraction(lag, j * period, period) * z ** -(j + 1) for j in range(400))
    assert model.line_response(z, lag, period) / (z - 1) == pytest.approx(series, rel=1e-6)
    assert model.line_response(z, 0.0, period) == 1


def test_line_response_with_a_tail():
    lag, period = 2e-9, 20e-9
    tail = [[19e-9, 39e-9, 0.05], [39e-9, 59e-9, -0.01]]
    z = 1.1 * np.exp(2j * math.pi * 0.13)
    means = [0.05 * 1e-9 / period, 0.05 * 19e-9 / period - 0.01 * 1e-9 / period, -0.01 * 19e-9 / period]
    series = sum((predict.seen_fraction(lag, j * period, period) + (means[j] if j < 3 else 0.0))
                 * z ** -(j + 1) for j in range(400))
    assert model.line_response(z, lag, period, tail) / (z - 1) == pytest.approx(series, rel=1e-6)
    assert model.tail_means(tail, period, 4) == pytest.approx([*means, 0.0])


def test_tail_share():
    tail = [[19e-9, 39e-9, 0.05], [39e-9, 59e-9, -0.01]]
    assert model.tail_share(tail, 0.0) == 0.0
    assert model.tail_share(tail, 25e-9) == 0.05
    assert model.tail_share(tail, 40e-9) == -0.01
    assert model.tail_share(tail, 60e-9) == 0.0


def stepped_errors(params, count, step=500 * PS):
    """Errors of the model locked at 50 MHz in band 3 over count comparisons after a reference phase step."""
    loop = model.Loop(params, 1 / 20e-9, band=3, vctrl=params.vctrl_for(3, 20e-9))
    loop.cycle(3, False, True, True)
    for _ in range(40):
        loop.cycle(3, False, False, True)
    loop.phase_step(step)
    found = []
    for _ in range(count):
        loop.cycle(3, False, False, True)
        found.append(loop.error)
    return np.array(found)


def test_tail_moves_the_later_edges():
    """A vctrl step made by the pump at one comparison reaches the edge launched one period later
    with the tail's share on top."""
    def errors(tail):
        params = synthetic(bias_tail=tail)
        return stepped_errors(params, 6), params

    plain, params = errors([])
    over, _ = errors([[20.5e-9, 40.5e-9, 0.1]])
    under, _ = errors([[20.5e-9, 40.5e-9, -0.1]])
    # up to the first late error all is the same; the next carries 10 % more or less of the line's correction
    assert over[:3] == pytest.approx(plain[:3], abs=0.5 * PS) and under[:3] == pytest.approx(plain[:3], abs=0.5 * PS)
    correction = plain[2] - plain[0]
    assert over[3] - plain[3] == pytest.approx(0.1 * correction, rel=0.15)
    assert under[3] - plain[3] == pytest.approx(-0.1 * correction, rel=0.15)


def test_spacing_gain_speeds_the_edge_after_a_late_reference():
    def errors(gain, step=500 * PS):
        return stepped_errors(synthetic(spacing_gain=gain), 4, step)

    plain, spaced = errors(0.0), errors(0.1)
    # only the edge launched after the longer gap moves, by 10 % of the step
    assert spaced[:2] == pytest.approx(plain[:2], abs=0.1 * PS)
    assert spaced[2] - plain[2] == pytest.approx(-50 * PS, rel=0.02)
    # an early step slows that edge instead
    assert errors(0.1, -500 * PS)[2] - errors(0.0, -500 * PS)[2] == pytest.approx(50 * PS, rel=0.02)


def test_params_without_a_tail_load(tmp_path):
    params = synthetic()
    params.save(tmp_path / "fit.json")
    data = json.loads((tmp_path / "fit.json").read_text())
    del data["bias_tail"], data["spacing_gain"]
    (tmp_path / "old.json").write_text(json.dumps(data))
    old = model.Params.load(tmp_path / "old.json")
    assert old.bias_tail == [] and old.spacing_gain == 0.0


def test_bandwidth_without_lag_is_the_first_order_one():
    for a in (0.145, 0.26, 0.456):
        assert model.bandwidth_fraction(a, 0.0, 20e-9) == pytest.approx(predict.bandwidth_fraction(a), rel=1e-6)
    assert model.bandwidth_fraction(0.9, 0.0, 20e-9) == 0.5
    # a lag far shorter than the period changes little, a long one peaks the response and widens it
    assert model.bandwidth_fraction(0.26, 0.2e-9, 20e-9) == pytest.approx(predict.bandwidth_fraction(0.26), rel=0.02)
    assert model.bandwidth_fraction(0.26, 14e-9, 20e-9) > 1.1 * predict.bandwidth_fraction(0.26)
    with pytest.raises(ValueError):
        model.bandwidth_fraction(0.0, 0.0, 20e-9)


def test_bandwidths_carry_the_lag():
    plain = model.bandwidths(synthetic())
    lagged = model.bandwidths(synthetic(bias_lag=10e-9))
    assert all(lagged[key] > plain[key] for key in plain)


def test_lagged_step_peaks_later():
    def step_response(lag):
        return stepped_errors(synthetic(bias_lag=lag), 8)

    # the step's comparison lands one cycle on, the first late error one more
    plain, lagged = step_response(0.0), step_response(15e-9)
    assert plain[1] == pytest.approx(-500 * PS, abs=2 * PS) and lagged[1] == pytest.approx(-500 * PS, abs=2 * PS)
    assert int(np.argmax(plain)) == 2 and int(np.argmax(lagged)) > 2
    # the first late error carries only the share of the correction that its edge saw
    first = predict.seen_fraction(15e-9, 0.0, 20e-9)
    assert lagged[2] == pytest.approx(first * plain[2], rel=0.1)


# PFD and pump from their own deck
def test_pfd_scales_round_trip():
    up, down, leak, width, period, cap = 20e-6, 18e-6, 1e-9, 250 * PS, 20e-9, 4e-12
    up_scale, down_scale, overlap = model.pfd_scales(1.15 * up / cap, 1.1 * down / cap, 8 * PS, width, period,
                                                     cap, up, down, leak)
    assert (up_scale, down_scale) == pytest.approx((1.15, 1.1))
    # a comparison at the balance moves no charge
    charge = up_scale * up * (8 * PS + overlap) - down_scale * down * width + leak * period
    assert charge == pytest.approx(0, abs=1e-20)
    # an early balance, under the early gain
    _, _, overlap = model.pfd_scales(up / cap, down / cap, -8 * PS, width, period, cap, up, down, 0.0)
    assert up * overlap - down * (width + 8 * PS) == pytest.approx(0, abs=1e-20)
    with pytest.raises(ValueError):
        model.pfd_scales(up / cap, down / cap, 400 * PS, width, period, cap, up, down, 0.0)
    with pytest.raises(ValueError):
        model.pfd_scales(-up / cap, down / cap, 0.0, width, period, cap, up, down, 0.0)


@pytest.mark.parametrize("balance", [12 * PS, -12 * PS])
def test_loop_settles_at_the_decks_balance(balance):
    dc = synthetic()
    up, down, _ = dc.pump_dc(3, dc.gain_vctrl)
    cap = dc.capacitance(dc.gain_vctrl)
    params = synthetic(gain_late=1.2 * up / cap, gain_early=0.9 * down / cap, balance=balance)
    loop = model.Loop(params, 1 / 20e-9, band=3, vctrl=params.vctrl_for(3, 20e-9))
    loop.cycle(3, False, True, True)
    for _ in range(120):
        loop.cycle(3, False, False, True)
    assert loop.error == pytest.approx(balance, abs=0.5 * PS)
    # the PFD's gains, not the DC currents, set the loop gain
    assert params.loop_gain(3, 0.575) == pytest.approx(1.05 * dc.loop_gain(3, 0.575), rel=1e-6)


# sampler thresholds that follow the line's delay
def scaled_window():
    # 0.3 % of D early and 0.2 % late, with a fixed 5 ps on top
    return synthetic(sampler_delay=[20e-9, 40e-9], early=[-65 * PS, -125 * PS], late=[45 * PS, 85 * PS])


def test_thresholds_on_the_straight_line_through_the_points():
    params = scaled_window()
    assert params.threshold("early", 30e-9) == pytest.approx(-95 * PS)
    assert params.threshold("late", 30e-9) == pytest.approx(65 * PS)
    assert params.threshold("early", 10e-9) == pytest.approx(-35 * PS)
    assert params.threshold("late", 60e-9) == pytest.approx(125 * PS)


def test_threshold_fit_from_points_in_either_order():
    rows = [(40e-9, {"early": -125 * PS, "late": 85 * PS}), (20e-9, {"early": -65 * PS, "late": 45 * PS})]
    for sampler in (rows, rows[::-1]):
        fields = {key: value for key, value in scaled_window().__dict__.items() if not key.startswith("_")}
        fields["sampler_delay"], fields["early"], fields["late"] = [
            [delay for delay, _ in sorted(sampler, key=lambda row: row[0])],
            *([found[name] for _, found in sorted(sampler, key=lambda row: row[0])] for name in ("early", "late"))]
        params = model.Params(**fields)
        fit = model_bench.fit(params.corner, params.vdd, params.line_vctrl, params.delay, params.pump_vctrl,
                              [{name: getattr(params, name)[band] for name in ("i_up", "i_dn", "i_fwin", "leakage")}
                               for band in range(4)], params.reset_width, params.cap_vctrl, params.loop_cap,
                              {"v_lo": 0.4, "v_hi": 0.75, "vpre": 0.7, "vclamp": 0.35, "vclamph": 0.8}, params.preset_tau, sampler,
                              0.0, (3, 0.575, 20e-9), (params.gain_late, params.gain_early, params.balance))
        assert fit.sampler_delay == [20e-9, 40e-9]
        assert fit.early == [-65 * PS, -125 * PS] and fit.late == [45 * PS, 85 * PS]


def test_early_must_stay_below_late_over_the_line():
    # the lines cross at D = 60 ns, inside the synthetic line's range
    with pytest.raises(ValueError, match="below the late one at D"):
        synthetic(sampler_delay=[20e-9, 40e-9], early=[-100 * PS, -50 * PS], late=[100 * PS, 50 * PS])


@pytest.mark.parametrize("fref, offset, early", [(50e6, -100, True), (50e6, -50, False), (25e6, -100, False),
                                                 (25e6, -150, True)])
def test_loop_reads_the_threshold_at_its_delay(fref, offset, early):
    # -65 ps at 20 ns and -125 ps at 40 ns: 100 ps short reads early at 50 MHz but not at 25 MHz
    params = scaled_window()
    band = 3 if fref == 50e6 else 1
    _, flags = frozen(params, band, 1 / fref + offset * PS, fref)
    assert (flags.early, flags.late) == (early, False)


def window_rows():
    return [{"fref": 50e6, "band": 2, "vctrl": 0.672, "period": 20e-9, "early": -74 * PS, "late": 65 * PS,
             "balance": 1 * PS, "current": 7.6e-6},
            {"fref": 25e6, "band": 0, "vctrl": 0.632, "period": 40e-9, "early": -130 * PS, "late": 120 * PS,
             "balance": -34 * PS, "current": 3.7e-6}]


def test_window_figures():
    found = model_bench.window_figures(window_rows())
    assert found["early_50mhz_ps"] == pytest.approx(-74) and found["early_50mhz_pct"] == pytest.approx(-0.37)
    assert found["late_25mhz_ps"] == pytest.approx(120) and found["late_25mhz_pct"] == pytest.approx(0.3)
    assert found["balance_25mhz_pct"] == pytest.approx(-0.085)
    assert found["early_margin_25mhz_ps"] == pytest.approx(96) and found["late_margin_25mhz_ps"] == pytest.approx(154)
    assert found["early_margin_50mhz_ps"] == pytest.approx(75) and found["late_margin_50mhz_ps"] == pytest.approx(64)
    assert found["sampler_current_50mhz_ua"] == pytest.approx(7.6)
    table = model_bench.window_table(window_rows())
    assert len(table) == 3 and "25 MHz band 0" in table[2] and "-34.0 ps -0.085 %" in table[2]


def test_window_balance_outside_reads_a_negative_margin():
    rows = window_rows()
    rows[1]["balance"] = -140 * PS
    assert model_bench.window_figures(rows)["early_margin_25mhz_ps"] == pytest.approx(-10)


@pytest.mark.parametrize("change", [{"period": 0.0}, {"early": float("nan")}, {"balance": float("inf")}])
def test_window_figures_garbled_fail(change):
    rows = window_rows()
    rows[0].update(change)
    with pytest.raises(ValueError):
        model_bench.window_figures(rows)
    with pytest.raises(ValueError):
        model_bench.window_figures([])
    del rows[1]["late"]
    with pytest.raises(KeyError):
        model_bench.window_figures(rows[1:])


# sampler latch
@pytest.mark.parametrize("ratio, early, late", [(0.5, True, False), (0.97, True, False), (1.0, False, False),
                                                (1.03, False, True), (1.6, False, True), (1.9, False, True)])
def test_sampler_latch_over_two_periods(ratio, early, late):
    # rising edges only: the reference duty never enters, so D from 0.5T to 1.9T reads by its sign alone
    _, flags = frozen(synthetic(), 2, ratio * 20e-9, 50e6)
    assert (flags.early, flags.late) == (early, late)


# a fit of one band, as bench loop makes it
def test_one_band_fit():
    full = synthetic()
    fields = {key: value for key, value in full.__dict__.items() if not key.startswith("_")}
    rows = {name: [fields[name][band] if band == 3 else None for band in range(4)]
            for name in ("delay", "i_up", "i_dn", "i_fwin", "leakage")}
    params = model.Params(**{**fields, **rows, "preset_tau": None})
    assert params.bands() == [3]
    assert params.line_delay(3, 0.6) == full.line_delay(3, 0.6)
    with pytest.raises(ValueError, match="not measured"):
        params.line_delay(2, 0.6)
    with pytest.raises(ValueError, match="preset_tau"):
        model.Loop(params, 50e6, band=3).cycle(3, True, True, False)
    with pytest.raises(ValueError):
        model.Params(**{**fields, **rows, "i_up": full.i_up})


@pytest.mark.parametrize("changes", [
    {"bias_lag": -1e-9}, {"bias_lag": float("nan")}, {"gain_band": 5}, {"gain_late": 0.0},
    {"balance": 6e-9}, {"gain_period": -20e-9}, {"delay": [None] * 4},
    {"bias_tail": [[19e-9, 39e-9]]}, {"bias_tail": [[19e-9, 39e-9, float("nan")]]},
    {"bias_tail": [[39e-9, 59e-9, 0.01], [19e-9, 39e-9, 0.02]]}, {"bias_tail": [[19e-9, 9e-9, 0.01]]},
    {"bias_tail": [[-1e-9, 19e-9, 0.01]]}, {"bias_tail": [[19e-9, 39e-9, 0.7]]},
    {"spacing_gain": 1.5}, {"spacing_gain": float("nan")}, {"spacing_gain": True},
])
def test_garbled_lag_and_gains_fail(changes):
    with pytest.raises(ValueError):
        synthetic(**changes)


def test_bandwidth_extremes_both_orders():
    widths = {(band, end): 5.0 for band in range(4) for end in ("lo", "hi")}
    widths[(0, "lo")], widths[(3, "hi")] = 11.0, 2.0
    assert model_bench.bandwidth_extremes(widths) == (2.0, 11.0)
    widths[(0, "lo")], widths[(3, "hi")] = 2.0, 11.0
    assert model_bench.bandwidth_extremes(widths) == (2.0, 11.0)
    with pytest.raises(ValueError):
        model_bench.bandwidth_extremes({key: value for key, value in widths.items() if key != (2, "lo")})
    with pytest.raises(ValueError):
        model_bench.bandwidth_extremes({**widths, (1, "hi"): float("nan")})


@pytest.mark.parametrize("ratio, above", [(1.25, True), (0.99, False)])
def test_reference_above_the_range_holds_vctrl_at_the_high_clamp(ratio, above):
    params = synthetic()
    fref = ratio / params.line_delay(3, params.v_hi)
    loop = model.Loop(params, fref, band=3, vctrl=params.vpre)
    highest, flags = 0.0, []
    for _ in range(300):
        flags.append(loop.cycle(3, False, False, True))
        highest = max(highest, loop.vctrl)
    assert highest <= params.vclamph
    if above:
        assert loop.vctrl > params.vclamph - 0.005 and loop.delay > 1.1 * loop.period
        assert all(flag.sat_hi and flag.late for flag in flags[-50:])
    else:
        assert highest < params.v_hi and abs(loop.delay - loop.period) < 0.01 * loop.period
        assert not any(flag.sat_hi for flag in flags[-50:])


# jitter band and the model bench's row figures

def band_limited_spectrum(scale=1.0):
    """Flat densities from 10 kHz up, with a line density 1e10 times higher below 10 kHz that the
    specification's band leaves out."""
    frequency = np.array([1e3, 5e3, 1e4, 1e5, 1e6, 2e6, 25e6])
    flat = np.ones_like(frequency)
    line = np.where(frequency < 1e4, 1e-20, 1e-30)
    return {"frequency": frequency, "line": scale * line, "pump": scale * 0.4e-30 * flat,
            "receiver": scale * 0.2e-30 * flat}


def test_rms_jitter_from_ten_kilohertz_to_the_top():
    spectrum = band_limited_spectrum()
    assert model.rms_jitter(spectrum, ["line"]) == pytest.approx(math.sqrt(1e-30 * (25e6 - 1e4)), rel=1e-9)
    assert model.rms_jitter(spectrum) == pytest.approx(math.sqrt(1.6e-30 * (25e6 - 1e4)), rel=1e-9)
    assert model.rms_jitter(spectrum, ["pump"], high=2e6) == pytest.approx(math.sqrt(0.4e-30 * (2e6 - 1e4)), rel=1e-9)


def test_rms_jitter_needs_two_points_and_its_sources():
    with pytest.raises(ValueError):
        model.rms_jitter(band_limited_spectrum(), low=3e6)
    spectrum = band_limited_spectrum()
    del spectrum["pump"]
    with pytest.raises(KeyError):
        model.rms_jitter(spectrum)


def test_rms_jitter_refuses_a_nan_density():
    spectrum = band_limited_spectrum()
    spectrum["pump"] = spectrum["pump"].copy()
    spectrum["pump"][4] = np.nan
    with pytest.raises(ValueError):
        model.rms_jitter(spectrum)


@pytest.mark.parametrize("source, index, value", [
    ("pump", 1, np.nan), ("line", 6, np.inf), ("receiver", 3, -1e-40), ("frequency", 5, np.nan),
    ("frequency", 4, 1e4),
])
def test_rms_jitter_refuses_a_garbled_spectrum(source, index, value):
    spectrum = band_limited_spectrum()
    spectrum[source] = spectrum[source].copy()
    spectrum[source][index] = value
    with pytest.raises(ValueError):
        model.rms_jitter(spectrum)


def test_rms_jitter_refuses_a_short_density():
    spectrum = band_limited_spectrum()
    spectrum["line"] = spectrum["line"][:-1]
    with pytest.raises(ValueError):
        model.rms_jitter(spectrum)


def bench_figures(monkeypatch, tmp_path, widths, spectrum):
    monkeypatch.setattr(model_bench, "start_sweep", lambda params: (96, []))
    monkeypatch.setattr(model_bench, "bandwidths", lambda params: dict(widths))
    monkeypatch.setattr(model_bench, "lock_time", lambda params_path, params, folder: 40)
    monkeypatch.setattr(model_bench, "relock", lambda params_path, folder: (30, 0))
    monkeypatch.setattr(model, "output_spectrum", lambda params, fref: spectrum)
    params = type("Fit", (), {"corner": "tt"})()
    return model_bench.figures(params, tmp_path, tmp_path / "fit.json")


@pytest.mark.parametrize("low_first", [True, False])
def test_bench_figures_bandwidth_extremes_and_jitter(monkeypatch, tmp_path, low_first):
    widths = {(band, end): 5.0 for band in range(4) for end in ("lo", "hi")}
    widths[(0, "lo")], widths[(3, "hi")] = (2.0, 11.0) if low_first else (11.0, 2.0)
    found = bench_figures(monkeypatch, tmp_path, widths, band_limited_spectrum())
    assert (found["bw_min_pct"], found["bw_max_pct"]) == (2.0, 11.0)
    assert found["bw_b0_lo_pct"] == (2.0 if low_first else 11.0)
    assert found["rj_ps"] == pytest.approx(1e12 * math.sqrt(1.6e-30 * (25e6 - 1e4)), rel=1e-9)
    assert found["rj_line_ps"] == pytest.approx(1e12 * math.sqrt(1e-30 * (25e6 - 1e4)), rel=1e-9)
    assert found["rj_receiver_ps"] == pytest.approx(1e12 * math.sqrt(0.2e-30 * (25e6 - 1e4)), rel=1e-9)
    assert (found["starts"], found["false_locks"], found["lock_cycles"], found["relock_cycles"]) == (96, 0, 40, 30)
    assert (tmp_path / "phase_noise.txt").exists()


def test_bench_figures_fail_on_a_missing_band_end(monkeypatch, tmp_path):
    widths = {(band, end): 5.0 for band in range(4) for end in ("lo", "hi")}
    del widths[(3, "hi")]
    with pytest.raises(ValueError):
        bench_figures(monkeypatch, tmp_path, widths, band_limited_spectrum())


class ScriptedLoop:
    """A stand-in for model.Loop that walks through given (delay, error) pairs, one a cycle."""

    def __init__(self, steps, period=20 * NS):
        self.steps, self.period, self.band, self.cycles = list(steps), period, 2, 0
        self.delay, self.error = 2 * period, period

    def cycle(self, band, preset, hold, enabled):
        assert (band, preset, hold, enabled) == (2, False, False, True)
        self.delay, self.error = self.steps[min(self.cycles, len(self.steps) - 1)]
        self.cycles += 1


GOOD = (20 * NS + 150 * PS, -150 * PS)


def test_settles_after_sixteen_good_cycles_in_a_row():
    loop = ScriptedLoop([(30 * NS, 2 * NS)] * 5 + [GOOD] * 20)
    assert model_bench.settles(loop)
    assert loop.cycles == 5 + model_bench.HELD_FOR
    # a bad cycle restarts the count
    loop = ScriptedLoop([GOOD] * 15 + [(30 * NS, 0.0)] + [GOOD] * 15)
    assert not model_bench.settles(loop, limit=31)
    assert model_bench.settles(ScriptedLoop([GOOD] * 15 + [(30 * NS, 0.0)] + [GOOD] * 16), limit=32)


@pytest.mark.parametrize("bad_cycles, settled", [(284, True), (285, False)])
def test_settles_within_three_hundred_cycles(bad_cycles, settled):
    # a start counts as a false lock unless it has held for 16 cycles by cycle 300
    assert model_bench.settles(ScriptedLoop([(30 * NS, 2 * NS)] * bad_cycles + [GOOD] * 40)) == settled


@pytest.mark.parametrize("delay, error, good", [
    (20 * NS + 190 * PS, 0.0, True), (20 * NS - 190 * PS, 0.0, True),
    (20 * NS + 210 * PS, 0.0, False), (20 * NS - 210 * PS, 0.0, False),
    (20 * NS, 190 * PS, True), (20 * NS, -190 * PS, True),
    (20 * NS, 210 * PS, False), (20 * NS, -210 * PS, False),
])
def test_settles_within_one_percent_of_the_period(delay, error, good):
    assert model_bench.settles(ScriptedLoop([(delay, error)] * 40), limit=40) == good


def test_bench_figures_count_the_false_locks(monkeypatch, tmp_path):
    widths = {(band, end): 5.0 for band in range(4) for end in ("lo", "hi")}
    failures = [(0, 0.4, "held"), (3, 2.1, "free"), (1, 0.5, "free")]
    found = bench_figures(monkeypatch, tmp_path, widths, band_limited_spectrum())
    assert found["false_locks"] == 0
    monkeypatch.setattr(model_bench, "start_sweep", lambda params: (96, failures))
    found = model_bench.figures(type("Fit", (), {"corner": "tt"})(), tmp_path, tmp_path / "fit.json")
    assert (found["starts"], found["false_locks"]) == (96, 3)


@pytest.mark.parametrize("period_share, false_lock", [(1.009, 0), (0.991, 0), (1.011, 1), (0.989, 1)])
def test_relock_figures_one_percent_of_the_period(period_share, false_lock):
    period = 1 / 48e6
    done = {"case": "relock", "locked_before": True, "cycles": 120, "delay": period_share * period, "period": period}
    assert model_bench.relock_figures([done], 600) == (120, false_lock)


def test_bench_bandwidths_in_percent_of_the_reference():
    params = synthetic(i_up=[[1e-4] * 13] * 4, i_dn=[[1e-4] * 13] * 4)
    widths = model_bench.bandwidths(params)
    assert widths[(0, "lo")] == pytest.approx(50.0)
    assert widths == pytest.approx({key: 100 * value for key, value in model.bandwidths(params).items()})


class EdgeLine:
    """Band edges at given frequencies: band b runs from lows[b] at v_lo to highs[b] at v_hi."""
    v_lo, v_hi = 0.4, 0.75

    def __init__(self, lows, highs):
        self.lows, self.highs = lows, highs

    def line_delay(self, band, vctrl):
        return 1 / (self.lows[band] if vctrl == self.v_lo else self.highs[band])


def test_lock_frequencies_take_every_edge_inside_the_range():
    found = model_bench.lock_frequencies(EdgeLine([20e6, 26.2e6, 33e6, 47.3e6], [27e6, 36e6, 49.5e6, 62e6]))
    assert found == [25e6, 26.2e6, 27e6, 30e6, 33e6, 35e6, 36e6, 40e6, 45e6, 47.3e6, 49.5e6, 50e6]


def test_start_sweep_runs_held_and_free_from_the_line_minimum_to_2p2_periods(monkeypatch):
    runs = []

    class Recorder:
        def __init__(self, params, fref, band, vctrl):
            self.band, self.vctrl, self.fref = band, vctrl, fref

        def cycle(self, band, preset, hold, enabled):
            runs.append((self.band, 1 / self.fref, self.vctrl, "held" if hold else "cycle"))

        def release(self, first):
            runs.append((self.band, 1 / self.fref, self.vctrl, f"free {first}"))

    params = synthetic()
    monkeypatch.setattr(model, "Loop", Recorder)
    monkeypatch.setattr(params, "vctrl_for", lambda band, delay: delay)
    # the fb-first starts of band 1 fail, every other start settles
    monkeypatch.setattr(model_bench, "settles",
                        lambda loop, logic=None: not (loop.band == 1 and runs[-1][3] == "free fb"))
    count, failures = model_bench.start_sweep(params, points=3)
    assert count == 36 and len(runs) == 36
    for band in range(4):
        period = params.line_delay(band, params.v_hi)
        starts = [params.line_delay(band, params.vdd), (params.line_delay(band, params.vdd) + 2.2 * period) / 2,
                  2.2 * period]
        mine = [run for run in runs if run[0] == band]
        assert [run[1] for run in mine] == pytest.approx([period] * 9)
        assert [run[2] for run in mine] == pytest.approx([start for start in starts for _ in range(3)])
        assert [run[3] for run in mine] == ["held", "free fb", "free ref"] * 3
    # the default sweep makes the 2,400 starts of the harmonic_starts row, 200 a band in each start state
    runs.clear()
    assert model_bench.start_sweep(params)[0] == 2400 and len(runs) == 2400
    assert failures == [(1, pytest.approx(start / params.line_delay(1, params.v_hi)), "fb-first")
                        for start in [params.line_delay(1, params.vdd),
                                      (params.line_delay(1, params.vdd) + 2.2 * params.line_delay(1, params.v_hi)) / 2,
                                      2.2 * params.line_delay(1, params.v_hi)]]
