import numpy as np
import pytest

from weave import blocks
from weave import loop_bench as lb
from weave.predict import step_errors
from weave.waves import deterministic_jitter_pp

PS = 1e-12
NS = 1e-9
PERIOD = 20 * NS


# K_DL, lock voltage, pump current, band

def test_delay_slope_known():
    vctrls = np.linspace(0.3, 0.8, 6)
    delays = 40 * NS - 36 * NS * (vctrls - 0.3)
    assert lb.delay_slope(vctrls, delays, 0.55) == pytest.approx(36 * NS)


def test_delay_slope_wrong_sign():
    vctrls = np.linspace(0.3, 0.8, 6)
    with pytest.raises(ValueError, match="longer"):
        lb.delay_slope(vctrls, 20 * NS + 36 * NS * vctrls, 0.55)


@pytest.mark.parametrize("at", [0.2, 0.9, np.nan])
def test_delay_slope_outside(at):
    vctrls = np.linspace(0.3, 0.8, 6)
    with pytest.raises(ValueError):
        lb.delay_slope(vctrls, 40 * NS - 36 * NS * vctrls, at)


def test_delay_slope_garbled():
    vctrls = np.linspace(0.3, 0.8, 6)
    delays = 40 * NS - 36 * NS * vctrls
    delays[2] = np.nan
    with pytest.raises(ValueError):
        lb.delay_slope(vctrls, delays, 0.55)


def test_delay_slope_from_the_three_nearest_points():
    # on an exponential line the quadratic through the neighbours of 0.55 V lands within 0.2 %;
    # the three lowest points or all six miss by 3 to 5 %
    vctrls = np.linspace(0.3, 0.8, 6)
    delays = 30 * NS * np.exp(-(vctrls - 0.3) / 0.5)
    assert lb.delay_slope(vctrls, delays, 0.55) == pytest.approx(60 * NS * np.exp(-0.5), rel=3e-3)
    assert lb.delay_slope(vctrls[:3], delays[:3], 0.45) == pytest.approx(60 * NS * np.exp(-0.3), rel=3e-3)


@pytest.mark.parametrize("vctrls, delays", [
    (np.linspace(0.3, 0.8, 6), np.where(np.arange(6) == 0, np.nan, 40 * NS - 36 * NS * np.linspace(0.3, 0.8, 6))),
    (np.linspace(0.3, 0.8, 6), 40 * NS - 36 * NS * np.linspace(0.3, 0.8, 5)),
    (np.linspace(0.3, 0.8, 2), 40 * NS - 36 * NS * np.linspace(0.3, 0.8, 2)),
])
def test_delay_slope_refuses_a_garbled_table(vctrls, delays):
    with pytest.raises(ValueError):
        lb.delay_slope(vctrls, delays, 0.55)


def test_lock_voltage_exponential():
    vctrls = np.linspace(0.3, 0.8, 6)
    delays = 30 * NS * np.exp(-(vctrls - 0.3) / 0.5)
    expected = 0.3 + 0.5 * np.log(30 / 20)
    assert lb.lock_voltage(vctrls, delays, PERIOD) == pytest.approx(expected, abs=1e-6)


def test_lock_voltage_from_two_points_and_near_the_fast_end():
    vctrls = np.linspace(0.3, 0.8, 6)
    delays = 30 * NS * np.exp(-(vctrls - 0.3) / 0.5)
    assert lb.lock_voltage(vctrls[:2], delays[:2], 25 * NS) == pytest.approx(0.3 + 0.5 * np.log(30 / 25), abs=1e-6)
    # 12 ns lies between the two fastest points
    assert lb.lock_voltage(vctrls, delays, 12 * NS) == pytest.approx(0.3 + 0.5 * np.log(30 / 12), abs=1e-6)


@pytest.mark.parametrize("vctrls, delays", [
    ([0.3, 0.4, 0.5], [30 * NS, 25 * NS, -1 * NS]),
    ([0.3], [30 * NS]),
])
def test_lock_voltage_refuses_a_garbled_table(vctrls, delays):
    with pytest.raises(ValueError):
        lb.lock_voltage(vctrls, delays, 20 * NS)


def test_lock_voltage_out_of_band():
    vctrls = np.linspace(0.3, 0.8, 6)
    with pytest.raises(ValueError, match="outside"):
        lb.lock_voltage(vctrls, 60 * NS - 10 * NS * vctrls, PERIOD)


def test_lock_voltage_not_monotonic():
    with pytest.raises(ValueError):
        lb.lock_voltage([0.3, 0.4, 0.5], [25 * NS, 26 * NS, 15 * NS], PERIOD)


def test_pump_current():
    assert lb.pump_current(26e-6, 24e-6) == pytest.approx(25e-6)
    assert lb.pump_current(24e-6, 26e-6) == pytest.approx(25e-6)


@pytest.mark.parametrize("up, down", [(-26e-6, 24e-6), (26e-6, -24e-6), (np.nan, 24e-6), (0.0, 24e-6)])
def test_pump_current_sign(up, down):
    with pytest.raises(ValueError):
        lb.pump_current(up, down)


def test_band_for_both_orders():
    assert lb.band_for([60 * NS, 41 * NS, 21 * NS, 14 * NS], PERIOD) == 2
    assert lb.band_for([14 * NS, 21 * NS, 41 * NS, 60 * NS], PERIOD) == 1


def test_band_for_garbled():
    with pytest.raises(ValueError):
        lb.band_for([60 * NS, 41 * NS, 21 * NS], PERIOD)


# counts and tap order

def test_rises_per_cycle():
    ph0 = np.array([0, 20, 40]) * NS
    rises = np.concatenate([np.arange(12) * PERIOD / 12 + 0.1 * NS, 20 * NS + np.arange(11) * PERIOD / 12])
    assert lb.rises_per_cycle(rises, ph0).tolist() == [12, 11]


@pytest.mark.parametrize("ph0", [np.array([0.0]), np.array([])])
def test_rises_per_cycle_needs_a_whole_cycle(ph0):
    with pytest.raises(ValueError):
        lb.rises_per_cycle(np.arange(12) * PERIOD / 12, ph0)


def ideal_taps(cycles=3, skew=None):
    taps = [np.array([k * PERIOD / 24 + c * PERIOD for c in range(cycles + 1)]) for k in range(25)]
    if skew:
        for tap, shift in skew.items():
            taps[tap] = taps[tap] + shift
    return taps


def test_taps_in_order():
    taps = ideal_taps()
    assert lb.taps_in_order(taps, taps[0][:3])


def test_taps_swapped():
    taps = ideal_taps()
    taps[7], taps[8] = taps[8], taps[7]
    assert not lb.taps_in_order(taps, taps[0][:3])


def test_taps_missing_edge():
    taps = ideal_taps()
    taps[24] = taps[24][:1]
    assert not lb.taps_in_order(taps, taps[0][:3])


def test_taps_tap_one_missing_in_a_cycle():
    taps = ideal_taps()
    taps[1] = np.delete(taps[1], 1)
    assert not lb.taps_in_order(taps, taps[0][:3])


def test_taps_late_in_a_later_cycle():
    # tap 24 of the second cycle 0.6 T late lies past the cycle's 1.5 T
    taps = ideal_taps()
    taps[24] = taps[24] + np.array([0, 0.6, 0, 0]) * PERIOD
    assert not lb.taps_in_order(taps, taps[0][:3])
    taps[24] = ideal_taps()[24] + np.array([0, 0.4, 0, 0]) * PERIOD
    assert lb.taps_in_order(taps, taps[0][:3])


@pytest.mark.parametrize("share, in_order", [(0.4, False), (0.6, True)])
def test_taps_all_early_in_a_later_cycle(share, in_order):
    # every tap of the second cycle within `share` of it: tap 24 must come in its second half
    taps = ideal_taps()
    for tap in range(1, 25):
        taps[tap][1] = PERIOD + tap * share * PERIOD / 24
    assert lb.taps_in_order(taps, taps[0][:3]) == in_order


def test_taps_need_a_whole_cycle():
    with pytest.raises(ValueError):
        lb.taps_in_order(ideal_taps(), ideal_taps()[0][:1])


def test_taps_wrong_count():
    with pytest.raises(ValueError):
        lb.taps_in_order(ideal_taps()[:24], np.array([0, PERIOD]))


# DJ window

def test_dj_window_static_phase():
    grid = np.arange(48) * PERIOD / 12
    rises = grid + np.where(np.arange(48) % 12 == 0, 10 * PS, 0.0)
    window = lb.edges_in(rises, 0.0, 3 * PERIOD)
    assert window.size == 36
    assert deterministic_jitter_pp(window, PERIOD / 12) * 1e12 == pytest.approx(10, abs=1e-6)


def test_dj_window_bounds():
    rises = np.arange(48) * PERIOD / 12
    assert lb.edges_in(rises, PERIOD, 2 * PERIOD).tolist() == pytest.approx(rises[12:24].tolist())
    with pytest.raises(ValueError):
        lb.edges_in(rises, 2 * PERIOD, PERIOD)


# power

def test_average_power_known():
    time = np.linspace(0, 40 * NS, 401)
    current = np.where(time < 20 * NS, -1e-3, -2e-3)
    assert lb.average_power(time, current, 1.2, 0, 15 * NS) == pytest.approx(1.2e-3, rel=1e-6)
    assert lb.average_power(time, current, 1.2, 0, 40 * NS) == pytest.approx(1.8e-3, rel=1e-2)


def test_average_power_sign():
    time = np.linspace(0, 40 * NS, 401)
    with pytest.raises(ValueError, match="not positive"):
        lb.average_power(time, np.full(time.shape, 1e-3), 1.2, 0, 20 * NS)


@pytest.mark.parametrize("start, stop", [(-NS, 20 * NS), (0, 50 * NS), (20 * NS, 10 * NS)])
def test_average_power_window(start, stop):
    time = np.linspace(0, 40 * NS, 401)
    with pytest.raises(ValueError):
        lb.average_power(time, np.full(time.shape, -1e-3), 1.2, start, stop)


@pytest.mark.parametrize("bad", [np.nan, -np.inf])
def test_average_power_garbled(bad):
    time = np.linspace(0, 40 * NS, 401)
    current = np.full(time.shape, -1e-3)
    current[50] = bad
    with pytest.raises(ValueError):
        lb.average_power(time, current, 1.2, 0, 20 * NS)


# ripple

def square_ripple(heights):
    time = np.linspace(0, len(heights) * PERIOD, 200 * len(heights) + 1)
    cycle = np.minimum((time // PERIOD).astype(int), len(heights) - 1)
    phase = (time % PERIOD) / PERIOD
    vctrl = 0.55 + np.where((phase > 0.25) & (phase < 0.75), np.array(heights)[cycle], 0.0)
    return time, vctrl, np.arange(len(heights) + 1) * PERIOD


@pytest.mark.parametrize("heights", [[2e-3, 1e-3, 0.5e-3], [0.5e-3, 1e-3, 2e-3]])
def test_vctrl_ripple_worst_either_order(heights):
    time, vctrl, ph0 = square_ripple(heights)
    assert lb.vctrl_ripple(time, vctrl, ph0) == pytest.approx(2e-3)


def test_vctrl_ripple_garbled():
    time, vctrl, ph0 = square_ripple([1e-3])
    vctrl[10] = np.inf
    with pytest.raises(ValueError):
        lb.vctrl_ripple(time, vctrl, ph0)
    with pytest.raises(ValueError):
        lb.vctrl_ripple(time, vctrl[:-1], ph0)


# step response

def stepped(a=0.26, before=4, after=8, baseline=5 * PS):
    return np.concatenate([np.full(before, baseline), baseline + step_errors(a, 500 * PS, after)])


def test_step_corrected():
    assert lb.step_corrected(stepped(), 4, 0.571, 0.566)


def test_step_wrong_sign():
    errors = stepped()
    errors[5:] = 2 * errors[4 - 1] - errors[5:]
    assert not lb.step_corrected(errors, 4, 0.571, 0.566)
    assert not lb.step_corrected(stepped(), 4, 0.566, 0.571)


def test_step_not_decaying():
    errors = stepped()
    errors[-1] = errors[5]
    assert not lb.step_corrected(errors, 4, 0.571, 0.566)


def test_step_lagged():
    errors = stepped()
    errors[5], errors[6] = errors[6] / 4, errors[5]
    assert lb.step_corrected(errors, 4, 0.571, 0.566)


def test_step_peak_too_late():
    errors = stepped()
    errors[5:] = errors[5:][::-1]
    assert not lb.step_corrected(errors, 4, 0.571, 0.566)


@pytest.mark.parametrize("residual, corrected", [
    ([20, 40, 80, 30, 10, 5, 2], True),
    ([20, 40, 60, 80, 10, 5, 2], False),
])
def test_step_peak_within_three_comparisons(residual, corrected):
    errors = stepped()
    errors[5:] = 5 * PS + np.array(residual) * PS
    assert lb.step_corrected(errors, 4, 0.571, 0.566) == corrected


def test_step_against_an_early_baseline():
    # ph24 settled 100 ps early: the late errors after the step are read from that baseline
    assert lb.step_corrected(stepped(baseline=-100 * PS), 4, 0.571, 0.566)
    assert not lb.step_corrected(stepped(baseline=-100 * PS) - np.where(np.arange(12) > 4, 60 * PS, 0), 4, 0.571,
                                 0.566)


@pytest.mark.parametrize("shown, corrected", [(-260, True), (-240, False)])
def test_step_comparison_shows_half_the_step(shown, corrected):
    # the step's own comparison must read more than 250 ps early of a 200 ps late baseline
    errors = stepped(baseline=200 * PS)
    errors[4] = (200 + shown) * PS
    assert lb.step_corrected(errors, 4, 0.571, 0.566) == corrected


def test_step_index_limits():
    # one settled error before the step and two after its own comparison are enough
    assert lb.step_corrected(stepped(a=0.6, before=1, after=3), 1, 0.571, 0.566)
    for before, after in ((1, 2), (0, 4)):
        with pytest.raises(ValueError):
            lb.step_corrected(stepped(before=max(before, 1), after=after), before, 0.571, 0.566)


def test_step_index_garbled():
    with pytest.raises(ValueError):
        lb.step_corrected(stepped(), 0, 0.571, 0.566)


# settled, codes and the verdict

def test_settled():
    assert lb.settled(np.concatenate([[-3 * NS, -1 * NS], np.full(8, 10 * PS)]))
    assert not lb.settled(np.concatenate([np.full(8, 10 * PS), [30 * PS]]))
    with pytest.raises(ValueError):
        lb.settled(np.full(5, 10 * PS))


def test_code_msb_first():
    high, low = np.array([1.2, 0.0]), np.array([0.0, 1.2])
    assert lb.code(1.2, [high, low]).tolist() == [2, 1]


def test_code_mid_level():
    with pytest.raises(ValueError):
        lb.code(1.2, [np.array([0.6]), np.array([0.0])])


def test_first_at():
    assert lb.first_at([1, 2, 3, 4], [0, 1, 2, 2], 2) == 3
    assert lb.first_at([1, 2, 3], [0, 1, 1], 2) is None


def test_locked():
    settle = {"settle_locked_ok": True, "settle_error_ok": True}
    transistor = {"transistor_count_ok": True, "transistor_step_ok": True}
    assert lb.locked(settle, transistor) == 1
    assert lb.locked({**settle, "settle_error_ok": False}, transistor) == 0
    assert lb.locked(settle, {**transistor, "transistor_count_ok": False}) == 0
    with pytest.raises(ValueError):
        lb.locked({}, transistor)


# step halving

def test_error_difference_either_order():
    times = np.array([22, 42, 62]) * NS
    coarse = np.array([10, -490, 130]) * PS
    fine = np.array([9, -487, 131]) * PS
    assert lb.error_difference(times, coarse, times + 5 * PS, fine) == pytest.approx(3 * PS)
    assert lb.error_difference(times, fine, times, coarse) == pytest.approx(3 * PS)


def test_error_difference_mismatched_runs():
    times = np.array([22, 42, 62]) * NS
    errors = np.array([10, -490, 130]) * PS
    with pytest.raises(ValueError):
        lb.error_difference(times, errors, times[:2], errors[:2])
    with pytest.raises(ValueError):
        lb.error_difference(times, errors, times + 10 * NS, errors)
    with pytest.raises(ValueError):
        lb.error_difference(times, np.array([10, np.nan, 130]) * PS, times, errors)


def test_compare_missing_run(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        lb.compare(tmp_path, tmp_path)


# bias lag from the lock point run

def test_bias_lag_known():
    from weave.predict import seen_fraction
    starts = np.array([0.3, 20.3, 40.3, 60.3]) * NS
    shares = [seen_fraction(10 * NS, start, PERIOD) for start in starts[:-1]]
    delays = PERIOD + 350 * PS * np.array([0.0, *shares, 1.0])
    found = blocks.bias_lag(starts, delays)
    assert found["lag"] == pytest.approx(10 * NS, rel=1e-4)
    assert found["misfit"] < 1e-6
    # the same shares seen by a shortening step give the same lag
    assert blocks.bias_lag(starts, PERIOD - 350 * PS * np.array([0.0, *shares, 1.0]))["lag"] == \
        pytest.approx(10 * NS, rel=1e-4)


@pytest.mark.parametrize("tail", [[[20 * NS, 40 * NS, 0.02], [40 * NS, 60 * NS, -0.05]],
                                  [[20 * NS, 40 * NS, -0.05], [40 * NS, 60 * NS, 0.02]]])
def test_bias_figures_known(tail):
    bias = {"lag": 3 * NS, "tail": tail, "area": 1.5 * NS, "mean_delay": -0.4 * NS, "misfit": 0.01}
    figures = lb.bias_figures(bias)
    assert figures["bias_lag_ns"] == pytest.approx(1.5)
    assert figures["bias_mean_delay_ns"] == pytest.approx(-0.4)
    assert figures["bias_model_lag_ns"] == pytest.approx(3.0)
    assert figures["bias_tail_max_pct"] == pytest.approx(5.0)
    assert figures["bias_lag_misfit_pct"] == pytest.approx(1.0)
    assert lb.bias_figures({**bias, "tail": []})["bias_tail_max_pct"] == 0.0


def test_bias_figures_from_the_measured_response():
    # the row's figure is the unsigned area, not the signed sum or the lag
    found = blocks.bias_response(np.array([-0.882, 19.152, 39.152, 59.152]) * NS,
                                 PERIOD + 350 * PS * np.array([0.0, 0.55, 1.10, 0.98, 1.0]))
    figures = lb.bias_figures(found)
    assert figures["bias_lag_ns"] == pytest.approx(found["area"] * 1e9)
    assert figures["bias_lag_ns"] > abs(figures["bias_mean_delay_ns"])


@pytest.mark.parametrize("key, value", [("area", np.nan), ("lag", np.inf), ("tail", [[0.0, 20 * NS, np.nan]])])
def test_bias_figures_refuse_a_garbled_response(key, value):
    bias = {"lag": 3 * NS, "tail": [], "area": 1.5 * NS, "mean_delay": -0.4 * NS, "misfit": 0.01, key: value}
    with pytest.raises(ValueError):
        lb.bias_figures(bias)
    with pytest.raises(KeyError):
        lb.bias_figures({name: item for name, item in bias.items() if name != "area"})


def test_bias_lag_no_change():
    with pytest.raises(ValueError, match="moved the delay"):
        blocks.bias_lag(np.array([0.3, 20.3, 40.3, 60.3]) * NS, np.full(5, PERIOD))


# PFD and pump gain

def test_pump_gains_known():
    errors = [0, 0, 100 * PS, 100 * PS, 100 * PS, -500 * PS, 0]
    # 10 mV/ns late, 9 mV/ns early, on a 0.02 mV offset a cycle
    moves = [0.05e-3, 0.02e-3, 1.02e-3, 1.02e-3, 1.02e-3, -4.48e-3, 0.02e-3]
    volts = 0.6 + np.concatenate([[0], np.cumsum(moves)])
    late, early, balance = blocks.pump_gains(errors, volts)
    assert late == pytest.approx(10e-3 / NS)
    assert early == pytest.approx(9e-3 / NS)
    # an up offset balances at an early error, under the early gain
    assert balance == pytest.approx(-0.02e-3 / (9e-3 / NS))
    # a stronger down current reads as the larger early gain
    moves = [0.05e-3, 0.02e-3, 0.92e-3, 0.92e-3, 0.92e-3, -4.98e-3, 0.02e-3]
    late, early, balance = blocks.pump_gains(errors, 0.6 + np.concatenate([[0], np.cumsum(moves)]))
    assert late == pytest.approx(9e-3 / NS)
    assert early == pytest.approx(10e-3 / NS)
    # a down offset balances at a late error
    moves = [0.05e-3, -0.1e-3, 0.9e-3, 0.9e-3, 0.9e-3, -5.1e-3, -0.1e-3]
    _, _, balance = blocks.pump_gains(errors, 0.6 + np.concatenate([[0], np.cumsum(moves)]))
    assert balance == pytest.approx(0.1e-3 / (10e-3 / NS))


@pytest.mark.parametrize("errors, volts, reason", [
    ([0, 0, 100 * PS, -500 * PS], [0.6, 0.6, 0.6, 0.601], "finite vctrl"),
    ([0, 0, 100 * PS, -500 * PS], [0.6, 0.6, 0.6, np.nan, 0.6], "finite vctrl"),
    ([0, 100 * PS, -500 * PS], [0.6, 0.6, 0.601, 0.597], "two zero"),
    ([0, 0, 100 * PS, -500 * PS], [0.6, 0.6, 0.6, 0.599, 0.603], "wrong way"),
])
def test_pump_gains_bad_input(errors, volts, reason):
    with pytest.raises(ValueError, match=reason):
        blocks.pump_gains(errors, volts)


# settling against the model

def first_order(a, before=3, after=5, baseline=6 * PS, step=500 * PS):
    """Errors of a first-order loop: settled before the step, the step's own comparison, then the decay."""
    return baseline + np.concatenate([np.zeros(before), step_errors(a, step, after + 1)])


def test_mean_settling_first_order_known():
    # k * a (1 - a)^(k - 1) summed over five comparisons
    for a in (0.26, 0.5):
        expected = sum(k * a * (1 - a) ** (k - 1) for k in range(1, 6))
        assert lb.mean_settling(first_order(a), 3) == pytest.approx(expected, rel=1e-9)
    # a slower loop settles later, and a long run gives 1/a
    assert lb.mean_settling(first_order(0.26), 3) > lb.mean_settling(first_order(0.5), 3)
    assert lb.mean_settling(first_order(0.26, after=80), 3) == pytest.approx(1 / 0.26, rel=1e-6)


def test_mean_settling_is_well_conditioned():
    errors = first_order(0.26)
    noisy = errors + 2 * PS * np.array([1, -1, 1, -1, 1, -1, 1, -1, 1])
    assert lb.mean_settling(noisy, 3) == pytest.approx(lb.mean_settling(errors, 3), abs=0.05)


@pytest.mark.parametrize("errors, step_index, reason", [
    (first_order(0.26), 0, "before the step"),
    (first_order(0.26), 6, "three after"),
    (first_order(0.26, step=-500 * PS), 3, "does not show the step"),
    (np.where(np.arange(9) == 5, np.nan, first_order(0.26)), 3, "finite"),
    (first_order(0.26)[None, :], 3, "1-D"),
])
def test_mean_settling_garbled(errors, step_index, reason):
    with pytest.raises(ValueError, match=reason):
        lb.mean_settling(errors, step_index)


def test_agreement_known():
    assert lb.agreement_pct(3.3, 3.0) == pytest.approx(10.0)
    assert lb.agreement_pct(2.7, 3.0) == pytest.approx(10.0)
    # the model is the reference
    assert lb.agreement_pct(3.0, 2.5) == pytest.approx(20.0)
    for bad in ((3.0, 0.0), (np.nan, 3.0), (-1.0, 3.0)):
        with pytest.raises(ValueError):
            lb.agreement_pct(*bad)


def test_sequence_difference_worst_either_order():
    model = first_order(0.26)
    early = model + np.array([0, 0, 0, 0, 30, 5, 0, 0, 0]) * PS
    late = model + np.array([0, 0, 0, 0, 5, 0, 0, 0, 30]) * PS
    assert lb.sequence_difference(early, model, 3) == pytest.approx(30 * PS / (500 * PS))
    assert lb.sequence_difference(late, model, 3) == pytest.approx(30 * PS / (500 * PS))
    # each run is taken from its own baseline
    assert lb.sequence_difference(model + 10 * PS, model, 3) == pytest.approx(0, abs=1e-12)
    # 2 ps on every error moves it by at most 0.8 % of the step
    wobble = 2 * PS * np.array([1, -1, 1, -1, -1, 1, -1, 1, -1])
    assert lb.sequence_difference(model + wobble, model, 3) <= 0.008 + 1e-12


def test_settling_difference_known():
    model = first_order(0.30)
    # each run is taken from its own baseline, so equal settling reads zero
    assert lb.settling_difference(model + 10 * PS, model, 3) == pytest.approx(0, abs=1e-12)
    # a loop gain 20 % high reads near 17 %, and half the settling reads 100 %
    assert 0.12 < lb.settling_difference(first_order(0.36), model, 3) < 0.22
    half = first_order(0.30, step=250 * PS)
    assert lb.settling_difference(model, half, 3) == pytest.approx(0.5, rel=1e-9)
    assert lb.settling_difference(half, model, 3) == pytest.approx(1.0, rel=1e-9)
    # one comparison 30 ps off, early or late in the settling, counts the same
    for where in (4, 8):
        bumped = model + np.where(np.arange(9) == where, 30 * PS, 0.0)
        scale = np.sqrt(np.mean((bumped[4:] - bumped[0]) ** 2))
        assert lb.settling_difference(bumped, model, 3) == pytest.approx(30 * PS / np.sqrt(5) / scale, rel=1e-6)
    with pytest.raises(ValueError):
        lb.settling_difference(np.full(9, 5 * PS), model, 3)


@pytest.mark.parametrize("figure", [lb.sequence_difference, lb.settling_difference])
def test_settling_figures_reject_garbled(figure):
    model = first_order(0.26)
    with pytest.raises(ValueError):
        figure(model[:-1], model, 3)
    with pytest.raises(ValueError):
        figure(np.where(np.arange(9) == 6, np.nan, model), model, 3)
    with pytest.raises(ValueError):
        figure(model, model, 0)


def decay(a, step=500 * PS):
    """Settling after the step, less the baseline, for comparisons 1 to 5."""
    return a * step * (1 - a) ** np.arange(5)


@pytest.mark.parametrize("transistor_gain, model_gain", [(0.40, 0.25), (0.25, 0.40)])
def test_settling_figures_known_either_order(transistor_gain, model_gain):
    figures = lb.settling_figures(first_order(transistor_gain), first_order(model_gain), 3)
    cycles = {a: sum(k * a * (1 - a) ** (k - 1) for k in range(1, 6)) for a in (0.40, 0.25)}
    assert cycles[0.40] == pytest.approx(1.9168) and cycles[0.25] == pytest.approx(1.8642578125)
    settled, model = decay(transistor_gain), decay(model_gain)
    assert figures["transistor_settle_cycles"] == pytest.approx(cycles[transistor_gain], rel=1e-9)
    assert figures["model_settle_cycles"] == pytest.approx(cycles[model_gain], rel=1e-9)
    assert figures["settle_error_pct"] == pytest.approx(
        100 * np.sqrt(np.mean((settled - model) ** 2) / np.mean(settled ** 2)), rel=1e-9)
    # the first comparison after the step differs by 200 - 125 ps in either order
    assert figures["settle_step_share_pct"] == pytest.approx(100 * 75 / 500, rel=1e-9)
    assert figures["settle_mean_error_pct"] == pytest.approx(
        100 * abs(cycles[transistor_gain] - cycles[model_gain]) / cycles[model_gain], rel=1e-9)
    assert set(figures) == {"transistor_settle_cycles", "model_settle_cycles", "settle_error_pct",
                            "settle_step_share_pct", "settle_mean_error_pct"}


def test_settling_figures_unequal_both_ways():
    fast, slow = first_order(0.40), first_order(0.25)
    forward, backward = lb.settling_figures(fast, slow, 3), lb.settling_figures(slow, fast, 3)
    assert forward["settle_error_pct"] == pytest.approx(32.58, abs=0.01)
    assert backward["settle_error_pct"] == pytest.approx(44.23, abs=0.01)
    assert forward["settle_mean_error_pct"] == pytest.approx(2.818, abs=0.001)
    assert backward["settle_mean_error_pct"] == pytest.approx(2.741, abs=0.001)


@pytest.mark.parametrize("transistor, modelled", [
    (np.where(np.arange(9) == 6, np.nan, first_order(0.40)), first_order(0.25)),
    (first_order(0.40), np.where(np.arange(9) == 6, np.nan, first_order(0.25))),
    (np.array([]), first_order(0.25)),
    (first_order(0.40), np.array([])),
    (first_order(0.40, after=6), first_order(0.25)),
    (first_order(0.40), first_order(0.25, after=6)),
])
def test_settling_figures_garbled(transistor, modelled):
    with pytest.raises(ValueError):
        lb.settling_figures(transistor, modelled, 3)


def test_settling_difference_index_limits():
    # one comparison before the step and one after its own are enough; none after is refused
    model = first_order(0.30, before=1, after=1)
    faster = first_order(0.45, before=1, after=1)
    assert lb.settling_difference(faster, model, 1) == pytest.approx(abs(0.45 - 0.30) / 0.45, rel=1e-9)
    longer = first_order(0.30, before=3, after=1)
    assert lb.settling_difference(first_order(0.45, before=3, after=1), longer, longer.size - 2) == \
        pytest.approx(abs(0.45 - 0.30) / 0.45, rel=1e-9)
    with pytest.raises(ValueError):
        lb.settling_difference(longer, longer, longer.size - 1)


@pytest.mark.parametrize("step", [0.0, -500 * PS, np.nan])
def test_sequence_difference_needs_a_positive_step(step):
    model = first_order(0.26)
    with pytest.raises(ValueError):
        lb.sequence_difference(model + 5 * PS, model, 3, step=step)


def test_model_errors_first_order_known():
    from test_model import synthetic

    params = synthetic()
    errors = lb.model_errors(params, 3, 0.0, 10, 4)
    # released at lock, the step's comparison, then the decay at the loop gain
    a = params.loop_gain(3, params.vctrl_for(3, PERIOD))
    assert np.all(np.abs(errors[:4]) < 1 * PS)
    np.testing.assert_allclose(errors[4:], step_errors(a, 500 * PS, 6), atol=3 * PS)
    assert lb.mean_settling(errors, 4) == pytest.approx(sum(k * a * (1 - a) ** (k - 1) for k in range(1, 6)), rel=0.03)
    # a lagging bias makes it settle later
    lagged = lb.model_errors(synthetic(bias_lag=10 * NS), 3, 0.0, 10, 4)
    assert lb.mean_settling(lagged, 4) > lb.mean_settling(errors, 4) + 0.3
    with pytest.raises(ValueError):
        lb.model_errors(params, 3, 0.0, 10, 0)


def test_model_errors_start_at_the_transistors_first_error():
    from test_model import synthetic

    params = synthetic()
    a = params.loop_gain(3, params.vctrl_for(3, PERIOD))
    for first in (30 * PS, -30 * PS):
        errors = lb.model_errors(params, 3, first, 10, 4)
        np.testing.assert_allclose(errors[:4], first * (1 - a) ** np.arange(4), atol=0.1 * PS)
    # the step may fall on the second comparison
    errors = lb.model_errors(params, 3, 0.0, 6, 1)
    assert errors[1] == pytest.approx(-500 * PS, abs=1 * PS)


def test_compare_splits_at_the_step(tmp_path, capsys):
    times = np.array([lb.transistor_edges()[k] for k in range(lb.LOCKED_FIRST, lb.CYCLES + 1)]) + 1 * NS
    coarse = np.full(times.size, 10 * PS)
    fine = coarse.copy()
    fine[0] += 6 * PS
    fine[-1] -= 1.5 * PS
    for folder, errors in (("a", coarse), ("b", fine)):
        (tmp_path / folder).mkdir()
        for run in ("settle", "transistor"):
            np.savetxt(tmp_path / folder / f"{run}_errors.txt", np.column_stack([times, errors]))
    lb.compare(tmp_path / "a", tmp_path / "b")
    printed = capsys.readouterr().out
    assert "transistor_error_change_ps = 6.000" in printed
    assert "transistor_error_change_before_step_ps = 6.000" in printed
    assert "transistor_error_change_after_step_ps = 1.500" in printed


def test_out_en_timer_reaches_its_level_after_the_hold():
    lines, halt = lb.out_en_timer(1.2, 10.5, 20e-9)
    assert "btimer 0 timer i = 1.0e-06 * v(a_out_en) / 1.2" in lines and "ctimer timer 0 1.0e-12" in lines
    # 1 uA into 1 pF for 10.5 cycles of 20 ns
    assert halt == "v(timer) > 0.2100"
    assert lb.out_en_timer(1.2, 5, 40e-9)[1] == "v(timer) > 0.2000"


def test_out_en_timer_rejects_bad_counts():
    for cycles, period, vdd in ((0, 20e-9, 1.2), (10, -1e-9, 1.2), (10, 20e-9, 0)):
        with pytest.raises(ValueError):
            lb.out_en_timer(vdd, cycles, period)


def test_transient_puts_the_stop_before_the_run():
    text = lb.transient(1e-6, "t.txt", "v(a)", "v(timer) > 0.2100")
    rows = text.splitlines()
    assert rows.index("stop when v(timer) > 0.2100") < next(k for k, row in enumerate(rows) if row.startswith("tran "))
    assert "stop when" not in lb.transient(1e-6, "t.txt", "v(a)")
    assert "option numdgt=15" in rows


# transistor run figures from a made-up run

def _pulses(time, rises, width, ramp=20 * PS, vdd=1.2):
    volts = np.zeros_like(time)
    for rise in rises:
        volts += np.clip((time - rise) / ramp + 0.5, 0, 1) - np.clip((time - rise - width) / ramp + 0.5, 0, 1)
    return vdd * volts


def _clk_out_grid(edges):
    """ph0 of the made-up run, the twelfth of each cycle, and clk_out rises half a twelfth into each."""
    ph0 = np.array(edges) + 2 * NS
    spacing = np.diff(ph0)[:, None] / 12
    return ph0, spacing, ph0[:-1, None] + (np.arange(12)[None, :] + 0.5) * spacing


def _transistor_run(stop_after=lb.TAIL, static=3 * PS, first_step=80 * PS, dj=5 * PS):
    """A locked run of the transistor deck's edges: `static` before the step, a late error that decays
    by 0.7 a comparison after it, and one clk_out rise in each cycle `dj` late."""
    edges = lb.transistor_edges()
    ph0 = np.array(edges) + 2 * NS
    errors = np.full(ph0.size, static)
    errors[lb.STEP_EDGE] = static - lb.PHASE_STEP
    errors[lb.STEP_EDGE + 1:] = static + first_step * 0.7 ** np.arange(ph0.size - lb.STEP_EDGE - 1)
    ph24 = ph0[1:] + errors[1:]
    time = np.arange(0, ph0[-1] + stop_after, 2 * PS)
    data = {"time": time, "v(ph0)": _pulses(time, ph0, PERIOD / 2), "v(ph24)": _pulses(time, ph24, PERIOD / 2)}
    for tap in range(1, 24):
        data[f"v(xc.ph{tap})"] = _pulses(time, ph0[:-1] + tap * (ph24 - ph0[:-1]) / 24, PERIOD / 2)
    _, _, rises = _clk_out_grid(edges)
    rises[:, 0] += dj
    data["v(clk_out)"] = _pulses(time, rises.ravel(), PERIOD / 48)
    data["v(vctrl)"] = np.where(time < ph0[lb.STEP_EDGE] + 0.5 * NS, 0.67, 0.66)
    data["v(early)"] = data["v(late)"] = np.zeros_like(time)
    data["i(vsupply)"] = np.full(time.shape, -2.5e-3)
    return data, edges


def test_transistor_figures_known():
    data, edges = _transistor_run()
    checks, figures, _, errors, step_index = lb.transistor_figures(data, 1.2, edges)
    assert all(checks.values())
    assert errors.size == len(edges) - lb.LOCKED_FIRST
    assert step_index == lb.STEP_EDGE - lb.LOCKED_FIRST
    assert figures["transistor_static_phase_ps"] == pytest.approx(3, abs=0.1)
    assert figures["transistor_first_step_error_ps"] == pytest.approx(-497, abs=0.1)
    assert figures["transistor_next_error_ps"] == pytest.approx(83, abs=0.1)
    assert figures["dj_pp_ps"] == pytest.approx(5, abs=0.1)
    assert figures["power_mw"] == pytest.approx(3.0, rel=1e-3)


def test_transistor_figures_run_cut_before_the_last_feedback_edge():
    # the last ph24 rise comes about 4 ps after the last ph0 rise, and the run stops 2 ps after it
    data, edges = _transistor_run(stop_after=2 * PS, first_step=8 * PS)
    with pytest.raises(ValueError, match="comparisons"):
        lb.transistor_figures(data, 1.2, edges)


def test_transistor_edges_carry_the_step():
    edges = np.array(lb.transistor_edges())
    assert edges.size == lb.CYCLES + 1
    assert edges[0] == pytest.approx(lb.FIRST_EDGE)
    spacing = np.diff(edges)
    assert spacing[lb.STEP_EDGE - 1] == pytest.approx(PERIOD + 0.5 * NS)
    np.testing.assert_allclose(np.delete(spacing, lb.STEP_EDGE - 1), PERIOD)


def test_settling_run_holds_for_the_settled_comparisons():
    assert lb.SETTLED_COMPARISONS < lb.LOCKED_HOLD < lb.SETTLED_COMPARISONS + 1
    assert lb.out_en_timer(1.2, lb.LOCKED_HOLD, 20e-9)[1] == "v(timer) > 0.1700"


def _clk_out(data, edges, cycle, change):
    """The made-up run's clk_out with one rise taken out of `cycle` (change -1) or one put in (change +1)."""
    ph0, spacing, rises = _clk_out_grid(edges)
    rises[:, 0] += 5 * PS
    rises = rises.ravel().tolist()
    middle = ph0[cycle] + 6 * spacing[cycle, 0]
    if change < 0:
        rises.remove(min(rises, key=lambda rise: abs(rise - middle + 0.5 * spacing[cycle, 0])))
    else:
        rises.append(middle)
    return {**data, "v(clk_out)": _pulses(data["time"], sorted(rises), PERIOD / 48)}


@pytest.mark.parametrize("change", [-1, 1])
def test_transistor_count_needs_exactly_twelve_rises(change):
    # the cycle after the step lies outside the DJ window, so only the count sees the change
    data, edges = _transistor_run()
    cycle = lb.STEP_EDGE + 1
    checks, figures, _, _, _ = lb.transistor_figures(_clk_out(data, edges, cycle, change), 1.2, edges)
    assert not checks["transistor_count_ok"]
    assert (figures["transistor_rises_min"], figures["transistor_rises_max"]) == ((11, 12) if change < 0 else (12, 13))
    assert lb.locked({"settle_locked_ok": True}, checks) == 0


@pytest.mark.parametrize("flag", ["v(early)", "v(late)"])
def test_transistor_flag_high_before_the_step_fails(flag):
    data, edges = _transistor_run()
    ph0 = np.array(edges) + 2 * NS
    at = ph0[lb.LOCKED_FIRST + 1] + 1.5 * NS
    data[flag] = _pulses(data["time"], [at - 0.5 * NS], 1 * NS)
    checks, _, _, _, _ = lb.transistor_figures(data, 1.2, edges)
    assert not checks["transistor_flags_ok"]
    assert all(value for name, value in checks.items() if name != "transistor_flags_ok")
    assert lb.locked({"settle_locked_ok": True}, checks) == 0


def test_transistor_flag_high_after_the_step_is_allowed():
    # the sampler may read early at the step's own comparison, which the loop then corrects
    data, edges = _transistor_run()
    ph0 = np.array(edges) + 2 * NS
    data["v(early)"] = _pulses(data["time"], [ph0[lb.STEP_EDGE] + 1 * NS], 1 * NS)
    checks, _, _, _, _ = lb.transistor_figures(data, 1.2, edges)
    assert all(checks.values())


def test_transistor_dj_window_ends_before_the_step():
    # clk_out rises 40 ps late from the cycle that ends at the delayed edge on leave DJ at the locked 5 ps
    assert all(run[4] < run[2] for run in lb.RUNS.values())
    data, edges = _transistor_run()
    _, _, rises = _clk_out_grid(edges)
    rises[:, 0] += 5 * PS
    rises[lb.STEP_EDGE - 1:] += 40 * PS
    data["v(clk_out)"] = _pulses(data["time"], rises.ravel(), PERIOD / 48)
    _, figures, _, _, _ = lb.transistor_figures(data, 1.2, edges)
    assert figures["dj_pp_ps"] == pytest.approx(5, abs=0.1)


def test_transistor_dj_on_the_twelfth_of_a_period():
    # every clk_out rise in the locked cycles 8 ps late on a T/12 grid leaves DJ at zero
    data, edges = _transistor_run()
    rises = _clk_out_grid(edges)[2] + 8 * PS
    data["v(clk_out)"] = _pulses(data["time"], rises.ravel(), PERIOD / 48)
    _, figures, _, _, _ = lb.transistor_figures(data, 1.2, edges)
    assert figures["dj_pp_ps"] == pytest.approx(0, abs=0.1)


def test_transistor_dj_window_holds_exactly_the_locked_cycles():
    # the first locked cycle 12 ps late counts, the cycles on either side of the window do not
    data, edges = _transistor_run()
    _, _, rises = _clk_out_grid(edges)
    rises[:, 0] += 5 * PS
    rises[lb.LOCKED_FIRST - 1] += 30 * PS
    rises[lb.LOCKED_FIRST] += 12 * PS
    rises[lb.LOCKED_LAST] += 40 * PS
    data["v(clk_out)"] = _pulses(data["time"], rises.ravel(), PERIOD / 48)
    _, figures, _, _, _ = lb.transistor_figures(data, 1.2, edges)
    assert figures["dj_pp_ps"] == pytest.approx(17, abs=0.1)


# settling run figures from a made-up run

SETTLE_ERRORS = np.array([12, -8, 5, 3, -20, 7, 1, 4]) * PS


def _settling_run(lock_edge=10, errors=SETTLE_ERRORS, band=2, last_band=None, out_en=True, cycles=20):
    """A settling run that enters LOCKED 1 ns after reference edge `lock_edge`, with the errors given for the
    last comparisons and 200 ps late ones before them."""
    edges = lb.FIRST_EDGE + PERIOD * np.arange(cycles + 1)
    time = np.arange(0, edges[-1] + PERIOD / 2, 5 * PS)
    ph0 = edges + 2 * NS
    late = np.full(ph0.size, 200 * PS)
    late[-errors.size:] = errors
    switch = edges[lock_edge] + 1 * NS
    bits = (band >> 1, band & 1)
    final = bits if last_band is None else (last_band >> 1, last_band & 1)
    changed = edges[-len(errors)] - PERIOD / 2

    def level(before, after, at):
        return 1.2 * np.where(time < at, before, after).astype(float)

    data = {"time": time, "v(ref_clk)": _pulses(time, edges, PERIOD / 2), "v(ph0)": _pulses(time, ph0, PERIOD / 2),
            "v(ph24)": _pulses(time, ph0 + late, PERIOD / 2),
            "v(a_state1)": level(0, 1, switch), "v(a_state0)": level(0, 0, switch),
            "v(a_band1)": level(bits[0], final[0], changed), "v(a_band0)": level(bits[1], final[1], changed),
            "v(a_out_en)": level(0, int(out_en), switch + PERIOD)}
    return data, list(edges)


def test_settle_figures_known():
    data, edges = _settling_run()
    checks, figures, _, errors = lb.settle_figures(data, 1.2, 2, edges)
    assert checks == {"settle_locked_ok": True, "settle_out_en_ok": True, "settle_band_ok": True,
                      "settle_error_ok": True}
    # the switch 1 ns after edge 10 is read a quarter period after that edge
    assert figures["settle_lock_cycle"] == pytest.approx(10.25)
    assert figures["settle_static_phase_ps"] == pytest.approx(0.5, abs=0.01)
    assert figures["settle_error_max_last_ps"] == pytest.approx(20, abs=0.01)
    np.testing.assert_allclose(errors[-8:], SETTLE_ERRORS, atol=0.01 * PS)


@pytest.mark.parametrize("worst_first", [True, False])
def test_settle_error_max_either_order(worst_first):
    errors = np.array([-24, 3, 2, 1, 0, 1, 2, 23]) * PS
    data, edges = _settling_run(errors=errors if worst_first else errors[::-1])
    _, figures, _, _ = lb.settle_figures(data, 1.2, 2, edges)
    assert figures["settle_error_max_last_ps"] == pytest.approx(24, abs=0.01)


@pytest.mark.parametrize("where, settled", [(-8, False), (-1, False), (-9, True)])
def test_settle_error_outside_the_window(where, settled):
    errors = np.concatenate([[3 * PS], SETTLE_ERRORS])
    errors[where] = 30 * PS
    data, edges = _settling_run(errors=errors)
    checks, _, _, _ = lb.settle_figures(data, 1.2, 2, edges)
    assert checks["settle_error_ok"] == settled
    assert lb.locked(checks, {"transistor_count_ok": True}) == int(settled)


def test_settle_checks_each_fail_alone():
    edges = _settling_run()[1]
    never = _settling_run()[0]
    never["v(a_state1)"] = np.zeros_like(never["time"])
    runs = {"settle_band_ok": _settling_run(last_band=1)[0], "settle_out_en_ok": _settling_run(out_en=False)[0],
            "settle_locked_ok": never}
    for failed, data in runs.items():
        checks, _, _, _ = lb.settle_figures(data, 1.2, 2, edges)
        assert [name for name, value in checks.items() if not value] == [failed]
        assert lb.locked(checks, {"transistor_count_ok": True}) == 0
    _, figures, _, _ = lb.settle_figures(never, 1.2, 2, edges)
    assert figures["settle_lock_cycle"] == -1
    # the band is judged against the one the bench asked for
    checks, _, _, _ = lb.settle_figures(_settling_run(band=1)[0], 1.2, 2, edges)
    assert not checks["settle_band_ok"]


def test_settle_figures_refuse_a_level_between_the_rails():
    data, edges = _settling_run()
    data["v(a_band0)"] = np.full_like(data["time"], 0.6)
    with pytest.raises(ValueError, match="between the rails"):
        lb.settle_figures(data, 1.2, 2, edges)


def test_transistor_dj_window_holds_its_last_cycle():
    # the last cycle inside the window, 30 ps late, counts
    data, edges = _transistor_run()
    _, _, rises = _clk_out_grid(edges)
    rises[:, 0] += 5 * PS
    rises[lb.LOCKED_LAST - 1] += 30 * PS
    data["v(clk_out)"] = _pulses(data["time"], rises.ravel(), PERIOD / 48)
    _, figures, _, _, _ = lb.transistor_figures(data, 1.2, edges)
    assert figures["dj_pp_ps"] == pytest.approx(35, abs=0.1)


def test_transistor_count_from_the_first_whole_cycle():
    data, edges = _transistor_run()
    checks, figures, _, _, _ = lb.transistor_figures(_clk_out(data, edges, 1, -1), 1.2, edges)
    assert not checks["transistor_count_ok"]
    assert figures["transistor_rises_min"] == 11


def test_transistor_taps_from_the_first_whole_cycle():
    data, edges = _transistor_run()
    ph0 = np.array(edges) + 2 * NS
    ph24 = ph0[1:] + 3 * PS
    tap = {k: ph0[:-1] + k * (ph24 - ph0[:-1]) / 24 for k in (7, 8)}
    tap[7][1], tap[8][1] = tap[8][1], tap[7][1]
    for k in (7, 8):
        data[f"v(xc.ph{k})"] = _pulses(data["time"], tap[k], PERIOD / 2)
    checks, _, _, _, _ = lb.transistor_figures(data, 1.2, edges)
    assert [name for name, value in checks.items() if not value] == ["transistor_taps_ok"]


@pytest.mark.parametrize("dip, corrected", [(0.66, True), (0.675, False)])
def test_transistor_step_reads_vctrl_just_before_the_next_comparison(dip, corrected):
    # vctrl moves to `dip` after the step and on to 0.68 V half a nanosecond before the next
    # comparison; the check reads it 1 ns before that comparison, so only the dip counts
    data, edges = _transistor_run()
    ph0 = np.array(edges) + 2 * NS
    time = data["time"]
    moved = ph0[lb.STEP_EDGE + 1] - 0.5 * NS
    data["v(vctrl)"] = np.where(time < ph0[lb.STEP_EDGE] + 0.5 * NS, 0.67, np.where(time < moved, dip, 0.68))
    checks, _, _, _, _ = lb.transistor_figures(data, 1.2, edges)
    assert checks["transistor_step_ok"] == corrected


@pytest.mark.parametrize("signal, failed", [("v(a_state0)", "settle_locked_ok"), ("v(a_out_en)", "settle_out_en_ok")])
def test_settle_checks_read_the_last_cycle(signal, failed):
    # LOCKED left, or out_en dropped, 1 ns after the last reference edge
    data, edges = _settling_run()
    time = data["time"]
    late = time >= edges[-1] + 1 * NS
    data[signal] = np.where(late, 1.2 - data[signal], data[signal])
    checks, _, _, _ = lb.settle_figures(data, 1.2, 2, edges)
    assert [name for name, value in checks.items() if not value] == [failed]
