import math

import numpy as np
import pytest

from weave import model, port

NS = 1e-9
SPAN = 0.35 / math.log(1.9)  # V per e-fold of delay, a 1.9:1 band between v_lo and v_hi


def synthetic(exponent):
    """Four bands 1.45 apart and 1.9:1 each, with the pump set so that a = 0.26 (D / 20 ns)**exponent."""
    line_vctrl = [0.0, 0.3, 0.4, 0.575, 0.75, 1.2]
    pump_vctrl = list(np.linspace(0.0, 1.2, 49))

    def delay(band, vctrl):
        return 20 * NS * 1.45 ** (3 - band) * math.exp(-(vctrl - 0.575) / SPAN)

    def current(band, vctrl):
        return 0.26 * (delay(band, vctrl) / (20 * NS)) ** exponent * 4e-12 * SPAN / delay(band, vctrl)

    rows = [[current(band, v) for v in pump_vctrl] for band in range(4)]
    return model.Params(corner="synthetic", vdd=1.2, line_vctrl=line_vctrl,
                        delay=[[delay(band, v) for v in line_vctrl] for band in range(4)], pump_vctrl=pump_vctrl,
                        i_up=rows, i_dn=rows, i_fwin=rows, leakage=[[0.0] * len(pump_vctrl)] * 4,
                        reset_width=250e-12, cap_vctrl=[0.0, 1.2], loop_cap=[4e-12, 4e-12],
                        v_lo=0.4, v_hi=0.75, vpre=0.7, vclamp=0.35, vclamph=0.8, preset_tau=30 * NS,
                        sampler_delay=[20 * NS, 40 * NS], early=[-40e-12] * 2, late=[70e-12] * 2,
                        bias_lag=0.0, gain_band=3, gain_vctrl=0.575, gain_period=20 * NS,
                        gain_late=current(3, 0.575) / 4e-12, gain_early=current(3, 0.575) / 4e-12,
                        balance=0.0)


# band count
def test_band_count_known():
    assert port.band_count(16, 2, 2) == 4  # 2, 4, 8, 16
    assert port.band_count(16.1, 2, 2) == 5
    assert port.band_count(1.5, 2, 1.5) == 1
    assert port.band_count(8, 2, 1.5) == 1 + math.ceil(math.log(4) / math.log(1.5))


def test_band_count_step_over_span_fails():
    assert port.band_count(16, 2, 1.5) == 1 + math.ceil(math.log(8) / math.log(1.5))
    with pytest.raises(ValueError):
        port.band_count(16, 1.5, 2)


@pytest.mark.parametrize("values", [(float("nan"), 2, 1.5), (16, 1.0, 1.0), (16, 2, -1.5), (0.5, 2, 1.5),
                                    (16, True, 1.5)])
def test_band_count_garbled_fails(values):
    with pytest.raises(ValueError):
        port.band_count(*values)


def test_even_span_inverts_the_cover():
    assert port.even_span(16, 4, 0.0) == pytest.approx(2)
    assert port.even_span(2 ** 4 / 1.1 ** 3, 4) == pytest.approx(2)
    assert port.even_span(13.84, 1) == pytest.approx(13.84)
    with pytest.raises(ValueError):
        port.even_span(16, 0)
    with pytest.raises(ValueError):
        port.even_span(16, 4, float("nan"))


# loop gain
def test_gain_exponent_known():
    assert port.gain_exponent(0.4, 0.2, 40 * NS, 20 * NS) == pytest.approx(1)
    assert port.gain_exponent(0.4, 0.1, 40 * NS, 20 * NS) == pytest.approx(2)
    assert port.gain_exponent(0.2, 0.4, 40 * NS, 20 * NS) == pytest.approx(-1)


@pytest.mark.parametrize("values", [(0.4, 0.2, 20 * NS, 40 * NS), (0.4, 0.2, 20 * NS, 20 * NS),
                                    (0.4, float("nan"), 40 * NS, 20 * NS), (0.0, 0.2, 40 * NS, 20 * NS)])
def test_gain_exponent_garbled_fails(values):
    with pytest.raises(ValueError):
        port.gain_exponent(*values)


def test_gain_window_without_lag():
    low, high = port.gain_window(0.0, 20 * NS)
    assert low == pytest.approx(0.145, abs=0.002)
    assert high == pytest.approx(0.456, abs=0.002)
    assert model.bandwidth_fraction(low, 0.0, 20 * NS) == pytest.approx(port.BANDWIDTH_LOW, rel=1e-4)


def test_gain_window_lag_lowers_the_top():
    assert port.gain_window(2 * NS, 20 * NS)[1] < port.gain_window(0.0, 20 * NS)[1] - 0.005


def test_gain_window_limits_swapped_fail():
    with pytest.raises(ValueError):
        port.gain_window(0.0, 20 * NS, low=0.10, high=0.025)


def test_steepest_both_orders():
    assert port.steepest([1.5, 1.0]) == (0, 1.5)
    assert port.steepest([1.0, 1.5]) == (1, 1.5)
    assert port.steepest([0.9, 1.5, 1.0]) == (1, 1.5)
    with pytest.raises(ValueError):
        port.steepest([1.0, float("nan")])
    with pytest.raises(ValueError):
        port.steepest([])


# whole fit
def test_band_table_known():
    table = port.band_table(synthetic(1.0))
    assert table["span"] == pytest.approx([1.9] * 4, rel=1e-3)
    assert table["fmin"][1] / table["fmin"][0] == pytest.approx(1.45, rel=1e-3)
    assert table["exponent"] == pytest.approx([1.0] * 4, abs=0.01)
    assert table["gain_fast"][3] == pytest.approx(0.26 * math.exp(-0.175 / SPAN), rel=0.01)


def test_range_figures_known():
    figures = port.range_figures(synthetic(1.5))
    coverage = 1.9 * 1.45 ** 3
    assert figures["coverage_now"] == pytest.approx(coverage, rel=1e-3)
    assert figures["coverage_needed"] == pytest.approx(3 * coverage, rel=1e-3)
    assert figures["bands_measured_step"] == 7  # 1 + ceil(ln(17.38 / 1.9) / ln 1.45) = 1 + ceil(5.96)
    assert figures["bands_overlap_min"] == 6  # steps of 1.9 / 1.1: 1 + ceil(4.05)
    assert figures["exponent_max"] == pytest.approx(1.5, abs=0.01)
    assert figures["four_band_spread_max"] == pytest.approx(
        port.even_span(3 * coverage, 4) ** 1.5, rel=0.02)
    assert figures["one_band_spread_min"] == pytest.approx(6 ** 1.5, rel=0.02)
    assert figures["gain_window"] == pytest.approx(0.456 / 0.145, rel=0.02)


def test_range_figures_missing_band_fails():
    params = synthetic(1.0)
    params.delay[2] = None
    for name in ("i_up", "i_dn", "i_fwin", "leakage"):
        getattr(params, name)[2] = None
    with pytest.raises(ValueError):
        port.range_figures(params)
