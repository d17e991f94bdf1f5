import math
import re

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
    deck = blocks.sampler_deck("nokit_header.spice", "cells.spice", 1.2, (35e-6, 1e-4), 0.672)
    assert "xsampler ph0 ph12 ph24 icp early late vdd 0 sampler" in deck
    starts = pulse_starts(deck)
    assert set(starts) == {"ph0", "ph12", "ph24"}
    # ph12 sets the latch well ahead of ph0, and ph24 follows ph0 by the swept offset
    ph0 = float(starts["ph0"])
    assert ph0 == pytest.approx(blocks.SAMPLER_START)
    assert float(starts["ph12"].removesuffix("n")) * 1e-9 < ph0 - 1e-9
    assert starts["ph24"] == f"{{{starts['ph0']}+offset}}"
    for net in ("ph0", "ph12", "ph24"):
        assert f"r{net} {net}_src {net} 1k" in deck


def test_sampler_deck_biases_icp_as_the_macro():
    deck = blocks.sampler_deck("nokit_header.spice", "cells.spice", 1.2, (35e-6, 1e-4), 0.672)
    rows = {text.split()[0]: text for text in deck.splitlines() if text.strip()}
    # the pump's mirror diode, gate and drain on icp, and the line's draw at the lock point's vctrl
    assert rows["xmdiode"].split()[1:6] == ["icp", "icp", "vdd", "vdd", "sg13_lv_pmos"]
    assert "w=24u l=1u" in rows["xmdiode"] and "ad=" in rows["xmdiode"]
    assert rows["bline"].startswith("bline icp 0 i = (3.500000e-05 + 1.000000e-04 * (v(vctrl) - 0.672000))")
    assert rows["vctl"] == "vctl vctrl 0 0.67200"


def test_sampler_deck_needs_a_line_draw():
    for sink in ((0.0, 1e-4), (35e-6, -1e-4), (float("nan"), 1e-4), (35e-6,)):
        with pytest.raises(ValueError):
            blocks.sampler_deck("nokit_header.spice", "cells.spice", 1.2, sink, 0.672)


def test_sampler_own_current():
    # 43.4 uA from vdd with 35 uA of it the line's draw through the diode copy
    assert blocks.own_current(43.4e-6, 35e-6) == pytest.approx(8.4e-6)
    for supply, draw in ((35e-6, 43.4e-6), (35e-6, 35e-6), (float("nan"), 35e-6)):
        with pytest.raises(spice.SimulationError):
            blocks.own_current(supply, draw)


def ladder(v_lo=0.401, v_hi=0.749):
    return {"vclamp": 0.325, "v_lo": v_lo, "vpre": 0.7, "v_hi": v_hi, "vclamph": 0.8, "lo_low": v_lo - 0.0002,
            "lo_high": v_lo + 0.0002, "hi_low": v_hi - 0.0002, "hi_high": v_hi + 0.0002}


def test_comparator_levels():
    assert blocks.levels(ladder(), 1.2, 0.06) == {"vclamp": 0.325, "v_lo": 0.401, "vpre": 0.7, "v_hi": 0.749,
                                                  "vclamph": 0.8}


@pytest.mark.parametrize("vclamph", [0.74, 1.21])
def test_vclamph_under_v_hi_or_over_vdd_fails(vclamph):
    found = ladder()
    found["vclamph"] = vclamph
    with pytest.raises(spice.SimulationError, match="out of order"):
        blocks.levels(found, 1.2, 0.06)


def comparator_log(found):
    return "\n".join(f"{key} = {value}" for key, value in found.items() if key not in ("v_lo", "v_hi")) + \
        f"\nv_lo = {found['v_lo']}\nv_hi = {found['v_hi']}\n"


def test_comparator_levels_read_vclamph_from_the_log(monkeypatch, tmp_path):
    monkeypatch.setattr(blocks.spice, "run", lambda deck, folder, name: (comparator_log(ladder()), 1.0))
    found, _ = blocks.comparator_levels(tmp_path, "header.spice", "cells.spice", 1.2, "levels")
    assert found["vclamph"] == 0.8 and found["v_hi"] == 0.749


def test_comparator_levels_without_vclamph_fail(monkeypatch, tmp_path):
    found = ladder()
    del found["vclamph"]
    monkeypatch.setattr(blocks.spice, "run", lambda deck, folder, name: (comparator_log(found), 1.0))
    with pytest.raises(spice.SimulationError, match="vclamph"):
        blocks.comparator_levels(tmp_path, "header.spice", "cells.spice", 1.2, "levels")


def test_comparator_deck_reads_the_high_tap(monkeypatch, tmp_path):
    decks_run = []
    monkeypatch.setattr(blocks.spice, "run", lambda deck, folder, name: (decks_run.append(deck), (comparator_log(ladder()), 1.0))[1])
    blocks.comparator_levels(tmp_path, "header.spice", "cells.spice", 1.2, "levels")
    assert "xhigh vctrl_hi ref_clk unused_lo sat_hi vpre vclamp vclamph vdd 0 satcmp" in decks_run[0]
    assert "let vclamph_level = v(vclamph)" in decks_run[0]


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


FLAT_LINE = """
* line, extracted by Magic
.subckt line in ph0 ph1 vctrl band0 band1 icp vdd vss
X0 x12_xb_st in x12_xb_sp vdd sg13_lv_pmos w=4u l=0.13u
X1 x12_xa_st in x12_xa_sn vss sg13_lv_nmos w=2u l=0.13u
X2 x11_xa_st in x11_xa_sn vss sg13_lv_nmos w=2u l=0.13u
X3 x12_xa_rs x12_xa_st vss vss sg13_lv_nmos w=1u l=0.13u
Cw0 x12_xa_st vss 5.8e-15
.ends
"""


def test_starved_nodes():
    assert blocks.starved_nodes(OLD_LINE) == ["st"]
    assert blocks.starved_nodes(SPLIT_LINE) == ["xa.st", "xb.st"]
    with pytest.raises(ValueError):
        blocks.starved_nodes(SPLIT_LINE.replace(" st ", " node "))
    with pytest.raises(ValueError):
        blocks.starved_nodes("")


def test_starved_nodes_of_a_flat_line():
    assert blocks.flat_line(FLAT_LINE) and not blocks.flat_line(SPLIT_LINE)
    assert blocks.starved_nodes(FLAT_LINE) == ["xa.st", "xb.st"]
    assert blocks.stage_net(12, "xa.st", True) == "x12_xa_st"
    assert blocks.stage_net(12, "xa.st", False) == "x12.xa.st"
    with pytest.raises(ValueError, match="stage 12"):
        blocks.starved_nodes(FLAT_LINE.replace("x12_", "x13_"))
    with pytest.raises(ValueError, match="no line"):
        blocks.flat_line(".subckt mult a b\n.ends\n")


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


def _window(shifts, wobble, spacing=6e-9, delay=4.1e-9, extra=0):
    """First and later tap edges of one window: in each three, spacer, baseline and kicked edge."""
    count = 3 * len(shifts) + extra
    first = 20e-9 + spacing * np.arange(count)
    delays = delay + 0.1 * PS * np.arange(count)
    delays[1:3 * len(shifts):3] += np.asarray(wobble) * PS
    delays[2:3 * len(shifts):3] += (np.asarray(shifts) + np.asarray(wobble)) * PS
    return first, first + delays


def test_window_shifts_known_answer():
    # delays drift by 0.1 ps an edge, and the kicked edge comes one edge after its baseline
    shifts, wobble = blocks.window_shifts(*_window([5, 20, -30, -2], [1, -1, 1, -1], extra=2), 4)
    np.testing.assert_allclose(shifts, (np.array([5, 20, -30, -2]) + 0.1) * PS, atol=1e-3 * PS)
    np.testing.assert_allclose(wobble, (np.array([1, -1, 1, -1]) + 0.1) * PS, atol=1e-3 * PS)


def test_window_shifts_bad_input():
    first, later = _window([20, 0, 0, 0], [1, -1, 1, -1], extra=1)
    with pytest.raises(spice.SimulationError, match="expected 12"):
        blocks.window_shifts(first, later[:11], 4)
    blocks.window_shifts(first, later, 4)
    with pytest.raises(spice.SimulationError, match="missing or extra"):
        blocks.window_shifts(first, np.delete(later, 5), 4)
    with pytest.raises(spice.SimulationError, match="rises before"):
        blocks.window_shifts(np.delete(first, 0), later, 4)
    with pytest.raises(spice.SimulationError, match="missing or extra"):
        blocks.window_shifts(np.insert(first, 0, first[0] - 4e-9), later, 4)
    with pytest.raises(spice.SimulationError, match="rises before"):
        blocks.window_shifts(later, first, 4)
    with pytest.raises(ValueError):
        blocks.window_shifts(first, np.where(np.arange(13) == 4, np.nan, later), 4)
    with pytest.raises(ValueError):
        blocks.window_shifts([], later, 4)


def test_kick_schedule():
    schedule = blocks.kick_schedule(np.linspace(-1.0, 0.6, 10))
    solo, paired = blocks.SOLO, blocks.PAIRED
    assert len(schedule) == 14
    assert schedule[0] == [(0, *paired[0], 0), (1, *paired[1], 0)]
    assert schedule[4:6] == [[(0, *solo, 4)], [(1, *solo, 4)]]
    assert schedule[10:12] == [[(0, *solo, 7)], [(1, *solo, 7)]]
    assert schedule[-1] == [(0, *paired[0], 9), (1, *paired[1], 9)]
    assert solo == (2, (0, 5)) and paired == ((2, (0, 2)), (4, (2, 7)))


SCHEDULE = [[(0, 2, (0, 2), 0), (1, 4, (2, 7), 0)], [(0, 2, (0, 5), 1)], [(1, 2, (0, 5), 1)],
            [(0, 2, (0, 2), 2), (1, 4, (2, 7), 2)]]


def _shifts(solo_a, solo_b, paired_early, paired_late):
    """Window shifts (s) of SCHEDULE's four kicked edges from ps; a window no kick reads holds 1 ps."""
    return {(0, 2): np.array([paired_early[0], 1, 1, paired_early[1]]) * PS,
            (0, 5): np.array([1, solo_a, solo_b, 1]) * PS,
            (2, 7): np.array([paired_late[0], 1, 1, paired_late[1]]) * PS}


def test_kick_response_known_answer():
    shifts = _shifts(40, -50, [2, 2], [-3, 4])
    wobble = {window: np.full(4, 1.0) * PS for window in shifts}
    wobble[(0, 5)] = np.array([9, 2, -2, 9]) * PS  # read only on the two solo edges
    responses, scatter = blocks.kick_response(SCHEDULE, shifts, wobble, 3, 4e-15)
    np.testing.assert_allclose(responses * 4e-15, np.array([[2, 40, 2], [-3, -50, 4]]) * PS)
    assert scatter == pytest.approx(math.sqrt((4 * 1 + 2 * 4) / 6) * PS)


def test_kick_response_margin_both_orders():
    wobble = {window: np.array([1, 1, -1, -1]) * PS for window in ((0, 2), (0, 5), (2, 7))}
    blocks.kick_response(SCHEDULE, _shifts(8.1, 1, [1, 1], [1, 1]), wobble, 3, 4e-15)
    blocks.kick_response(SCHEDULE, _shifts(1, -8.1, [1, 1], [1, 1]), wobble, 3, 4e-15)
    blocks.kick_response(SCHEDULE, _shifts(1, 1, [1, 1], [1, 8.1]), wobble, 3, 4e-15)
    with pytest.raises(spice.SimulationError, match="baseline scatter"):
        blocks.kick_response(SCHEDULE, _shifts(7.9, -7.9, [1, 1], [1, 1]), wobble, 3, 4e-15)


def test_kick_response_bad_schedule():
    shifts = _shifts(40, -50, [2, 2], [-3, 4])
    wobble = {window: np.full(4, PS) for window in shifts}
    with pytest.raises(ValueError, match="without a kick"):
        blocks.kick_response(SCHEDULE[:3], shifts, wobble, 3, 4e-15)
    with pytest.raises(ValueError, match="twice"):
        blocks.kick_response(SCHEDULE + [[(0, 2, (0, 5), 1)]], {key: np.append(value, PS) for key, value
                                                                  in shifts.items()},
                             {key: np.append(value, PS) for key, value in wobble.items()}, 3, 4e-15)


def test_check_paired_known_answer():
    offsets = np.array([-300, 0, 300]) * PS
    charge = 4e-15
    # edges kicked alone drift by a tenth of their ph2 shift from ph2 to ph7
    shifts = {(0, 2): np.array([10, 40, -60, -20]) * PS, (0, 5): np.zeros(4),
              (2, 7): np.array([0, 4, -6, 0]) * PS}
    # the second node's shift rises 0.05 ps per ps of offset, so 0.05 * 10 ps + 0.1 * 10 ps on the first shared edge
    second = 0.05 * offsets / charge
    error = blocks.check_paired(SCHEDULE, shifts, second, offsets, charge, 3.1 * PS)
    np.testing.assert_allclose(error, [1.5 * PS, 3.0 * PS], rtol=1e-6)
    with pytest.raises(spice.SimulationError, match="first node"):
        blocks.check_paired(SCHEDULE, shifts, second, offsets, charge, 2.9 * PS)
    shifts[(0, 2)] = np.array([-20, 40, -60, 10]) * PS
    with pytest.raises(spice.SimulationError, match="first node"):
        blocks.check_paired(SCHEDULE, shifts, second, offsets, charge, 2.9 * PS)
    with pytest.raises(ValueError):
        blocks.check_paired(SCHEDULE, shifts, second[:2], offsets, charge, PS)
    with pytest.raises(ValueError):
        blocks.check_paired([edge for edge in SCHEDULE if len(edge) == 2], shifts, second, offsets, charge, PS)


def test_sensitivity_integrals():
    offsets = np.linspace(-1e-9, 1e-9, 201)
    response = np.where(np.abs(offsets) <= 0.25e-9, 5e4, 0.0)
    mean, square = blocks.sensitivity_integrals(offsets, response)
    assert mean == pytest.approx(5e4 * 0.5e-9, rel=0.03)
    assert square == pytest.approx(5e4 ** 2 * 0.5e-9, rel=0.03)
    with pytest.raises(ValueError):
        blocks.sensitivity_integrals(offsets[::-1], response)


def _kick_peaks(deck):
    peaks = {}
    for text in deck.splitlines():
        if text.startswith("ikick"):
            words = text.split("pwl(")[1].rstrip(")").split()
            points = zip(map(float, words[::2]), map(float, words[1::2]))
            peaks[(text.split()[0], text.split()[2])] = np.array([at for at, current in points if current > 0])
    return peaks


PROBE = "arrival = 6.8e-9\ncross0 = 1.9e-9\ncross2 = 4.0e-9\ncross1 = 2.3e-9\n"
SITES = {"ikick0": ("xline.x2.xa.st", 0, 2, 0.9e-9), "ikick1": ("xline.x2.xb.st", 1, 2, 1.3e-9),
         "ikick2": ("xline.x4.xb.st", 1, 4, 3.0e-9)}


def _kick_decks(monkeypatch, tmp_path, **options):
    """The probe and kick decks that impulse_sensitivity writes, with the probe's answer faked."""
    decks = []

    def fake_run(deck, folder, name):
        decks.append(deck)
        if name.endswith("_probe"):
            return PROBE, 1.0
        raise spice.SimulationError("stop after the kick deck is written")

    monkeypatch.setattr(spice, "run", fake_run)
    with pytest.raises(spice.SimulationError, match="stop after"):
        blocks.impulse_sensitivity(tmp_path, "header.spice", "cells.spice", 1.2, 3, 0.5, 20e-9, ["xa.st", "xb.st"],
                                   "kicks", **options)
    return decks


def test_kick_deck_kicks(monkeypatch, tmp_path):
    decks = _kick_decks(monkeypatch, tmp_path)
    assert "meas tran arrival when v(ph7)" in decks[0]
    assert all(f"v(xline.x{stage}.{path})" in decks[0] for stage, path in ((2, "xa.st"), (2, "xb.st"), (4, "xb.st")))
    peaks = _kick_peaks(decks[1])
    assert sorted(peaks) == sorted((source, node) for source, (node, *_) in SITES.items())
    offsets = np.linspace(-1.0, 0.6, 10) * 20e-9 / 24
    schedule = blocks.kick_schedule(offsets / (20e-9 / 24))
    for source, (node, which, stage, crossing) in SITES.items():
        expected = [1e-9 + (blocks.WAKE + 2 + 3 * number) * 6e-9 + crossing + offsets[index]
                    for number, kicks_here in enumerate(schedule) for kick, kick_stage, _, index in kicks_here
                    if (kick, kick_stage) == (which, stage)]
        np.testing.assert_allclose(peaks[(source, node)], expected, atol=0.1 * PS)
    assert [len(peaks[(source, node)]) for source, (node, *_) in sorted(SITES.items())] == [10, 4, 6]
    tran = next(text for text in decks[1].splitlines() if text.startswith("tran "))
    last = 1e-9 + (blocks.WAKE + 2 + 3 * 13) * 6e-9
    assert float(tran.split()[2]) == pytest.approx(last + 1.1 * 5.8e-9 + 1e-9)
    assert "wrdata kicks.txt v(ph0) v(ph2) v(ph5) v(ph7)" in decks[1]


def test_kick_deck_probes_and_kicks_a_flat_line(monkeypatch, tmp_path):
    decks = _kick_decks(monkeypatch, tmp_path, flat=True)
    assert all(f"v(xline.x{stage}_{node})" in decks[0] for stage, node in ((2, "xa_st"), (2, "xb_st"), (4, "xb_st")))
    assert "xline.x2.xa.st" not in decks[0] + decks[1]
    assert sorted(_kick_peaks(decks[1])) == [("ikick0", "xline.x2_xa_st"), ("ikick1", "xline.x2_xb_st"),
                                             ("ikick2", "xline.x4_xb_st")]


def _response(which, offset):
    """A made-up response (ps of shift) of each kicked node against its kick's offset."""
    return (40, -50)[which] * np.exp(-((offset - (0, 50 * PS)[which]) / (200 * PS)) ** 2)


def test_kick_deck_round_trip(monkeypatch, tmp_path):
    """Edges made from the deck's own kicks come back as each node's response at its offsets."""
    vdd, delay = 1.2, 20e-9

    def fake_run(deck, folder, name):
        if name.endswith("_probe"):
            return PROBE, 1.0
        peaks = _kick_peaks(deck)
        launches = 1e-9 + 6e-9 * np.arange(blocks.WAKE + 3 * 14 + 2)
        stop = float(next(text for text in deck.splitlines() if text.startswith("tran ")).split()[2])
        shift = {2: np.zeros(launches.size), 4: np.zeros(launches.size)}
        for (source, _), times in peaks.items():
            _, which, stage, crossing = SITES[source]
            for time in times:
                edge = int(np.argmin(np.abs(launches + crossing - time)))
                shift[stage][edge] += _response(which, time - launches[edge] - crossing) * PS
        # spacers early by 1 ps at every tap give the baseline some scatter
        wobble = np.where((np.arange(launches.size) - blocks.WAKE) % 3 == 0, -1 * PS, 0.0)
        arrivals = {0: launches + 1e-9, 2: launches + 2.6e-9 + shift[2] + wobble,
                    5: launches + 5.1e-9 + shift[2] + shift[4] + wobble,
                    7: launches + 6.8e-9 + shift[2] + shift[4] + 2 * wobble}
        points = np.sort(np.concatenate([np.concatenate([at - 10 * PS, at + 10 * PS, at + 3e-9, at + 3.02e-9])
                                         for at in arrivals.values()] + [[0.0, stop]]))
        points = np.unique(points[points <= stop])
        columns = {"time": points}
        for tap, at in arrivals.items():
            at = at[at + 10 * PS < stop]
            level = np.zeros(points.size)
            for edge in at:
                level += np.interp(points, [edge - 10 * PS, edge + 10 * PS, edge + 3e-9, edge + 3.02e-9],
                                   [0, vdd, vdd, 0], left=0, right=0)
            columns[f"v(ph{tap})"] = level
        names = list(columns)
        rows = ["  ".join(names)] + ["  ".join(f"{columns[key][row]:.12e}" for key in names)
                                    for row in range(points.size)]
        (tmp_path / f"{name}.txt").write_text("\n".join(rows) + "\n")
        return "", 100.0

    monkeypatch.setattr(spice, "run", fake_run)
    offsets, responses, cpu = blocks.impulse_sensitivity(tmp_path, "header.spice", "cells.spice", vdd, 3, 0.5,
                                                         delay, ["xa.st", "xb.st"], "kicks")
    assert cpu == 101.0
    np.testing.assert_allclose(offsets, np.linspace(-1.0, 0.6, 10) * delay / 24)
    for which in range(2):
        np.testing.assert_allclose(responses[which] * 4e-15, _response(which, offsets) * PS, atol=0.02 * PS)


# fine step windows
def test_fine_source_breakpoints_inside_windows():
    text = blocks.fine_source([(1e-9, 1.02e-9), (3e-9, 3.01e-9)], 5e-12)
    values = [float(value) for value in text.split("pwl(")[1].split(")")[0].split()]
    times = values[2::2]
    assert times == pytest.approx([1e-9, 1.005e-9, 1.01e-9, 1.015e-9, 1.02e-9, 3e-9, 3.005e-9, 3.01e-9])
    assert "rfine fine 0" in text
    with pytest.raises(ValueError):
        blocks.fine_source([(2e-9, 1e-9)], 5e-12)


LADDER = {"vpre": 0.7, "vclamp": 0.35, "vclamph": 0.8}


STAND_IN = re.compile(r"^bline icp 0 i = \((\S+) \+ (\S+) \* \(v\(vctrl\) - (\S+)\)\) \* tanh\(v\(icp\) / (\S+)\)$", re.M)


def sink_current(deck, vctrl, icp=1.0):
    """Current the deck's line stand-in draws out of icp at vctrl and a voltage on icp."""
    found = STAND_IN.findall(deck)
    assert len(found) == 1
    current, slope, at, knee = (float(word) for word in found[0])
    return (current + slope * (vctrl - at)) * math.tanh(icp / knee)


def test_pump_gain_deck_sink_known_answer():
    deck, _ = blocks.pump_gain_deck("header.spice", "cells.spice", 1.2, 0.6, LADDER, 20e-9, 20e-12, (30e-6, 60e-6))
    assert sink_current(deck, 0.6) == pytest.approx(30e-6, rel=1e-5)
    assert sink_current(deck, 0.7) == pytest.approx(36e-6, rel=1e-5)
    assert sink_current(deck, 0.5) == pytest.approx(24e-6, rel=1e-5)
    assert "xline" not in deck and f"cline vctrl 0 {blocks.LINE_VCTRL:.3e}" in deck

    # no draw with icp at ground, full draw well above the knee
    assert sink_current(deck, 0.6, icp=0.0) == 0
    assert sink_current(deck, 0.6, icp=0.3) == pytest.approx(30e-6, rel=0.01)


@pytest.mark.parametrize("sink", [None, (30e-6,), (30e-6, 60e-6, 0.6), (float("nan"), 60e-6), (30e-6, float("inf")),
                                  (-30e-6, 60e-6), (30e-6, -60e-6), "30u 60u"])
def test_pump_gain_deck_bad_sink(sink):
    with pytest.raises(ValueError):
        blocks.pump_gain_deck("header.spice", "cells.spice", 1.2, 0.6, LADDER, 20e-9, 20e-12, sink)


def test_line_sink_on_a_parabola():
    vctrls = np.array([0.35, 0.41, 0.47, 0.53, 0.59, 0.65, 0.71, 0.77])
    currents = 20e-6 + 50e-6 * (vctrls - 0.35) + 40e-6 * (vctrls - 0.35) ** 2
    current, slope = blocks.line_sink(vctrls, currents, 0.6)
    assert current == pytest.approx(20e-6 + 50e-6 * 0.25 + 40e-6 * 0.25 ** 2, rel=1e-9)
    assert slope == pytest.approx(50e-6 + 80e-6 * 0.25, rel=1e-9)


def test_line_sink_uses_the_nearest_points_only():
    # the model bench's line grid; the point at vdd lies off the line and must not be used
    vctrls = np.array([0.325, 0.39, 0.41, 0.575, 0.74, 0.76, 1.2])
    currents = 15e-6 + 60e-6 * (vctrls - 0.325)
    currents[-1] = 95e-6
    assert blocks.line_sink(vctrls, currents, 0.67) == pytest.approx((15e-6 + 60e-6 * 0.345, 60e-6), rel=1e-9)
    low, _ = blocks.line_sink(vctrls, currents, 0.42)
    high, _ = blocks.line_sink(vctrls, currents, 0.73)
    assert low == pytest.approx(15e-6 + 60e-6 * 0.095) and high == pytest.approx(15e-6 + 60e-6 * 0.405)


@pytest.mark.parametrize("vctrls, currents, vctrl", [
    ([0.4, 0.5, 0.6], [20e-6, float("nan"), 30e-6], 0.5),
    ([0.4, 0.5, 0.6], [20e-6, 25e-6], 0.5),
    ([0.4, 0.6], [20e-6, 30e-6], 0.5),
    ([0.4, 0.6, 0.5], [20e-6, 30e-6, 25e-6], 0.5),
    ([0.4, 0.5, 0.6], [20e-6, -25e-6, 30e-6], 0.5),
    ([0.4, 0.5, 0.6], [30e-6, 25e-6, 20e-6], 0.5),
    ([0.4, 0.5, 0.6], [20e-6, 25e-6, 30e-6], 0.7),
    ([0.4, 0.5, 0.6], [], 0.5),
    ([0.4, 0.5, 0.6], "20u 25u 30u", 0.5),
])
def test_line_sink_bad_input(vctrls, currents, vctrl):
    with pytest.raises(ValueError):
        blocks.line_sink(vctrls, currents, vctrl)


def test_preset_deck_sink_known_answer():
    # linearised halfway from 0.35 V to vpre, 0.7 V at 1.2 V
    vctrls = np.linspace(0.3, 0.8, 6)
    currents = 15e-6 + 60e-6 * (vctrls - 0.3) + 20e-6 * (vctrls - 0.525) ** 2
    deck = blocks.preset_deck("header.spice", "cells.spice", 1.2, 0.35, (vctrls, currents), "preset")
    assert sink_current(deck, 0.525) == pytest.approx(15e-6 + 60e-6 * 0.225, rel=1e-6)
    assert sink_current(deck, 0.625) == pytest.approx(15e-6 + 60e-6 * 0.325, rel=1e-6)
    assert "xline" not in deck and "wrdata preset.txt v(vctrl)" in deck and ".ic v(vctrl)=0.3500" in deck
    broken = currents.copy()
    broken[2] = np.inf
    with pytest.raises(ValueError):
        blocks.preset_deck("header.spice", "cells.spice", 1.2, 0.35, (vctrls, broken), "preset")
    with pytest.raises(ValueError):
        blocks.preset_deck("header.spice", "cells.spice", 1.2, 0.35, (vctrls, currents[:-1]), "preset")


def test_pump_gain_deck_steps():
    deck, count = blocks.pump_gain_deck("header.spice", "cells.spice", 1.2, 0.6, LADDER, 20e-9, 20e-12, (30e-6, 60e-6))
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
    launches = [1.8 * NS + k * period + (0.5 * NS if k >= blocks.SPACED_EDGE else 0.0) for k in range(11)]
    # lock point on the fourth edge, the edge before the late launch long, the spaced edge short,
    # and a slower line after the vctrl step
    delays = [20.1, 20.05, 20.02, 20.0, 20.006, 19.955, 20.0, 20.2, 20.28, 20.3, 20.3]

    def fake_run(deck, folder, name, minutes=60):
        decks.append(deck)
        lines = ["rise = 5e-11", "fall = 4e-11"]
        for k, (launch, delay) in enumerate(zip(launches, delays), start=1):
            lines += [f"launch{k} = {launch:.6e}", f"arrive{k} = {launch + delay * NS:.6e}"]
        return "\n".join(lines), 1.0

    monkeypatch.setattr(blocks.spice, "run", fake_run)
    point, starts, after, _ = blocks.running_line(tmp_path, tmp_path / "h.spice", tmp_path / "c.spice", 1.2, 3, 0.6,
                                                  period, 20 * PS, "running_line")
    assert point["delay"] == pytest.approx(20 * NS)
    assert point["spaced_delay"] == pytest.approx(19.955 * NS)
    assert blocks.spacing_gain(point) == pytest.approx(0.09)
    assert starts.size == blocks.LAG_AFTER and after == pytest.approx(np.array(delays[6:]) * NS)
    source = next(line for line in decks[0].splitlines() if line.startswith("vref"))
    rises = [float(word) for word in source.split("pwl(")[1].rstrip(")").split()[2::8]]
    assert len(rises) == 12
    assert rises[3:7] == pytest.approx([61 * NS, 81 * NS, 101.5 * NS, 121.5 * NS])


def test_pump_decks_drive_vclamph_from_the_ladder():
    pump = blocks.pump_deck("header.spice", "cells.spice", 1.2, 3, 0.6, LADDER)
    assert "xcp up upb dn dnb fwin 0 vpre vclamp vclamph icp vctrl vdd 0 cp" in pump
    assert "vclamph vclamph 0 0.8000" in pump and "ladder_clamp ladder_clamph vdd 0 satcmp" in pump
    gain, _ = blocks.pump_gain_deck("header.spice", "cells.spice", 1.2, 0.6, LADDER, 20e-9, 20e-12, (30e-6, 60e-6))
    assert "vclamph vclamph 0 0.8000" in gain and " vpre vclamp vclamph icp vctrl " in gain
    with pytest.raises(KeyError):
        blocks.pump_deck("header.spice", "cells.spice", 1.2, 3, 0.6, {"vpre": 0.7, "vclamp": 0.35})


# source-stepped start
def test_source_stepped_replaces_the_gmin_start():
    deck = blocks.pump_deck("header.spice", "cells.spice", 1.2, 3, 0.6, LADDER)
    stepped = blocks.source_stepped(deck)
    assert ".option noopiter gminsteps=0 rshunt=1e12" in stepped.splitlines()
    assert ".option noopiter rshunt=1e12" not in stepped.splitlines()
    assert stepped.replace("gminsteps=0 ", "") == deck


@pytest.mark.parametrize("deck", ["* no start\n.end\n", ".option noopiter rshunt=1e12\n.option noopiter rshunt=1e12\n",
                                  ".option rshunt=1e12\n"])
def test_source_stepped_needs_one_gmin_start(deck):
    with pytest.raises(ValueError):
        blocks.source_stepped(deck)


def test_stepped_capacitance_deck_starts_by_source_stepping(monkeypatch, tmp_path):
    decks_seen = {}

    def fake_run(deck, folder, name, minutes=60):
        decks_seen[name] = deck
        return "admittance0 = -2.5e-5\nadmittance1 = -2.6e-5\n", 1.0

    monkeypatch.setattr(spice, "run", fake_run)
    found, _ = blocks.loop_capacitance(tmp_path, "h", "n", 1.2, 3, [0.4, 0.5], "stepped", stepped=True)
    assert found == pytest.approx([2.5e-5 / (2 * math.pi * 1e6), 2.6e-5 / (2 * math.pi * 1e6)])
    blocks.loop_capacitance(tmp_path, "h", "n", 1.2, 3, [0.4, 0.5], "plain")
    assert ".option noopiter gminsteps=0 rshunt=1e12" in decks_seen["stepped"].splitlines()
    assert decks_seen["plain"] == decks_seen["stepped"].replace("plain", "stepped").replace("gminsteps=0 ", "")
    assert "gminsteps" not in decks_seen["plain"]
