"""What a 25 to 150 MHz range would ask of the banded line, from a model fit."""

import math

import numpy
from scipy.optimize import brentq

from weave import line, model

PORTED_RANGE = 2.0  # 25 to 50 MHz
ORIGINAL_RANGE = 6.0  # 25 to 150 MHz
BANDWIDTH_LOW = 0.025  # fref/40
BANDWIDTH_HIGH = 0.10  # fref/10
OVERLAP_MIN = 0.10
CODE_BANDS = 4  # two band bits


def _ratio(value, name):
    if isinstance(value, bool) or not (isinstance(value, (int, float)) and math.isfinite(value) and value > 1):
        raise ValueError(f"{name} must be a finite ratio above 1, got {value!r}")
    return float(value)


def band_count(coverage, span, step):
    """Bands of span `span` (fmax/fmin), each starting `step` times above the one before, that cover
    `coverage` (highest over lowest frequency)."""
    coverage, span, step = _ratio(coverage, "coverage"), _ratio(span, "span"), _ratio(step, "step")
    if step > span:
        raise ValueError(f"a step of {step} over bands of span {span} leaves gaps")
    if span >= coverage:
        return 1
    return 1 + math.ceil(math.log(coverage / span) / math.log(step) - 1e-12)


def even_span(coverage, bands, overlap=OVERLAP_MIN):
    """Span of each of `bands` equal bands that cover `coverage` with adjacent bands overlapping by exactly
    `overlap` (fmax of one over fmin of the next, less 1)."""
    coverage = _ratio(coverage, "coverage")
    if isinstance(bands, bool) or not (isinstance(bands, int) and bands >= 1):
        raise ValueError(f"bands must be a positive count, got {bands!r}")
    if not (math.isfinite(overlap) and overlap >= 0):
        raise ValueError(f"overlap must be finite and not negative, got {overlap!r}")
    return (coverage * (1 + overlap) ** (bands - 1)) ** (1 / bands)


def gain_exponent(gain_slow, gain_fast, delay_slow, delay_fast):
    """p in a ~ D**p across one band, from the loop gain and line delay at its slow and fast ends."""
    values = (gain_slow, gain_fast, delay_slow, delay_fast)
    if any(isinstance(value, bool) or not (math.isfinite(value) and value > 0) for value in values):
        raise ValueError(f"gains and delays must be positive and finite, got {values}")
    if not delay_slow > delay_fast:
        raise ValueError(f"the slow end's delay {delay_slow!r} must exceed the fast end's {delay_fast!r}")
    return math.log(gain_slow / gain_fast) / math.log(delay_slow / delay_fast)


def gain_window(lag, period, tail=(), low=BANDWIDTH_LOW, high=BANDWIDTH_HIGH):
    """(a at which the bandwidth is `low`, a at which it is `high`), both as fractions of fref, through the
    model's own response with the bias lag and tail."""
    if not 0 < low < high < 0.5:
        raise ValueError(f"bandwidth limits must rise inside 0 to fref/2, got {low!r}, {high!r}")

    def gain_for(fraction):
        return brentq(lambda a: model.bandwidth_fraction(a, lag, period, tail) - fraction, 1e-4, 0.99, xtol=1e-9)

    return gain_for(low), gain_for(high)


def band_table(params):
    """Per band of a fit: band edges, spans and overlaps (line.band_figures), loop gain at v_lo and v_hi,
    and the exponent of a against D."""
    bands = params.bands()
    if bands != list(range(4)):
        raise ValueError(f"{params.corner}: all four bands are needed, fit holds {bands}")
    slow = [params.line_delay(band, params.v_lo) for band in bands]
    fast = [params.line_delay(band, params.v_hi) for band in bands]
    table = line.band_figures(slow, fast)
    table["gain_slow"] = numpy.array([params.loop_gain(band, params.v_lo) for band in bands])
    table["gain_fast"] = numpy.array([params.loop_gain(band, params.v_hi) for band in bands])
    table["exponent"] = numpy.array([gain_exponent(table["gain_slow"][band], table["gain_fast"][band],
                                                   slow[band], fast[band]) for band in bands])
    return table


def steepest(exponents):
    """(band, exponent) of the band whose loop gain falls fastest with D."""
    exponents = numpy.asarray(exponents, dtype=float)
    if exponents.ndim != 1 or exponents.size == 0 or not numpy.all(numpy.isfinite(exponents)):
        raise ValueError(f"exponents must be a non-empty row of finite values, got {exponents}")
    band = int(numpy.argmax(exponents))
    return band, float(exponents[band])


def range_figures(params, period=20e-9):
    """Figures for the original's 6:1 range on the banded line of one fit.

    The present bands cover the ported 2:1 with some margin at each end for process, supply and
    temperature. The 6:1 range keeps that margin, so its coverage at this corner is the present one
    times 6/2.
    """
    table = band_table(params)
    coverage_now = table["fmax"][-1] / table["fmin"][0]
    coverage = coverage_now * ORIGINAL_RANGE / PORTED_RANGE
    span_mean = float(numpy.exp(numpy.mean(numpy.log(table["span"]))))
    step_mean = float((table["fmin"][-1] / table["fmin"][0]) ** (1 / (len(table["fmin"]) - 1)))
    gain_low, gain_high = gain_window(params.bias_lag, period, params.bias_tail)
    window = gain_high / gain_low
    four_span = even_span(coverage, CODE_BANDS)
    band, exponent = steepest(table["exponent"])
    flattest = float(numpy.min(table["exponent"]))
    return {
        "coverage_now": float(coverage_now),
        "coverage_needed": float(coverage),
        "span_mean": span_mean,
        "step_mean": step_mean,
        "bands_measured_step": band_count(coverage, span_mean, step_mean),
        "bands_overlap_min": band_count(coverage, span_mean, span_mean / (1 + OVERLAP_MIN)),
        "four_band_span": four_span,
        "gain_low": gain_low,
        "gain_high": gain_high,
        "gain_window": window,
        "gain_now_min": float(numpy.min(table["gain_fast"])),
        "gain_now_max": float(numpy.max(table["gain_slow"])),
        "steepest_band": band,
        "exponent_max": exponent,
        "exponent_min": flattest,
        "four_band_spread_max": four_span ** exponent,
        "four_band_spread_min": four_span ** flattest,
        "one_band_spread_min": ORIGINAL_RANGE ** flattest,
        "top_delay": params.line_delay(3, params.vdd),
    }
