"""Bench loop: the settling run and the transistor run at 50 MHz, x12."""

import math
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from weave import behavioural, blocks, decks, line, model, model_bench, spice, waves

ROOT = decks.ROOT

# 50 MHz in CI; the 35 MHz record sets APUS_FREF_MHZ
FREF = float(os.environ.get("APUS_FREF_MHZ", "50")) * 1e6
PERIOD = 1 / FREF
FIRST_EDGE = blocks.FIRST_EDGE
PHASE_STEP = 0.5e-9
LOCK_WINDOW = 25e-12
PEAK_COMPARISONS = 3  # after a step, the late error peaks within this many comparisons
TABLE_PARTS = 3
# ngspice runs at once, the transistor and settling runs included; a hand run beside others can set fewer
WORKERS = int(os.environ.get("APUS_WORKERS", "3"))

# transistor run: reference cycles, the edge whose ph8 rise releases the PFD, the first delayed
# edge, first and last ph0 edge of the locked cycles, and the start voltage ("lock" or "preset")
RUNS = {"ci": (13, 1, 6, 2, 5, "lock"), "full": (40, 0, 28, 20, 27, "preset")}
TAIL = 0.5e-9  # the transistor run stops this long after the last ph0 rise, once its ph24 rise is in
CYCLES, RELEASE_EDGE, STEP_EDGE, LOCKED_FIRST, LOCKED_LAST, START = RUNS[os.environ.get("APUS_LOOP_RUN", "ci")]
MAX_STEP = float(os.environ.get("APUS_MAX_STEP_PS", "20")) * 1e-12
# ngspice time-outs of the two runs, about three times their wall time in CI with every core busy
# (the transistor run took about 13 minutes, the settling run 14), scaled by length and step
STRETCH = 50e6 / FREF * 20e-12 / MAX_STEP
TRANSISTOR_MINUTES = math.ceil(45 * STRETCH * CYCLES / 13)
SETTLE_MINUTES = math.ceil(45 * STRETCH)

# settling run
SETTLE_CYCLES = 72
RESET_CYCLES = 2
SETTLED_COMPARISONS = 8
# The settling run stops half a cycle after the last of the settled comparisons that follow out_en's rise.
LOCKED_HOLD = SETTLED_COMPARISONS + 0.5
TIMER_CURRENT, TIMER_CAP = 1e-6, 1e-12

LOGIC_INPUTS = ["ref_clk", "rst_n", "ph0", "early", "late", "long", "inper", "sat_lo", "sat_hi",
                "mult1", "mult0", "ovr_en", "ovr1", "ovr0"]
LOGIC_OUTPUTS = (["band1", "band0", "preset", "pfd_hold", "hlock_en", "out_en"]
                 + [f"set_en{k}" for k in range(23, -1, -1)] + [f"rst_en{k}" for k in range(23, -1, -1)]
                 + ["lock", "cal_fail", "state1", "state0"])
LOCKED_STATE = 2


# line and pump figures

def delay_slope(vctrls, delays, at):
    """K_DL = -dD/dvctrl at `at` from a quadratic through the nearest points, positive as designed."""
    vctrls = numpy.asarray(vctrls, dtype=float)
    delays = numpy.asarray(delays, dtype=float)
    if vctrls.shape != delays.shape or vctrls.size < 3 or not numpy.all(numpy.isfinite(delays)):
        raise ValueError("need three or more finite delays, one per vctrl")
    if not vctrls[0] <= at <= vctrls[-1]:
        raise ValueError(f"{at:.4f} V lies outside the measured vctrl range")
    nearest = numpy.sort(numpy.argsort(numpy.abs(vctrls - at))[:3])
    coefficients = numpy.polyfit(vctrls[nearest], delays[nearest], 2)
    slope = -numpy.polyval(numpy.polyder(coefficients), at)
    if not slope > 0:
        raise ValueError(f"the line gets longer as vctrl rises (dD/dv = {-slope:.3g} s/V)")
    return float(slope)


def lock_voltage(vctrls, delays, period):
    """vctrl at which D equals the period, interpolated on log D, which is near linear in vctrl."""
    vctrls = numpy.asarray(vctrls, dtype=float)
    delays = numpy.asarray(delays, dtype=float)
    if vctrls.shape != delays.shape or vctrls.size < 2 or not numpy.all(delays > 0):
        raise ValueError("need two or more positive delays, one per vctrl")
    if numpy.any(numpy.diff(delays) >= 0):
        raise ValueError("delays must fall as vctrl rises")
    if not delays[-1] <= period <= delays[0]:
        raise ValueError(f"{period * 1e9:.2f} ns lies outside {delays[-1] * 1e9:.2f} to {delays[0] * 1e9:.2f} ns")
    return float(numpy.interp(numpy.log(period), numpy.log(delays[::-1]), vctrls[::-1]))


def pump_current(i_up, i_dn):
    """Mean of the up current pushed into vctrl and the down current pulled out, both positive."""
    for name, value in (("up", i_up), ("down", i_dn)):
        if not (numpy.isfinite(value) and value > 0):
            raise ValueError(f"{name} current {value!r} A has the wrong sign or is missing")
    return (i_up + i_dn) / 2


def band_for(centres, period):
    """Band whose delay at mid-window lies nearest the period on a log scale."""
    centres = numpy.asarray(centres, dtype=float)
    if centres.shape != (4,) or not numpy.all(centres > 0):
        raise ValueError("need a positive delay for each of the 4 bands")
    return int(numpy.argmin(numpy.abs(numpy.log(centres / period))))


# waveform figures

def _window(time, start, stop):
    time = numpy.asarray(time, dtype=float)
    if not (numpy.isfinite(start) and numpy.isfinite(stop) and start < stop):
        raise ValueError("window must run forward")
    if start < time[0] or stop > time[-1]:
        raise ValueError("window reaches outside the run")
    return (time >= start) & (time <= stop)


def rises_per_cycle(rises, ph0):
    """Number of rises in each cycle from one ph0 edge to the next."""
    rises = numpy.asarray(rises, dtype=float)
    ph0 = numpy.asarray(ph0, dtype=float)
    if ph0.size < 2:
        raise ValueError("need two ph0 edges or more")
    return numpy.histogram(rises, bins=ph0)[0]


def edges_in(edges, start, stop):
    """Edges at or after start and before stop."""
    edges = numpy.asarray(edges, dtype=float)
    if not start < stop:
        raise ValueError("window must run forward")
    return edges[(edges >= start) & (edges < stop)]


def taps_in_order(tap_rises, ph0):
    """True when, in every cycle between ph0 edges, taps 1 to 24 each rise once and in order.

    tap_rises[k] holds the rising edges of tap k; a cycle runs from a ph0 edge to
    that edge plus 1.5 of its cycles, so that ph24 of the same edge is inside it.
    """
    if len(tap_rises) != 25:
        raise ValueError("need the rising edges of all 25 taps")
    ph0 = numpy.asarray(ph0, dtype=float)
    if ph0.size < 2:
        raise ValueError("need two ph0 edges or more")
    for start, stop in zip(ph0[:-1], ph0[1:]):
        previous = start
        for tap in range(1, 25):
            edges = numpy.asarray(tap_rises[tap], dtype=float)
            later = edges[edges > previous]
            if later.size == 0 or later[0] > start + 1.5 * (stop - start):
                return False
            previous = later[0]
        if previous < stop - 0.5 * (stop - start):
            return False
    return True


def average_power(time, current, vdd, start, stop):
    """Mean power drawn from the supply between start and stop.

    ngspice gives the current into the source's positive node, so a supply that
    delivers power reads negative current.
    """
    time = numpy.asarray(time, dtype=float)
    current = numpy.asarray(current, dtype=float)
    if time.shape != current.shape or not numpy.all(numpy.isfinite(current)):
        raise ValueError("current must be finite and sampled with time")
    inside = _window(time, start, stop)
    span = numpy.concatenate([[start], time[inside], [stop]])
    drawn = numpy.interp(span, time, -current)
    power = vdd * numpy.trapezoid(drawn, span) / (stop - start)
    if not power > 0:
        raise ValueError(f"supply power {power:.3g} W is not positive")
    return float(power)


def vctrl_ripple(time, vctrl, ph0):
    """Worst peak-to-peak vctrl within one cycle between consecutive ph0 edges."""
    time = numpy.asarray(time, dtype=float)
    vctrl = numpy.asarray(vctrl, dtype=float)
    ph0 = numpy.asarray(ph0, dtype=float)
    if time.shape != vctrl.shape or not numpy.all(numpy.isfinite(vctrl)):
        raise ValueError("vctrl must be finite and sampled with time")
    if ph0.size < 2:
        raise ValueError("need two ph0 edges or more")
    worst = 0.0
    for start, stop in zip(ph0[:-1], ph0[1:]):
        inside = _window(time, start, stop)
        if numpy.count_nonzero(inside) < 2:
            raise ValueError("too few samples in a cycle")
        worst = max(worst, float(numpy.ptp(vctrl[inside])))
    return worst


def step_corrected(errors, step_index, vctrl_before, vctrl_after):
    """True when a reference delayed by a step is answered by a longer line.

    The delayed edge shows ph24 early once; the pump must then lower vctrl, so the
    next errors are late and shrink toward the baseline of the settled errors before the step.
    The line's bias follows vctrl with a lag of about half a reference period, so the
    late error may grow for a comparison or two before it shrinks; the largest one must
    come within PEAK_COMPARISONS and the last must be under half of it.
    """
    errors = numpy.asarray(errors, dtype=float)
    if not 1 <= step_index < errors.size - 2:
        raise ValueError("need errors before the step and two after it")
    baseline = numpy.median(errors[:step_index])
    residual = errors[step_index + 1:] - baseline
    early = errors[step_index] - baseline < -PHASE_STEP / 2
    lengthened = residual[0] > 0 and vctrl_after < vctrl_before
    peak = int(numpy.argmax(residual))
    shrinking = peak < PEAK_COMPARISONS and abs(residual[-1]) < residual[peak] / 2
    return bool(early and lengthened and shrinking)


def settled(errors, count=SETTLED_COMPARISONS, window=LOCK_WINDOW):
    """True when the last `count` errors all lie within the lock window."""
    errors = numpy.asarray(errors, dtype=float)
    if errors.size < count or not numpy.all(numpy.isfinite(errors)):
        raise ValueError(f"need {count} finite errors")
    return bool(numpy.all(numpy.abs(errors[-count:]) < window))


def first_at(times, values, wanted):
    """First time at which a sampled code equals `wanted`, or None."""
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values)
    hits = numpy.flatnonzero(values == wanted)
    return float(times[hits[0]]) if hits.size else None


def code(vdd, bits):
    """Integer code from sampled logic levels, most significant bit first; a level near vdd/2 fails."""
    levels = numpy.asarray([numpy.asarray(bit, dtype=float) for bit in bits])
    if numpy.any(numpy.abs(levels - vdd / 2) < 0.3 * vdd):
        raise ValueError("a logic level lies between the rails")
    value = numpy.zeros(levels.shape[1:], dtype=int)
    for level in levels:
        value = 2 * value + (level > vdd / 2)
    return value


def locked(settle_checks, transistor_checks):
    """loop.locked: both runs must pass every one of their own checks."""
    checks = {**settle_checks, **transistor_checks}
    if not settle_checks or not transistor_checks:
        raise ValueError("both runs must report their checks")
    return int(all(bool(value) for value in checks.values()))


# line measurements

def line_grid(vdd):
    low, high = decks.V_LO * vdd, decks.V_HI * vdd
    return numpy.linspace(low - 0.08, high + 0.04, 9)


def measure_line(folder, header, netlist, vdd):
    """Band for the reference, its delay table with the macro's tap loads, and the lock voltage."""
    middle = (decks.V_LO + decks.V_HI) / 2 * vdd
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = [pool.submit(line.delays, folder, header, netlist, vdd, band, [middle], f"band{band}") for band in range(4)]
        centres = [run.result()[0][0] for run in runs]
    band = band_for(centres, PERIOD)
    grid = line_grid(vdd)

    # every point is its own transient, so the table splits into decks that run at once
    with ThreadPoolExecutor(max_workers=min(TABLE_PARTS, WORKERS)) as pool:
        runs = [pool.submit(line.delays, folder, header, netlist, vdd, band, part, f"table{index}")
                for index, part in enumerate(numpy.array_split(grid, TABLE_PARTS))]
        delays = numpy.concatenate([run.result()[0] for run in runs])
    vlock = lock_voltage(grid, delays, PERIOD)
    return band, grid, delays, vlock


# transistor run

def core_wiring():
    """dll_core without its includes, so that the blocks come from the signoff netlist alone."""
    text = (ROOT / "cells" / "dll_core.spice").read_text()
    return "\n".join(row for row in text.splitlines() if not row.lower().startswith(".include"))


def line_path():
    """Hierarchical name of the line inside instance xc of dll_core."""
    text = (ROOT / "cells" / "dll_core.spice").read_text().lower()
    return "xc.xloop.xline" if ".subckt dll_loop" in text else "xc.xline"


def transistor_edges():
    return [FIRST_EDGE + k * PERIOD + (PHASE_STEP if k >= STEP_EDGE else 0.0) for k in range(CYCLES + 1)]


def transient(stop, table, probes, halt=None):
    """Control section of both runs: the transient at MAX_STEP, written to table, ended early once
    the condition halt holds.

    The table keeps 15 digits, because at slow the step fell under 0.1 fs at two reference edges of
    the transistor run, where 10 digits repeated the time.
    """
    return decks.control("set wr_singlescale", "set wr_vecnames", "option numdgt=15",
                         *([f"stop when {halt}"] if halt else []),
                         f"tran {MAX_STEP:.3e} {stop:.4e} 0 {MAX_STEP:.3e}",
                         "rusage traniter tranpoints",
                         f"wrdata {table} {probes}")


def out_en_timer(vdd, cycles, period=PERIOD):
    """Deck lines of a timer that integrates out_en, and the condition that holds once out_en has been
    high for `cycles` reference cycles."""
    if not (cycles > 0 and period > 0 and vdd > 0):
        raise ValueError("the timer needs a positive count, period and supply")
    level = TIMER_CURRENT / TIMER_CAP * cycles * period
    lines = f"btimer 0 timer i = {TIMER_CURRENT:.1e} * v(a_out_en) / {vdd}\nctimer timer 0 {TIMER_CAP:.1e}"
    return lines, f"v(timer) > {level:.4f}"


def transistor_deck(header, netlist, vdd, band, vstart, ph0_delay):
    """The whole macro at x12, started in lock, at MAX_STEP throughout.

    A finer step around the comparisons, forced by source breakpoints, more than doubled the
    time points, because ngspice cuts the step tenfold and drops to first order after every
    breakpoint, and it brought the errors no closer to a run at half the step.
    """
    edges = transistor_edges()
    release = FIRST_EDGE + RELEASE_EDGE * PERIOD + PERIOD / 4
    stop = edges[-1] + ph0_delay + TAIL
    bits = decks.band_bits(band)
    sets = " ".join("vdd" if k % 2 == 0 else "0" for k in range(24))
    resets = " ".join("vdd" if k % 2 == 1 else "0" for k in range(24))
    taps = " ".join(f"v(ph{k})" if k in (0, 24) else f"v(xc.ph{k})" for k in range(25))
    lines = [decks.head("* transistor run, x12", header, netlist, vdd),
             core_wiring(),
             f"xc ref_in {bits[0]} {bits[1]} 0 pfd_hold vdd",
             f"+ {sets}",
             f"+ {resets}",
             "+ vdd clk_out ref_clk ph0 ph24 vctrl early late long inper sat_lo sat_hi vdd 0 dll_core",
             "cload clk_out 0 100f",
             decks.reference_source(edges, PERIOD, vdd),
             # The PFD is released at a ph8 rise as after PRESET, and only once the line's bias
             # has settled from its operating point. The first edge through the line is about
             # 35 ps off at tt and the second is on time, so the release follows edge 1.
             f"vhold hold_src 0 pwl(0 {vdd} {release:.4e} {vdd} {release + 200e-12:.4e} 0)",
             "rhold hold_src pfd_hold 1k",
             decks.bias_guess(line_path()),
             f".ic v(vctrl)={vstart:.5f}",
             ".option method=trap"]
    probes = f"{taps} v(vctrl) v(clk_out) v(early) v(late) i(vsupply)"
    return "\n".join(lines) + "\n" + transient(stop, "transistor.txt", probes), edges


def transistor_figures(data, vdd, edges):
    time = data["time"]
    level = vdd / 2
    taps = [waves.rising_edges(time, data[f"v(ph{k})" if k in (0, 24) else f"v(xc.ph{k})"], level)
            for k in range(25)]
    ph0 = taps[0]
    ref_times, errors = waves.phase_errors(ph0, taps[24])

    # comparisons from the first locked edge on
    first = int(numpy.searchsorted(ref_times, ph0[LOCKED_FIRST] - PERIOD / 4))
    ref_times, errors = ref_times[first:], errors[first:]
    # A ph0 rise without its ph24 rise drops out of the comparisons, so a run cut short fails here.
    if errors.size != len(edges) - LOCKED_FIRST:
        raise ValueError(f"{errors.size} comparisons from edge {LOCKED_FIRST} on, not {len(edges) - LOCKED_FIRST}")
    step_index = int(numpy.searchsorted(ref_times, edges[STEP_EDGE]))
    locked_ph0 = ph0[LOCKED_FIRST:LOCKED_LAST + 1]
    start, stop = locked_ph0[0], locked_ph0[-1]

    rises = waves.rising_edges(time, data["v(clk_out)"], level)
    counts = rises_per_cycle(rises, ph0[1:])
    flag_times = ref_times[:step_index] + 1.5e-9
    early = numpy.interp(flag_times, time, data["v(early)"])
    late = numpy.interp(flag_times, time, data["v(late)"])
    vctrl_before = numpy.interp(ref_times[step_index] - 1e-9, time, data["v(vctrl)"])
    vctrl_after = numpy.interp(ref_times[step_index + 1] - 1e-9, time, data["v(vctrl)"])
    checks = {
        "transistor_count_ok": bool(numpy.all(counts == 12)),
        "transistor_taps_ok": taps_in_order(taps, ph0[1:]),
        "transistor_step_ok": step_corrected(errors, step_index, vctrl_before, vctrl_after),
        "transistor_flags_ok": bool(numpy.all(early < level) and numpy.all(late < level)),
        "transistor_settled_ok": bool(numpy.all(numpy.abs(errors[:step_index]) < LOCK_WINDOW)),
    }
    figures = {
        "dj_pp_ps": waves.deterministic_jitter_pp(edges_in(rises, start, stop), PERIOD / 12) * 1e12,
        "power_mw": average_power(time, data["i(vsupply)"], vdd, start, stop) * 1e3,
        "vctrl_ripple_mv": vctrl_ripple(time, data["v(vctrl)"], locked_ph0) * 1e3,
        "transistor_static_phase_ps": float(numpy.mean(errors[:step_index])) * 1e12,
        "transistor_rises_min": int(counts.min()),
        "transistor_rises_max": int(counts.max()),
        "transistor_first_step_error_ps": errors[step_index] * 1e12,
        "transistor_next_error_ps": errors[step_index + 1] * 1e12,
        "transistor_last_error_ps": errors[-1] * 1e12,
    }
    return checks, figures, ref_times, errors, step_index


# comparison with the model

def model_errors(params, band, first_error, count, step_index, step=PHASE_STEP):
    """The model's phase errors over the transistor run's comparisons.

    The model starts at the line delay of the transistors' first locked comparison, with its PFD released
    at a ph8 rise two cycles before as in the transistor run, and the reference edge of comparison
    step_index is delayed by step.
    """
    if not (isinstance(count, (int, numpy.integer)) and 1 <= step_index < count):
        raise ValueError("the step must fall inside the comparisons, after the first")
    loop = model.Loop(params, 1 / PERIOD, band=band, vctrl=params.vctrl_for(band, PERIOD + first_error))
    loop.cycle(band, False, True, True)
    loop.cycle(band, False, False, True)
    errors = []
    for index in range(count):
        if index == step_index - 1:
            loop.phase_step(step)
        loop.cycle(band, False, False, True)
        errors.append(loop.error)
    return numpy.array(errors)


def mean_settling(errors, step_index, step=PHASE_STEP):
    """Mean settling time after a reference phase step, in comparisons: sum of k * e_k over the
    comparisons k = 1, 2, ... after the step's own, with e_k the error less the median of the errors
    before the step, divided by the step.

    A first-order loop of gain a gives 1/a over a long run. It is printed beside the agreement
    figure, not used for it: 2 ps on every error and on the baseline moves it by about 0.1 of a
    comparison over five comparisons, which is several % of a settling time near two comparisons.
    """
    errors = numpy.asarray(errors, dtype=float)
    if errors.ndim != 1 or not numpy.all(numpy.isfinite(errors)):
        raise ValueError("errors must be a 1-D array of finite values")
    if not (isinstance(step_index, (int, numpy.integer)) and 1 <= step_index <= errors.size - 4):
        raise ValueError("need an error before the step and three after it")
    if not (numpy.isfinite(step) and step > 0):
        raise ValueError("the step must be positive")
    baseline = numpy.median(errors[:step_index])
    if not errors[step_index] - baseline < -step / 2:
        raise ValueError("the step comparison does not show the step")
    after = errors[step_index + 1:] - baseline
    return float(numpy.sum(numpy.arange(1, after.size + 1) * after) / step)


def agreement_pct(transistor, modelled):
    """|transistor - model| / model in %, of two mean settling times."""
    for name, value in (("transistor", transistor), ("model", modelled)):
        if not (numpy.isfinite(value) and value > 0):
            raise ValueError(f"{name} settling time {value!r} is not positive")
    return float(100 * abs(transistor - modelled) / modelled)


def _settling(transistor, modelled, step_index):
    """Both error sequences after the step's own comparison, each less its median before the step."""
    transistor, modelled = (numpy.asarray(values, dtype=float) for values in (transistor, modelled))
    if transistor.shape != modelled.shape or transistor.ndim != 1 or not 1 <= step_index < transistor.size - 1:
        raise ValueError("the two runs need the same comparisons around the step")
    if not (numpy.all(numpy.isfinite(transistor)) and numpy.all(numpy.isfinite(modelled))):
        raise ValueError("errors must be finite")
    return ((transistor[step_index + 1:] - numpy.median(transistor[:step_index])),
            (modelled[step_index + 1:] - numpy.median(modelled[:step_index])))


def settling_difference(transistor, modelled, step_index):
    """Rms difference of the two settling sequences as a share of the transistors' rms settling error.

    This is the agreement figure. A loop gain 20 % off gives about 17 %, and 2 ps on every error
    moves it by about 3 % of a settling that peaks near 100 ps, where a decay constant fitted to the
    small errors of the tail moved by 20 to 40 %.
    """
    settled, model = _settling(transistor, modelled, step_index)
    scale = numpy.sqrt(numpy.mean(settled ** 2))
    if not scale > 0:
        raise ValueError("the transistors did not move after the step")
    return float(numpy.sqrt(numpy.mean((settled - model) ** 2)) / scale)


def sequence_difference(transistor, modelled, step_index, step=PHASE_STEP):
    """Largest difference of the two settling sequences as a share of the step."""
    if not (numpy.isfinite(step) and step > 0):
        raise ValueError("the step must be positive")
    settled, model = _settling(transistor, modelled, step_index)
    return float(numpy.max(numpy.abs(settled - model)) / step)


def settling_figures(transistor, modelled, step_index):
    """The agreement figures of the transistor run against the model, both over the same comparisons."""
    transistor_cycles = mean_settling(transistor, step_index)
    model_cycles = mean_settling(modelled, step_index)
    return {"transistor_settle_cycles": transistor_cycles,
            "model_settle_cycles": model_cycles,
            "settle_error_pct": 100 * settling_difference(transistor, modelled, step_index),
            "settle_step_share_pct": 100 * sequence_difference(transistor, modelled, step_index),
            "settle_mean_error_pct": agreement_pct(transistor_cycles, model_cycles)}


def bias_figures(bias):
    """Printed figures of blocks.bias_lag's result; bias_lag_ns, the row's figure, is the unsigned area."""
    values = [bias["area"], bias["mean_delay"], bias["lag"], bias["misfit"], *(row[2] for row in bias["tail"])]
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"the bias response holds a value that is not finite: {bias}")
    return {"bias_lag_ns": bias["area"] * 1e9,
            "bias_mean_delay_ns": bias["mean_delay"] * 1e9,
            "bias_model_lag_ns": bias["lag"] * 1e9,
            "bias_tail_max_pct": 100 * max((abs(row[2]) for row in bias["tail"]), default=0.0),
            "bias_lag_misfit_pct": 100 * bias["misfit"]}


# settling run

def wire_loads(nets):
    """The estimated wire capacitors of dll_core on the given nets."""
    loads = []
    for text in (ROOT / "cells" / "dll_core.spice").read_text().splitlines():
        fields = text.split()
        if len(fields) >= 4 and fields[0].lower().startswith("cw_") and fields[1] in nets:
            loads.append(" ".join([fields[0], fields[1], "0" if fields[2] == "vss" else fields[2], fields[3]]))
    return "\n".join(sorted(set(loads)))


def logic_block(vdd, band, compiled):
    """dll_ctrl through d_cosim: bridges in, the RTL, bridges out, and 1 kOhm into the analog inputs."""
    bits = decks.band_bits(band)
    lines = [f"vrst rst_n_src 0 pwl(0 0 {FIRST_EDGE + RESET_CYCLES * PERIOD - PERIOD / 2:.4e} 0 "
             f"{FIRST_EDGE + RESET_CYCLES * PERIOD - PERIOD / 2 + 200e-12:.4e} {vdd})",
             "rrst rst_n_src rst_n 1k",
             f"vmult1 mult1 0 {vdd}", f"vmult0 mult0 0 {vdd}", f"vovr_en ovr_en 0 {vdd}",
             f"vovr1 ovr1 0 {vdd if bits[1] == 'vdd' else 0}",
             f"vovr0 ovr0 0 {vdd if bits[0] == 'vdd' else 0}",
             f"alogic_in [{' '.join(LOGIC_INPUTS)}] [{' '.join('d_' + name for name in LOGIC_INPUTS)}] logic_in",
             f"alogic [{' '.join('d_' + name for name in LOGIC_INPUTS)}] "
             f"[{' '.join('d_' + name for name in LOGIC_OUTPUTS)}] logic",
             f"alogic_out [{' '.join('d_' + name for name in LOGIC_OUTPUTS)}] "
             f"[{' '.join('a_' + name for name in LOGIC_OUTPUTS)}] logic_out",
             f".model logic_in adc_bridge(in_low={vdd / 2:.3f} in_high={vdd / 2:.3f} rise_delay=1p fall_delay=1p)",
             f'.model logic d_cosim simulation="ivlng" sim_args=["{compiled}"] delay=1e-12',
             f".model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)"]
    for name in LOGIC_OUTPUTS:
        target = {"preset": "preset", "pfd_hold": "pfd_hold", "hlock_en": "hlock_en"}.get(name)
        if target:
            lines.append(f"rl_{name} a_{name} {target} 1k")
    return "\n".join(lines)


def settle_deck(header, netlist, vdd, band, line_model, compiled, vstart):
    edges = [FIRST_EDGE + k * PERIOD for k in range(SETTLE_CYCLES + 1)]
    stop = edges[-1] + PERIOD / 2
    timer, halt = out_en_timer(vdd, LOCKED_HOLD)
    nets = {"ref_clk", "vctrl", "icp", "up", "upb", "dn", "dnb", "fwin", "vpre", "vclamp", "vclamph", "long",
            "ph0", "ph6", "ph8", "ph12", "ph16", "ph23", "ph24", "early", "late", "inper", "sat_lo", "sat_hi"}
    probes = ("v(ref_clk) v(ph0) v(ph24) v(vctrl) v(early) v(late) v(long) v(inper) v(sat_lo) v(sat_hi) "
              "v(a_band1) v(a_band0) v(a_preset) v(a_pfd_hold) v(a_out_en) v(a_lock) v(a_state1) v(a_state0)")
    lines = [decks.head("* settling run, behavioural line", header, netlist, vdd),
             line_model,
             decks.reference_source(edges, PERIOD, vdd),
             "xrefrx ref_in ref_clk vdd 0 refrx",
             f"xline ref_clk {decks.TAPS} vctrl icp vdd 0 line_model",
             behavioural.input_loads(vdd),
             "xpfd ph0 ph24 pfd_hold long ph8 up upb dn dnb vdd 0 pfd",
             "xcp up upb dn dnb fwin preset vpre vclamp vclamph icp vctrl vdd 0 cp",
             "xloopcap vctrl 0 loopcap",
             "xhlock ph0 ph6 ph8 ph16 ph23 hlock_en long inper fwin vdd 0 hlock",
             "xsampler ph0 ph12 ph24 icp early late vdd 0 sampler",
             "xsatcmp vctrl ref_clk sat_lo sat_hi vpre vclamp vclamph vdd 0 satcmp",
             wire_loads(nets),
             logic_block(vdd, band, compiled),
             # once out_en has been high for LOCKED_HOLD cycles, the later cycles add nothing to the checks
             timer,
             f".ic v(vctrl)={vstart:.4f}",
             # 10 GOhm from every node to ground lets the operating point start where the
             # behavioural stages saturate; it leaks 0.06 nA from vctrl
             ".option method=trap rshunt=1e10"]
    return "\n".join(lines) + "\n" + transient(stop, "settle.txt", probes, halt), edges


def settle_figures(data, vdd, band, edges):
    time = data["time"]
    level = vdd / 2
    ref_clk = waves.rising_edges(time, data["v(ref_clk)"], level)
    samples = ref_clk[1:] + PERIOD / 4
    state = code(vdd, [numpy.interp(samples, time, data[f"v(a_state{bit})"]) for bit in (1, 0)])
    bands = code(vdd, [numpy.interp(samples, time, data[f"v(a_band{bit})"]) for bit in (1, 0)])
    out_en = numpy.interp(samples, time, data["v(a_out_en)"]) > level
    reached = first_at(samples, state, LOCKED_STATE)

    ph0 = waves.rising_edges(time, data["v(ph0)"], level)
    ref_times, errors = waves.phase_errors(ph0, waves.rising_edges(time, data["v(ph24)"], level))
    checks = {
        "settle_locked_ok": reached is not None and state[-1] == LOCKED_STATE,
        "settle_out_en_ok": bool(out_en[-1]),
        "settle_band_ok": bool(numpy.all(bands[-SETTLED_COMPARISONS:] == band)),
        "settle_error_ok": settled(errors),
    }
    figures = {
        "settle_lock_cycle": (reached - edges[0]) / PERIOD if reached is not None else -1,
        "settle_static_phase_ps": float(numpy.mean(errors[-SETTLED_COMPARISONS:])) * 1e12,
        "settle_error_max_last_ps": float(numpy.max(numpy.abs(errors[-SETTLED_COMPARISONS:]))) * 1e12,
    }
    return checks, figures, ref_times, errors


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/loop")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    spice.header_and_netlist()
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])

    # Every deck goes through one pool, in the order submitted. The two long runs go in first, the
    # transistor run once the running line has given the lock point and the settling run once the
    # pump sweep and the behavioural line's fit are in, so the bench's wall time is about the
    # settling run's and the short decks fill the other workers.
    band, grid, delays, vlock = measure_line(folder, header, netlist, vdd)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        running = pool.submit(blocks.running_line, folder, header, netlist, vdd, band, vlock, PERIOD, MAX_STEP,
                              "running_line")
        levels = pool.submit(blocks.comparator_levels, folder, header, netlist, vdd, "levels")
        level = levels.result()[0]
        gain_vctrl = vlock
        pumping = pool.submit(blocks.pump_currents, folder, header, netlist, vdd, band, grid, level, "pump_currents")

        point, starts, lagged, _ = running.result()
        delays = delays * point["delay"] / PERIOD
        k_dl = delay_slope(grid, delays, vlock)
        vlock += (point["delay"] - PERIOD) / k_dl
        vstart = vlock if START == "lock" else decks.V_PRE * vdd
        transistor_text, edges = transistor_deck(header, netlist, vdd, band, vstart, point["ph0_delay"])
        transistor_run = pool.submit(spice.run, transistor_text, folder, "transistor", TRANSISTOR_MINUTES)

        currents = pumping.result()[0]
        fitting = pool.submit(behavioural.fit_line, folder / "fit", grid, delays, currents["icp"],
                              (point["rise"] + point["fall"]) / 2, vdd, PERIOD)
        compiled = behavioural.compile_logic(folder)
        line_model, misfit, _ = fitting.result()
        settle_text, settle_edges = settle_deck(header, netlist, vdd, band, line_model, compiled, decks.V_LO * vdd)
        settle_run = pool.submit(spice.run, settle_text, folder, "settle", SETTLE_MINUTES)

        cap_grid = model_bench.capacitance_points(level, vdd)
        capacitance = pool.submit(blocks.loop_capacitance, folder, header, netlist, vdd, band, cap_grid, "capacitance")
        width = pool.submit(blocks.reset_width, folder, header, netlist, vdd, "reset")
        # the sampler at the lock point and at the longest delay the pump sweep reaches, for its fit against D
        longest = int(numpy.argmax(grid > level["vclamp"] + 0.02))
        samplers = [pool.submit(blocks.sampler_thresholds, folder, header, netlist, vdd,
                                blocks.line_sink(grid, currents["icp"], vctrl), vctrl, f"sampler{index}")
                    for index, vctrl in enumerate((vlock, grid[longest]))]
        gaining = pool.submit(blocks.pump_gain, folder, header, netlist, vdd, gain_vctrl, level, PERIOD, MAX_STEP,
                              (grid, currents["icp"]), "pump_gain")
        gains = gaining.result()[0]
        bias = blocks.bias_lag(starts, lagged)
        spacing = blocks.spacing_gain(point)
        capacitance, width = (run.result()[0] for run in (capacitance, width))
        sampler = [(delay, run.result()[0]) for delay, run in zip((PERIOD, delays[longest]), samplers)]
        for run in (transistor_run, settle_run):
            run.result()

    # the model at this corner, from this bench's own measurements of the band in use
    pump_points = (grid > level["vclamp"] + 0.02) & (grid < level["vclamph"] - 0.02)
    params = model_bench.fit(
        corner, vdd, grid, [delays.tolist() if index == band else None for index in range(4)], grid[pump_points],
        [{key: currents[key][pump_points] for key in ("i_up", "i_dn", "i_fwin", "leakage")} if index == band
         else None for index in range(4)],
        width, cap_grid, capacitance, level, None, sampler, bias["lag"], (band, gain_vctrl, PERIOD), gains, bias["tail"],
        spacing)
    params.save(folder / "loop_model.json", comment=f"model of bench loop at {corner}, band {band} only")

    settle_checks, settle, settle_refs, settle_errors = settle_figures(
        waves.read_wrdata(folder / "settle.txt"), vdd, band, settle_edges)
    transistor_checks, transistor, refs, errors, step_index = transistor_figures(
        waves.read_wrdata(folder / "transistor.txt"), vdd, edges)
    modelled = model_errors(params, band, errors[0], errors.size, step_index)
    settling = settling_figures(errors, modelled, step_index)

    for name, times, values in (("settle_errors.txt", settle_refs, settle_errors),
                                ("transistor_errors.txt", refs, errors), ("model_errors.txt", refs, modelled)):
        with open(folder / name, "w") as table:
            table.write("# ph0 time (s), ph24 - ph0 (s)\n")
            table.writelines(f"{at:.6e} {error:.6e}\n" for at, error in zip(times, values))

    up, down, _ = params.pump_dc(band, vlock)
    figures = {
        "locked": locked(settle_checks, transistor_checks),
        **{name: int(value) for name, value in {**settle_checks, **transistor_checks}.items()},
        **transistor,
        **settling,
        **settle,
        "band": band,
        "vctrl_lock_v": vlock,
        "k_dl_ns_per_v": k_dl * 1e9,
        "i_up_ua": up * 1e6,
        "i_dn_ua": down * 1e6,
        "loop_cap_pf": params.capacitance(vlock) * 1e12,
        "loop_gain_dc": pump_current(up, down) * k_dl / params.capacitance(vlock),
        "loop_gain": params.loop_gain(band, vlock),
        "loop_gain_late": gains[0] * k_dl,
        "loop_gain_early": gains[1] * k_dl,
        "pump_balance_ps": gains[2] * 1e12,
        **bias_figures(bias),
        "spacing_gain_pct": 100 * spacing,
        "settle_line_misfit_pct": 100 * misfit,
        "max_step_ps": MAX_STEP * 1e12,
        "cpu_s": spice.bench_cpu(),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def error_difference(times_a, errors_a, times_b, errors_b):
    """Largest change of the phase error between two runs of the same deck, comparison by comparison."""
    times_a, errors_a, times_b, errors_b = (numpy.asarray(values, dtype=float)
                                            for values in (times_a, errors_a, times_b, errors_b))
    if times_a.shape != errors_a.shape or times_b.shape != errors_b.shape or times_a.size == 0:
        raise ValueError("each run needs as many errors as comparison times")
    if not all(numpy.all(numpy.isfinite(values)) for values in (times_a, errors_a, times_b, errors_b)):
        raise ValueError("non-finite comparison")
    nearest = numpy.abs(times_b[None, :] - times_a[:, None]).argmin(axis=1)
    if numpy.any(numpy.abs(times_b[nearest] - times_a) > PERIOD / 4) or times_a.size != times_b.size:
        raise ValueError("the two runs do not make the same comparisons")
    return float(numpy.max(numpy.abs(errors_b[nearest] - errors_a)))


def compare(first, second):
    """Print how far the phase errors of two runs of the bench lie apart, run by run."""
    for run in ("settle", "transistor"):
        tables = []
        for folder in (first, second):
            path = Path(folder) / f"{run}_errors.txt"
            if not path.is_file():
                raise ValueError(f"{path}: no such file")
            tables.append(numpy.loadtxt(path, ndmin=2))
        difference = error_difference(tables[0][:, 0], tables[0][:, 1], tables[1][:, 0], tables[1][:, 1])
        print(f"{run}_error_change_ps = {difference * 1e12:.3f}")
        if run == "transistor":
            # before the step the errors carry the start; after it, the comparisons the agreement uses
            after = tables[0][:, 0] > transistor_edges()[STEP_EDGE]
            for name, part in (("before", ~after), ("after", after)):
                change = error_difference(tables[0][part, 0], tables[0][part, 1], tables[1][part, 0], tables[1][part, 1])
                print(f"transistor_error_change_{name}_step_ps = {change * 1e12:.3f}")


if __name__ == "__main__":
    import sys

    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m weave.loop_bench RUN_FOLDER HALF_STEP_RUN_FOLDER")
    compare(*sys.argv[1:])
