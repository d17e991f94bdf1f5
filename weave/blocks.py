"""Block decks for the phase-domain model and the measurements taken from them."""

import math

import numpy
from scipy.optimize import brentq

from weave import decks, line, predict, spice, waves

LEVELS = {"vclamp": 7 / 24, "v_lo": 8 / 24, "vpre": 14 / 24, "v_hi": 15 / 24, "vclamph": 16 / 24}
GMIN_START = ".option noopiter rshunt=1e12"
SOURCE_START = ".option noopiter gminsteps=0 rshunt=1e12"


def _finite(values, name):
    array = numpy.asarray(values, dtype=float)
    if array.size == 0 or not numpy.all(numpy.isfinite(array)):
        raise ValueError(f"{name}: missing or non-finite values")
    return array


def _series(text, stem, count):
    found = spice.values(text, [f"{stem}{index}" for index in range(count)])
    return _finite([found[f"{stem}{index}"] for index in range(count)], stem)


def _flop_loads(*nets):
    return "\n".join(f"xload_{net}{n} {net} vdd 0 rx_gate" for net in nets for n in (1, 2))


def source_stepped(deck):
    """deck with the line's operating point found by source stepping alone, as line.run_source_first does
    for the line sweeps.

    Gmin stepping from the bias guess fails outright at band 1, v_lo - 10 mV at tt, and falls through to
    source stepping at other points, so the line's operating points took about 1,350 iterations each
    (band 1 at tt), against 200 to 370 from source stepping alone. Decks with the pump and comparators keep
    the gmin start, because there the idle current on vctrl settles a few pA apart from the two starts, and
    so does the kick deck, whose baseline scatter at fast rose from 6.6 to 9.3 ps rms from the other start.
    """
    if deck.count(GMIN_START) != 1:
        raise ValueError("deck has no single gmin-first start to replace")
    return deck.replace(GMIN_START, SOURCE_START)


# pump
def pump_deck(header, netlist, vdd, band, vctrl, ladder):
    bits = decks.band_bits(band)
    return "\n".join([
        decks.head("* pump currents for the model", header, netlist, vdd),
        "vin in 0 0",
        f"xline in {decks.TAPS} vctrl {bits[0]} {bits[1]} icpl vdd 0 line",
        "vicp icp icpl 0",
        "xcp up upb dn dnb fwin 0 vpre vclamp vclamph icp vctrl vdd 0 cp",
        "xloopcap vctrl 0 loopcap",
        "xsatcmp vctrl 0 sat_lo sat_hi ladder_pre ladder_clamp ladder_clamph vdd 0 satcmp",
        decks.bias_guess("xline"),
        f"vctl vctrl 0 {vctrl:.4f}",
        f"vpre vpre 0 {ladder['vpre']:.4f}",
        f"vclamp vclamp 0 {ladder['vclamp']:.4f}",
        f"vclamph vclamph 0 {ladder['vclamph']:.4f}",
        "vup up 0 0", f"vupb upb 0 {vdd}", "vdn dn 0 0", f"vdnb dnb 0 {vdd}", "vfw fwin 0 0",
    ])


STATES = {"quiet": {}, "up": {"vup": 1, "vupb": 0}, "down": {"vdn": 1, "vdnb": 0}, "fwin": {"vfw": 1}}
RESTING = {"vup": 0, "vupb": 1, "vdn": 0, "vdnb": 1, "vfw": 0}


def pump_currents(folder, header, netlist, vdd, band, vctrls, ladder, name):
    """Up, down, fwin and idle currents into vctrl at each vctrl (A), from DC sweeps, and the line's
    reference current to the pump (icp).

    The idle current holds every leak on vctrl: pump, line, comparator inputs and loop capacitor.
    """
    values = _finite(vctrls, "vctrls")
    steps = numpy.diff(values)
    if values.size < 2 or not numpy.allclose(steps, steps[0], rtol=1e-6) or steps[0] <= 0:
        raise ValueError("pump sweep needs evenly spaced rising vctrl")
    commands = []
    for state, switches in STATES.items():
        for source, level in {**RESTING, **switches}.items():
            commands.append(f"alter {source} dc = {level * vdd:.4f}")
        commands += [f"dc vctl {values[0]:.5f} {values[-1] + steps[0] / 2:.5f} {steps[0]:.5f}",
                     "let current = i(vctl)", "let mirror = i(vicp)"]
        for k in range(values.size):
            commands += [f"let {state}{k} = current[{k}]", f'echo "{state}{k} = ${state}{k}"'.replace("$", "$&")]
            if state == "quiet":
                commands += [f"let icp{k} = mirror[{k}]", f'echo "icp{k} = $&icp{k}"']
        commands.append("destroy all")
    text, cpu = spice.run(pump_deck(header, netlist, vdd, band, values[0], ladder) + "\n" + decks.control(*commands),
                          folder, name)
    found = {state: _series(text, state, values.size) for state in STATES}
    currents = pump_from_source_currents(found)
    currents["icp"] = _series(text, "icp", values.size)
    return currents, cpu


def pump_from_source_currents(found):
    """Pump currents from the vctrl source's current in each switch state.

    Current that the pump pushes into vctrl enters the source's positive node, which ngspice
    reads as positive, so down reads negative.
    """
    quiet = _finite(found["quiet"], "quiet")
    currents = {"i_up": found["up"] - quiet, "i_dn": quiet - found["down"], "i_fwin": found["fwin"] - quiet,
                "leakage": quiet}
    for key in ("i_up", "i_dn", "i_fwin"):
        if not numpy.all(_finite(currents[key], key) > 0):
            raise spice.SimulationError(f"pump {key} is not positive: {currents[key]}")
    return currents


# loop capacitance
def loop_capacitance(folder, header, netlist, vdd, band, vctrls, name, frequency=1e6, stepped=False):
    """Small-signal capacitance on vctrl at each of vctrls (F): loopcap, pump, comparators and the line's V-to-I.
    With stepped, each point starts from a source-stepped operating point."""
    values = _finite(vctrls, "vctrls")
    if values.size < 2 or numpy.any(numpy.diff(values) <= 0):
        raise ValueError("loop capacitance needs two or more rising vctrl points")
    bits = decks.band_bits(band)
    deck = "\n".join([
        decks.head("* vctrl capacitance", header, netlist, vdd),
        "vin in 0 0",
        f"xline in {decks.TAPS} vctrl {bits[0]} {bits[1]} icp vdd 0 line",
        "xcp 0 vdd 0 vdd 0 0 vpre vclamp vclamph icp vctrl vdd 0 cp",
        "xloopcap vctrl 0 loopcap",
        "xsatcmp vctrl 0 sat_lo sat_hi vpre vclamp vclamph vdd 0 satcmp",
        decks.bias_guess("xline"),
        f"vctl vctrl 0 dc {values[0]:.4f} ac 1",
    ])
    if stepped:
        deck = source_stepped(deck)
    commands = []
    for index, vctrl in enumerate(values):
        commands += [f"alter vctl dc = {vctrl:.4f}", f"ac lin 1 {frequency:g} {frequency:g}",
                     f"let admittance{index} = imag(i(vctl))", f'echo "admittance{index} = $&admittance{index}"',
                     "destroy all"]
    text, cpu = spice.run(deck + "\n" + decks.control(*commands), folder, name)
    return capacitances(text, values.size, frequency), cpu


def capacitances(text, count, frequency):
    """C at each of count AC runs from the admittance0, admittance1, ... lines of an ngspice log."""
    found = spice.values(text, [f"admittance{index}" for index in range(count)])
    return numpy.array([capacitance(found[f"admittance{index}"], frequency) for index in range(count)])


def capacitance(admittance, frequency):
    """C from the imaginary current of a 1 V AC source driving it; the current leaves the source's + node."""
    value = -float(admittance) / (2 * math.pi * frequency)
    if not (math.isfinite(value) and value > 0):
        raise spice.SimulationError(f"vctrl capacitance is not positive: {value}")
    return value


# PFD reset width
def reset_width(folder, header, netlist, vdd, name):
    """Width of the up and down pulses when ref and fb rise together (s), with a pump as the load."""
    edge = 80e-12
    sources = "\n".join(
        f"v{net} {net}_src 0 pulse(0 {vdd} {start:.3e} {edge:.2e} {edge:.2e} 5n 10n)\nr{net} {net}_src {net} 1k"
        for net, start in (("ref", 1.5e-9), ("fb", 1.5e-9), ("ph8", 0.5e-9)))
    deck = "\n".join([
        decks.head("* pfd reset width", header, netlist, vdd),
        sources,
        "xpfd ref fb 0 0 ph8 up upb dn dnb vdd 0 pfd",
        "xcp up upb dn dnb 0 0 vpre vclamp vclamph icp vctrl vdd 0 cp",
        "ricp icp 0 20k",
        f"vctl vctrl 0 {0.5 * vdd:.4f}",
        f"vpre vpre 0 {LEVELS['vpre'] * vdd:.4f}",
        f"vclamp vclamp 0 {LEVELS['vclamp'] * vdd:.4f}",
        f"vclamph vclamph 0 {LEVELS['vclamph'] * vdd:.4f}",
        ".option method=trap",
    ])
    level = vdd / 2
    commands = ["tran 1p 3n 0 2p"]
    for net in ("up", "dn"):
        commands += [f"meas tran {net}_rise when v({net})={level:.4f} rise=1",
                     f"meas tran {net}_fall when v({net})={level:.4f} fall=1",
                     f"let {net}_width = {net}_fall - {net}_rise", f'echo "{net}_width = $&{net}_width"']
    text, cpu = spice.run(deck + "\n" + decks.control(*commands), folder, name)
    found = spice.values(text, ["up_width", "dn_width"])
    return pulse_width(found["up_width"], found["dn_width"]), cpu


def pulse_width(up, down):
    """The reset width as the mean of the two coincident pulses; both must be positive and under 1 ns."""
    for value in (up, down):
        if not (math.isfinite(value) and 0 < value < 1e-9):
            raise spice.SimulationError(f"PFD pulse width out of range: {value}")
    return (up + down) / 2


# sampler thresholds
SAMPLER_START = 1.5e-9  # ph0 rise, with ph12 at 0.1 ns
PUMP_DIODE = ("xmdiode icp icp vdd vdd sg13_lv_pmos w=24u l=1u ng=1 ad=6.96p as=6.96p pd=48.58u ps=48.58u"
              " $ copy of the pump's mirror diode, sets icp as in the macro")


def sampler_deck(header, netlist, vdd, sink, vctrl, edge=100e-12):
    """ph12 sets the window latch, then ph0 and ph24 rise offset apart, each through 1 kOhm.

    icp is biased as in the macro: the line's draw at vctrl (sink, from line_sink) out of a copy of
    the pump's mirror diode.
    """
    starts = {"ph12": "0.1n", "ph0": f"{SAMPLER_START:.3e}", "ph24": f"{{{SAMPLER_START:.3e}+offset}}"}
    sources = []
    for net, start in starts.items():
        sources += [f"v{net} {net}_src 0 pulse(0 {vdd} {start} {edge:.2e} {edge:.2e} 5n 20n)",
                    f"r{net} {net}_src {net} 1k"]
    return "\n".join([
        decks.head("* sampler thresholds", header, netlist, vdd),
        line.LOAD_RECEIVERS,
        ".param offset=0",
        *sources,
        PUMP_DIODE,
        line_stand_in(sink, vctrl),
        f"vctl vctrl 0 {vctrl:.5f}",
        "xsampler ph0 ph12 ph24 icp early late vdd 0 sampler",
        _flop_loads("early", "late"),
        ".option method=trap",
    ])


def sampler_thresholds(folder, header, netlist, vdd, sink, vctrl, name, span=400e-12, steps=9):
    """ph24 - ph0 at which early falls and late rises (s), bisected inside +/-span, and the sampler's
    static current once the edges have passed (A)."""
    level = vdd / 2
    stop = SAMPLER_START + span + 1.5e-9
    # The static current is read at the end of the first run, with ph24 and ph0 together and far from
    # both thresholds. The operating point can leave a dummy flop balanced half way with its keeper on,
    # and the last bisection steps leave the deciding flop near its balance at the end.
    commands = ["let draw = 99", "let bias = -99", "let skew = 0", "let low = 0", "let high = 0", "let step = 0",
                "let trial = 0"]
    for flag, set_side in (("early", "low"), ("late", "high")):
        clear_side = "high" if set_side == "low" else "low"
        commands += [f"let low = {-span:.4e}", f"let high = {span:.4e}", "let step = 0",
                     f"while step lt {steps}",
                     "let trial = (low + high) / 2",
                     "alterparam offset = $&trial",
                     "reset",
                     f"tran 1p {stop:.4e} 0 5p",
                     "let bit = -99", "let skew_start = -99", "let skew_end = -99",
                     f"meas tran bit find v({flag}) at={stop - 50e-12:.4e}",
                     f"meas tran skew_start when v(ph0)={level:.4f} rise=1",
                     f"meas tran skew_end when v(ph24)={level:.4f} rise=1",
                     # a measure lands in the run's plot, which destroy all drops, so it is copied
                     *(["if step eq 0",
                        f"meas tran draw_now avg i(vsupply) from={stop - 150e-12:.4e} to={stop:.4e}",
                        f"meas tran bias_now find v(icp) at={stop:.4e}",
                        "let draw = draw_now", "let bias = bias_now",
                        "end"] if flag == "early" else []),
                     # a failed measure keeps its old value, so the run stops instead
                     "if bit lt -9 or skew_start lt -9 or skew_end lt -9 or draw gt 9 or bias lt -9",
                     'echo "sampler: a measure failed at offset $&trial"',
                     "quit 1",
                     "end",
                     "let skew = skew_end - skew_start - trial",
                     f"if bit gt {level:.4f}",
                     f"let {set_side} = trial",
                     "else",
                     f"let {clear_side} = trial",
                     "end",
                     "destroy all",
                     "let step = step + 1",
                     "end",
                     f"let {flag}_threshold = (low + high) / 2 + skew",
                     f'echo "{flag}_threshold = $&{flag}_threshold"',
                     f"let {flag}_low = low", f"let {flag}_high = high",
                     f'echo "{flag}_low = $&{flag}_low"', f'echo "{flag}_high = $&{flag}_high"']
    commands += ['echo "draw = $&draw"', 'echo "bias = $&bias"']
    deck = sampler_deck(header, netlist, vdd, sink, vctrl)
    text, cpu = spice.run(deck + "\n" + decks.control(*commands), folder, name)
    found = spice.values(text, ["early_threshold", "late_threshold", "early_low", "early_high",
                                "late_low", "late_high", "draw", "bias"])
    result = thresholds(found, span)
    result["current"] = own_current(-found["draw"], sink[0] * math.tanh(found["bias"] / LINE_KNEE))
    return result, cpu


def own_current(supply, line_draw):
    """The sampler's static current: the supply's less what the line's stand-in draws through the diode copy."""
    current = float(supply) - float(line_draw)
    if not (math.isfinite(current) and current > 0):
        raise spice.SimulationError(f"sampler static current is not positive: {current} A")
    return current


def thresholds(found, span):
    """Early and late thresholds from a bisection; one that ran to the edge of its bracket never switched."""
    result = {}
    for flag in ("early", "late"):
        low, high = found[f"{flag}_low"], found[f"{flag}_high"]
        if not (-span < low < high < span):
            raise spice.SimulationError(f"sampler {flag} flag did not switch inside +/-{span * 1e12:.0f} ps")
        result[flag] = _finite([found[f"{flag}_threshold"]], flag)[0]
    if not result["early"] < result["late"]:
        raise spice.SimulationError(f"sampler thresholds out of order: {result}")
    return result


# running line: lock point and bias lag
FIRST_EDGE = 1e-9
LOCK_EDGE = 3  # the lock point's edge, once the bias has settled from its operating point
SPACED_EDGE, SPACING_STEP = 5, 0.5e-9  # reference edge delayed from here on, and by how much
LAG_BEFORE, LAG_AFTER, LAG_STEP = 7, 4, -0.01  # edges before and after the vctrl step, and the step (V)


def fine_source(windows, spacing):
    """A dummy PWL source whose breakpoints hold the step to `spacing` inside each window."""
    points = []
    for start, stop in windows:
        if not stop > start:
            raise ValueError("a fine window must run forward")
        count = int(numpy.ceil((stop - start) / spacing - 1e-6))
        points += [start + n * spacing for n in range(count + 1)]
    points = sorted(set(round(point, 15) for point in points))
    text = " ".join(f"{point:.6e} {n % 2}" for n, point in enumerate(points))
    return f"vfine fine 0 pwl(0 0 {text})\nrfine fine 0 1meg"


def running_line(folder, header, netlist, vdd, band, vlock, period, step, name):
    """The line running at the reference with vctrl at vlock, then LAG_STEP lower once LAG_BEFORE edges
    have arrived. Returns ({delay, rise, fall, ph0_delay, spaced_delay} at lock, starts of
    the later edges after the vctrl step, their delays from the last edge before it on, cpu).

    The lock point is read on edge LOCK_EDGE, once the bias has settled from its operating point. From
    reference edge SPACED_EDGE on the edges come SPACING_STEP late, as in the loop bench's phase step,
    and spaced_delay is the delay of the edge launched after that longer gap. Its base is the lock
    point's edge, at the same vctrl and with the next edge launched on time as it arrives, because the
    edge arriving just before the late launch runs a few ps long. The vctrl step waits a stage and 2 ns
    past reference edge LAG_BEFORE, so that the edge before it has left the line, and that edge is
    launched on time after the spaced one. One edge more than measured is launched, because launching
    the next edge speeds up the one arriving by about 10 ps.
    """
    count = LAG_BEFORE + LAG_AFTER
    edges = [FIRST_EDGE + k * period + (SPACING_STEP if k >= SPACED_EDGE else 0.0) for k in range(count + 1)]
    moved = edges[LAG_BEFORE] + period / 24 + 2e-9
    source = f"pwl(0 {vlock:.5f} {moved:.4e} {vlock:.5f} {moved + 50e-12:.4e} {vlock + LAG_STEP:.5f})"
    level, low, high = vdd / 2, 0.1 * vdd, 0.9 * vdd
    reference = decks.reference_source(edges, period, vdd)
    commands = [f"tran {step:.3e} {edges[-2] + 1.25 * period:.4e} 0 {step:.3e}",
                f"meas tran rise trig v(ph12) val={low:.4f} rise=4 targ v(ph12) val={high:.4f} rise=4",
                f"meas tran fall trig v(ph12) val={high:.4f} fall=4 targ v(ph12) val={low:.4f} fall=4",
                'echo "rise = $&rise"', 'echo "fall = $&fall"']
    for k in range(1, count + 1):
        commands += [f"meas tran launch{k} when v(ph0)={level:.4f} rise={k}",
                     f"meas tran arrive{k} when v(ph24)={level:.4f} rise={k}",
                     f'echo "launch{k} = $&launch{k}"', f'echo "arrive{k} = $&arrive{k}"']
    deck = line.line_deck(f"* running line, {name}", header, netlist, vdd, band, reference, vctrl=source)
    text, cpu = spice.run(deck + "\n" + decks.control(*commands), folder, name)
    names = ["rise", "fall"] + [f"{kind}{k}" for k in range(1, count + 1) for kind in ("launch", "arrive")]
    found = spice.values(text, names)
    launches = numpy.array([found[f"launch{k}"] for k in range(1, count + 1)])
    arrivals = numpy.array([found[f"arrive{k}"] for k in range(1, count + 1)])
    delays = arrivals - launches
    point = {"delay": delays[LOCK_EDGE], "rise": found["rise"], "fall": found["fall"],
             "ph0_delay": launches[0] - FIRST_EDGE, "spaced_delay": delays[SPACED_EDGE]}
    if not all(value > 0 for value in point.values()):
        raise spice.SimulationError(f"{name}: non-positive time in {point}")
    return point, launches[LAG_BEFORE:] - moved, delays[LAG_BEFORE - 1:], cpu


LAG_MISFIT = 0.02  # share of the step by which the lag may miss the edge in flight


def bias_response(starts, delays):
    """The line's bias response to the running line's vctrl step, edge by edge.

    delays holds the edge before the step, then the edges launched at starts (s after the step),
    the last of them taken as settled. An edge of delay D whose transit runs t after the step and
    which sees the share f of the delay change has lost t - f D to the bias, which is the area
    between the normalised bias and the settled step over its transit.

    The model's response is a first-order lag matched to the first edge, the one in flight when
    vctrl steps, and a tail that holds what each later edge saw beyond the lag, so an overshoot
    is carried as measured. Returns a dict: lag (s), tail rows [from, to, excess share], lost
    (s, per edge), area (s, the lost times summed without their signs, which is the figure),
    mean_delay (s, summed with them) and misfit (share of the step). The misfit is only nonzero
    when the first edge saw more than an instant bias would give, which no lag can carry.
    """
    starts = _finite(starts, "starts")
    delays = _finite(delays, "delays")
    if starts.ndim != 1 or starts.size < 2 or delays.shape != (starts.size + 1,):
        raise ValueError("need two or more edges after the step and one delay more than starts")
    if not numpy.all(numpy.diff(starts) > 0):
        raise ValueError("edges after the step must be launched in order")
    change = delays[-1] - delays[0]
    if not abs(change) > 20e-12:
        raise ValueError(f"the vctrl step moved the delay by only {change * 1e12:.1f} ps")
    delay = delays[0]
    if not starts[0] + delay > 0:
        raise ValueError("the first edge left the line before vctrl stepped")
    shares = (delays[1:] - delays[0]) / change
    if not 0 < shares[0] < 1.5:
        raise ValueError(f"the edge in flight saw {shares[0]:.3f} of the step")

    transit = numpy.minimum(starts + delay, delay)
    lost = transit - shares * delay

    # lag for the edge in flight, then the later edges' excess over it
    instant = predict.seen_fraction(0.0, starts[0], delay)
    if shares[0] >= instant:
        lag = 0.0
    else:
        lag = brentq(lambda value: predict.seen_fraction(value, starts[0], delay) - shares[0], 0.0,
                     10 * transit[0], xtol=1e-15)
    modelled = numpy.array([predict.seen_fraction(lag, start, delay) for start in starts])
    excess = shares - modelled
    tail = [[float(starts[k]), float(starts[k] + delay), float(excess[k])] for k in range(1, starts.size - 1)]
    return {"lag": float(lag), "tail": tail, "lost": lost, "area": float(numpy.sum(numpy.abs(lost))),
            "mean_delay": float(numpy.sum(lost)), "misfit": float(abs(excess[0]))}


def spacing_gain(point, step=SPACING_STEP):
    """Delay that an edge gains per second by which its launch comes late on the one before, from
    the running line's spaced edge and its lock point edge."""
    spaced, settled = float(point["spaced_delay"]), float(point["delay"])
    if not (math.isfinite(spaced) and math.isfinite(settled) and spaced > 0 and settled > 0 and step > 0):
        raise ValueError(f"spaced edge {spaced!r} s and lock point edge {settled!r} s")
    gain = (settled - spaced) / step
    if not abs(gain) < 0.5:
        raise spice.SimulationError(f"the edge after a {step * 1e12:.0f} ps longer gap moved by "
                                    f"{(spaced - settled) * 1e12:.0f} ps")
    return gain


def bias_lag(starts, delays):
    """bias_response, failing when the lag misses the edge in flight by more than LAG_MISFIT."""
    found = bias_response(starts, delays)
    if not found["misfit"] <= LAG_MISFIT:
        raise spice.SimulationError(f"the bias response is no lag: the edge in flight is missed by "
                                    f"{100 * found['misfit']:.1f} % of the step")
    return found


# PFD and pump as the loop drives them
WIRE_VCTRL = 16e-15  # cw_vctrl of dll_core
# The line's vctrl amplifier loads vctrl with 31 fF at tt and 26 fF at fast (small-signal, at the
# lock points), 0.7 % of the loop capacitance, so the decks without the line keep it as a capacitor.
LINE_VCTRL = 31e-15
LINE_KNEE = 0.1  # V on icp under which the line's output device leaves saturation
PUMP_ERRORS = (0.0, 0.0, 100e-12, 100e-12, 100e-12, -0.5e-9, 0.0)  # late errors as after a phase step, early as the step


def line_sink(vctrls, currents, vctrl):
    """The line's current out of icp at vctrl (A) and its slope against vctrl (A/V), from a
    quadratic through the three sweep points nearest vctrl."""
    points = _finite(vctrls, "line vctrls")
    drawn = _finite(currents, "line icp")
    if points.ndim != 1 or points.shape != drawn.shape or points.size < 3 or numpy.any(numpy.diff(points) <= 0):
        raise ValueError("the line's icp needs three or more rising vctrl points, one current each")
    if not numpy.all(drawn > 0):
        raise ValueError(f"the line's icp is not positive: {drawn}")
    if not points[0] <= vctrl <= points[-1]:
        raise ValueError(f"vctrl {vctrl} lies outside the line's sweep")
    nearest = numpy.sort(numpy.argsort(numpy.abs(points - vctrl), kind="stable")[:3])
    fit = numpy.polyfit(points[nearest] - vctrl, drawn[nearest], 2)
    current, slope = float(fit[2]), float(fit[1])
    if not (current > 0 and slope > 0):
        raise ValueError(f"the line's icp does not rise with vctrl near {vctrl}: {current} A, {slope} A/V")
    return current, slope


def line_stand_in(sink, vctrl):
    """What the pump sees of the line: a draw on icp that follows vctrl, sink (A, A/V) at vctrl,
    and the line's load on vctrl."""
    values = _finite(sink, "line sink")
    if values.shape != (2,) or not (values[0] > 0 and values[1] >= 0):
        raise ValueError(f"the line sink needs a positive current and slope, got {sink}")
    current, slope = (float(value) for value in values)
    # The draw fades out below about 0.1 V on icp, as the line's output device does in triode,
    # so that icp still has a DC path when the pump takes no current from it (fault pump_mirror).
    return "\n".join([f"bline icp 0 i = ({current:.6e} + {slope:.6e} * (v(vctrl) - {vctrl:.6f}))"
                      f" * tanh(v(icp) / {LINE_KNEE:g})",
                      f"cline vctrl 0 {LINE_VCTRL:.3e}"])


def pump_gain_deck(header, netlist, vdd, vctrl, ladder, period, step, sink):
    """PFD, pump and loop capacitor at vctrl, with ph0, ph24 and ph8 from sources at the errors of
    PUMP_ERRORS, one comparison a reference cycle.

    sink is the line's current out of icp at vctrl (A) and its slope (A/V). The line's taps
    never toggle here, so it is replaced by that linear draw and its load on vctrl.
    """
    ph0 = [FIRST_EDGE + k * period for k in range(len(PUMP_ERRORS) + 1)]
    ph24 = [ph0[0]] + [at + error for at, error in zip(ph0[1:], PUMP_ERRORS)]
    ph8 = [at + period / 3 for at in ph0]
    lines = [decks.head("* PFD and pump gain", header, netlist, vdd),
             line_stand_in(sink, vctrl),
             "xpfd ph0 ph24 0 0 ph8 up upb dn dnb vdd 0 pfd",
             "xcp up upb dn dnb 0 0 vpre vclamp vclamph icp vctrl vdd 0 cp",
             "xcap vctrl 0 loopcap",
             f"cwire vctrl 0 {WIRE_VCTRL:.3e}",
             f"vpre vpre 0 {ladder['vpre']:.4f}",
             f"vclamp vclamp 0 {ladder['vclamp']:.4f}",
             f"vclamph vclamph 0 {ladder['vclamph']:.4f}",
             decks.reference_source(ph0, period, vdd, node="ph0", name="vph0"),
             decks.reference_source(ph24, period, vdd, node="ph24", name="vph24"),
             decks.reference_source(ph8, period, vdd, node="ph8", name="vph8"),
             fine_source([(at - 0.7e-9, at + 0.7e-9) for at in ph0[1:]], step / 4),
             f".ic v(vctrl)={vctrl:.5f}",
             ".option method=trap"]
    samples = [at - 1e-9 for at in ph0[1:]] + [ph0[-1] + period - 1e-9]
    commands = [f"tran {step:.3e} {ph0[-1] + period:.4e} 0 {step:.3e}"]
    for index, at in enumerate(samples):
        commands += [f"meas tran v{index} find v(vctrl) at={at:.5e}", f'echo "v{index} = $&v{index}"']
    return "\n".join(lines) + "\n" + decks.control(*commands), len(samples)


def pump_gains(errors, volts):
    """vctrl moved per second of phase error by the PFD and pump, late (positive) and early,
    and the error at which the pump's up and down charges cancel (s).

    `volts` holds vctrl before each comparison of `errors` and after the last. The move at a
    zero error (the pump's offset) is taken from the zero-error comparisons after the first.
    """
    errors = numpy.asarray(errors, dtype=float)
    volts = numpy.asarray(volts, dtype=float)
    if volts.shape != (errors.size + 1,) or not numpy.all(numpy.isfinite(volts)):
        raise ValueError("need a finite vctrl before every comparison and after the last")
    moves = numpy.diff(volts)
    zero = numpy.flatnonzero(errors == 0)[1:]
    late, early = errors > 0, errors < 0
    if zero.size == 0 or not late.any() or not early.any():
        raise ValueError("need zero, late and early errors, and two zero ones")
    offset = moves[zero].mean()
    gains = (numpy.mean((moves[late] - offset) / errors[late]), numpy.mean((moves[early] - offset) / errors[early]))
    if not all(gain > 0 for gain in gains):
        raise ValueError(f"the pump moves vctrl the wrong way: {gains} V/s")
    balance = -offset / (gains[0] if offset <= 0 else gains[1])
    return float(gains[0]), float(gains[1]), float(balance)


def pump_gain(folder, header, netlist, vdd, vctrl, ladder, period, step, line_icp, name):
    """Late and early gains of the PFD and pump in V/s and their balance error, from pump_gain_deck.

    line_icp is the vctrl points and the line's icp at each, in the band that locks at vctrl.
    """
    sink = line_sink(*line_icp, vctrl)
    deck, count = pump_gain_deck(header, netlist, vdd, vctrl, ladder, period, step, sink)
    text, cpu = spice.run(deck, folder, name)
    found = spice.values(text, [f"v{index}" for index in range(count)])
    return pump_gains(PUMP_ERRORS, [found[f"v{index}"] for index in range(count)]), cpu


# comparators and ladder
def comparator_levels(folder, header, netlist, vdd, name, span=0.03, steps=7, period=20e-9):
    """Trip points of sat_lo and sat_hi with vctrl held through the loop capacitor, vpre, vclamp and vclamph (V)."""
    edge = 200e-12
    deck = "\n".join([
        decks.head("* comparator trip points", header, netlist, vdd),
        line.LOAD_RECEIVERS,
        ".param vlow=0.4 vhigh=0.75",
        f"vclk ref_src 0 pulse(0 {vdd} 5n {edge:.2e} {edge:.2e} {period / 2 - edge:.3e} {period:.3e})",
        "rclk ref_src ref_clk 1k",
        "vlow low_src 0 {vlow}", "rlow low_src vctrl_lo 10k", "xcaplo vctrl_lo 0 loopcap",
        "vhigh high_src 0 {vhigh}", "rhigh high_src vctrl_hi 10k", "xcaphi vctrl_hi 0 loopcap",
        "xlow vctrl_lo ref_clk sat_lo unused_hi vpre_lo vclamp_lo vclamph_lo vdd 0 satcmp",
        "xhigh vctrl_hi ref_clk unused_lo sat_hi vpre vclamp vclamph vdd 0 satcmp",
        _flop_loads("sat_lo", "sat_hi"),
        ".option method=trap",
    ])
    level = vdd / 2
    stop = 5e-9 + 2 * period
    commands = [f"let lo_low = {(LEVELS['v_lo'] * vdd - span):.4f}", f"let lo_high = {(LEVELS['v_lo'] * vdd + span):.4f}",
                f"let hi_low = {(LEVELS['v_hi'] * vdd - span):.4f}", f"let hi_high = {(LEVELS['v_hi'] * vdd + span):.4f}",
                "let step = 0", "let lo_trial = 0", "let hi_trial = 0",
                "op", "let vpre_level = v(vpre)", "let vclamp_level = v(vclamp)", "let vclamph_level = v(vclamph)",
                'echo "vpre = $&vpre_level"', 'echo "vclamp = $&vclamp_level"', 'echo "vclamph = $&vclamph_level"',
                "destroy all",
                f"while step lt {steps}",
                "let lo_trial = (lo_low + lo_high) / 2", "let hi_trial = (hi_low + hi_high) / 2",
                "alterparam vlow = $&lo_trial", "alterparam vhigh = $&hi_trial", "reset",
                f"tran 20p {stop:.4e} 0 20p",
                f"meas tran lo_bit find v(sat_lo) at={stop - 1e-9:.4e}",
                f"meas tran hi_bit find v(sat_hi) at={stop - 1e-9:.4e}",
                # sat_lo is set below its trip point, sat_hi above its own
                f"if lo_bit gt {level:.4f}", "let lo_low = lo_trial", "else", "let lo_high = lo_trial", "end",
                f"if hi_bit gt {level:.4f}", "let hi_high = hi_trial", "else", "let hi_low = hi_trial", "end",
                "destroy all", "let step = step + 1", "end",
                "let v_lo = (lo_low + lo_high) / 2", "let v_hi = (hi_low + hi_high) / 2",
                'echo "v_lo = $&v_lo"', 'echo "v_hi = $&v_hi"',
                'echo "lo_low = $&lo_low"', 'echo "lo_high = $&lo_high"',
                'echo "hi_low = $&hi_low"', 'echo "hi_high = $&hi_high"']
    text, cpu = spice.run(deck + "\n" + decks.control(*commands), folder, name)
    found = spice.values(text, ["vpre", "vclamp", "vclamph", "v_lo", "v_hi", "lo_low", "lo_high", "hi_low", "hi_high"])
    return levels(found, vdd, span), cpu


def levels(found, vdd, span):
    """Comparator trip points and ladder taps; a bisection stuck at its bracket edge never tripped."""
    for key, nominal in (("lo", LEVELS["v_lo"]), ("hi", LEVELS["v_hi"])):
        low, high = found[f"{key}_low"], found[f"{key}_high"]
        if not (nominal * vdd - span + 1e-6 < low < high < nominal * vdd + span - 1e-6):
            raise spice.SimulationError(f"comparator sat_{key} did not trip within +/-{span * 1e3:.0f} mV")
    result = {key: float(_finite([found[key]], key)[0]) for key in ("vclamp", "v_lo", "vpre", "v_hi", "vclamph")}
    if not 0 < result["vclamp"] < result["v_lo"] < result["vpre"] < result["v_hi"] < result["vclamph"] < vdd:
        raise spice.SimulationError(f"ladder and trip points out of order: {result}")
    return result


# preset
def preset_deck(header, netlist, vdd, start, line_icp, name, stop=300e-9):
    """Pump, loop capacitor and comparators with preset rising at 2.1 ns and vctrl at start, writing
    vctrl to name.txt. The line stands in as in pump_gain_deck, linearised halfway to vpre.

    line_icp is the vctrl points and the line's icp at each, in the band in use.
    """
    middle = (start + LEVELS["vpre"] * vdd) / 2
    deck = "\n".join([
        decks.head("* preset settling", header, netlist, vdd),
        line_stand_in(line_sink(*line_icp, middle), middle),
        "xcp 0 vdd 0 vdd 0 preset vpre vclamp vclamph icp vctrl vdd 0 cp",
        "xloopcap vctrl 0 loopcap",
        f"vclk ref_src 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)",
        "rclk ref_src ref_clk 1k",
        "xsatcmp vctrl ref_clk sat_lo sat_hi vpre vclamp vclamph vdd 0 satcmp",
        f"vpreset preset_src 0 pwl(0 0 2n 0 2.1n {vdd})",
        "rpreset preset_src preset 1k",
        f".ic v(vctrl)={start:.4f}",
        ".option method=trap",
    ])
    commands = ["set wr_singlescale", "set wr_vecnames", "option numdgt=8",
                f"tran 0.2n {stop:.4e} 0 0.5n", f"wrdata {name}.txt v(vctrl) v(vpre)"]
    return deck + "\n" + decks.control(*commands)


def preset_settling(folder, header, netlist, vdd, start, line_icp, name, stop=300e-9):
    """vctrl against time after preset rises with vctrl at start, and its time constant (s)."""
    _, cpu = spice.run(preset_deck(header, netlist, vdd, start, line_icp, name, stop), folder, name)
    data = waves.read_wrdata(f"{folder}/{name}.txt")
    return settling_tau(data["time"], data["v(vctrl)"], 2.1e-9), cpu


def settling_tau(time, vctrl, start):
    """Time constant of vctrl toward its final value: the time from start to 1/e of the first difference."""
    time = _finite(time, "time")
    vctrl = _finite(vctrl, "vctrl")
    if time.shape != vctrl.shape or time.size < 10:
        raise ValueError("settling needs matching time and vctrl of ten points or more")
    final = numpy.mean(vctrl[time >= time[-1] - 0.05 * (time[-1] - start)])
    begin = numpy.interp(start, time, vctrl)
    if abs(begin - final) < 1e-3:
        raise ValueError("vctrl starts at its final value, so no time constant can be read")
    remaining = (vctrl - final) / (begin - final)
    after = (time >= start) & (remaining <= math.exp(-1))
    if not numpy.any(after):
        raise ValueError("vctrl never comes within 1/e of its final value")
    index = int(numpy.argmax(after))
    crossing = numpy.interp(math.exp(-1), [remaining[index], remaining[index - 1]], [time[index], time[index - 1]])
    return crossing - start


# line noise
STAGE = 12
WAKE = 6  # edges after rest whose delay is still settling
NEAR = (-0.45, 0.3)  # kick offsets, in stage delays, that get an edge to themselves
SOLO = (2, (0, 5))  # stage and tap window of a kick alone on its edge
PAIRED = ((2, (0, 2)), (4, (2, 7)))  # the same for the first and second node sharing an edge
NOISE_POINTS = (0.25, 0.5, 0.75)


def _instances(netlist_text):
    """Subcircuit name -> [(instance, nets, model)] of its X lines."""
    bodies, current = {}, None
    for raw in netlist_text.splitlines():
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            bodies[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "xX":
            terms = [word for word in words[1:] if "=" not in word and not word.startswith("$")]
            bodies[current].append((words[0].lower(), [term.lower() for term in terms[:-1]], terms[-1].lower()))
    return bodies


def flat_line(netlist_text):
    """True where the line is one flat subcircuit, as its extraction gives it, with x12/xa/st named x12_xa_st."""
    return _is_flat(_instances(netlist_text))


def _is_flat(bodies):
    if "line_stage" in bodies:
        return False
    if "line" not in bodies:
        raise ValueError("no line subcircuit in the netlist")
    return True


def stage_net(stage, path, flat):
    """The net of one stage below the line instance, for example x12.xa.st, or x12_xa_st in a flat line."""
    return f"x{stage}_{path.replace('.', '_')}" if flat else f"x{stage}.{path}"


def starved_nodes(netlist_text, top="line_stage"):
    """Paths from one line stage to its starved nodes (nets named st), for example ['xa.st', 'xb.st'].

    In a flat line the paths are read from the nets of stage STAGE, whose names keep the hierarchy.
    """
    bodies = _instances(netlist_text)
    if _is_flat(bodies):
        prefix = f"x{STAGE}_"
        found = sorted({net[len(prefix):-len("_st")].replace("_", ".") + ".st"
                        for _, nets, _ in bodies["line"] for net in nets
                        if net.startswith(prefix) and net.endswith("_st")})
        if not found:
            raise ValueError(f"no starved node (st) of stage {STAGE} found in the flat line")
        return found

    def below(name, depth=0):
        if depth > 4 or name not in bodies:
            return []
        if any("st" in nets for _, nets, _ in bodies[name]):
            return ["st"]
        return [f"{instance}.{path}" for instance, _, model in bodies[name] for path in below(model, depth + 1)]

    found = below(top.lower())
    if not found:
        raise ValueError(f"no starved node (st) found below {top}")
    return found


def _noise_runs(count, stem, folder):
    spectra = []
    for index in range(count):
        data = waves.read_wrdata(f"{folder}/{stem}{index}.txt")
        spectra.append(data["onoise_spectrum"] ** 2)
    return data["frequency"], numpy.array(spectra)


def stage_noise(folder, header, netlist, vdd, band, vctrl, path, name, flat=False):
    """Noise current (A^2/Hz) into one starved node of a stage at NOISE_POINTS of vdd, with the
    line input high so that the path a rising edge uses drives the node.

    The node is held by a source whose current a noiseless CCVS reads. A second run pins the
    line's bias nodes at their operating point, which leaves the stage's own devices; the
    difference is the bias noise that every stage sees at once.
    """
    bits = decks.band_bits(band)
    node = f"xline.{stage_net(STAGE, path, flat)}"

    def deck(pins):
        return "\n".join([
            decks.head("* stage noise", header, netlist, vdd),
            f"vin in 0 {vdd}",
            f"xline in {decks.TAPS} vctrl {bits[0]} {bits[1]} icp vdd 0 line",
            "vicp vdd icps 0",
            "XMPL icp icp icps vdd sg13_lv_pmos w=24u l=1u ng=1 ad=6.96p as=6.96p pd=48.58u ps=48.58u",
            f"vctl vctrl 0 dc {vctrl:.4f} ac 1",
            f"vhold {node} 0 dc {NOISE_POINTS[0] * vdd:.4f}",
            "hsense sense 0 vhold 1",
            *pins,
            source_stepped(decks.bias_guess("xline")),
        ])

    def commands(stem):
        lines = ["set wr_singlescale", "set wr_vecnames", "option numdgt=8", "op",
                 "let bias_n = v(xline.vbn)", "let bias_p = v(xline.vbp)",
                 'echo "bias_n = $&bias_n"', 'echo "bias_p = $&bias_p"', "destroy all"]
        for index, fraction in enumerate(NOISE_POINTS):
            lines += [f"alter vhold dc = {fraction * vdd:.4f}", "noise v(sense) vctl dec 5 1e3 1e10",
                      f"setplot noise{2 * index + 1}", f"wrdata {stem}{index}.txt onoise_spectrum"]
        return lines

    text, cpu_total = spice.run(deck([]) + "\n" + decks.control(*commands(f"{name}_total")), folder, f"{name}_total")
    bias = spice.values(text, ["bias_n", "bias_p"])
    pins = [f"vpin_n xline.vbn 0 {bias['bias_n']:.6f}", f"vpin_p xline.vbp 0 {bias['bias_p']:.6f}"]
    _, cpu_own = spice.run(deck(pins) + "\n" + decks.control(*commands(f"{name}_own")), folder, f"{name}_own")
    frequency, total = _noise_runs(len(NOISE_POINTS), f"{name}_total", folder)
    _, own = _noise_runs(len(NOISE_POINTS), f"{name}_own", folder)
    return split_noise(frequency, total.mean(axis=0), own.mean(axis=0)), cpu_total + cpu_own


def split_noise(frequency, total, own):
    """Own and shared (bias) noise of a stage; the shared part is what pinning the bias removed."""
    frequency = _finite(frequency, "frequency")
    total = _finite(total, "total noise")
    own = _finite(own, "own noise")
    if not (frequency.shape == total.shape == own.shape) or numpy.any(numpy.diff(frequency) <= 0):
        raise ValueError("noise spectra must share one rising frequency grid")
    if numpy.any(own <= 0) or numpy.any(own > 1.05 * total):
        raise ValueError("own noise must be positive and not above the total")
    return {"frequency": frequency.tolist(), "own": own.tolist(), "bias": numpy.clip(total - own, 0.0, None).tolist()}


def pump_noise(folder, header, netlist, vdd, band, vctrl, ladder, name):
    """Noise current (A^2/Hz) into vctrl with up and down both on, as during the PFD's reset pulse."""
    deck = pump_deck(header, netlist, vdd, band, vctrl, ladder).replace(f"vctl vctrl 0 {vctrl:.4f}", "")
    deck = deck.replace("vup up 0 0", f"vup up 0 {vdd}").replace(f"vupb upb 0 {vdd}", "vupb upb 0 0")
    deck = deck.replace("vdn dn 0 0", f"vdn dn 0 {vdd}").replace(f"vdnb dnb 0 {vdd}", "vdnb dnb 0 0")
    deck += "\n" + "\n".join([f"vctl vctrl 0 dc {vctrl:.4f}", "hsense sense 0 vctl 1",
                              f"vnoise vpre_ac 0 dc 0 ac 1", "rnoise vpre_ac 0 1k"])
    commands = ["set wr_singlescale", "set wr_vecnames", "option numdgt=8",
                "noise v(sense) vnoise dec 5 1e3 1e10", "setplot noise1", f"wrdata {name}0.txt onoise_spectrum"]
    _, cpu = spice.run(deck + "\n" + decks.control(*commands), folder, name)
    frequency, spectra = _noise_runs(1, name, folder)
    return {"frequency": frequency.tolist(), "pump": spectra[0].tolist()}, cpu


def receiver_jitter(folder, header, netlist, vdd, name, edge=200e-12):
    """Random jitter of one receiver edge (s rms): output noise at the trip point over the output slew."""
    deck = "\n".join([
        decks.head("* receiver jitter", header, netlist, vdd),
        f"vin in 0 dc {vdd / 2:.4f} ac 1",
        "xrefrx in ref_clk vdd 0 refrx",
        "xload ref_clk icp vdd 0 rx_load",
        ".subckt rx_load a b vdd vss",
        "XMP b a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u",
        "XMN b a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u",
        ".ends rx_load",
        "cwire ref_clk 0 13f",
    ])
    level = vdd / 2
    commands = [f"dc vin 0 {vdd} {vdd / 600:.5f}",
                f"meas dc trip when v(ref_clk)={level:.4f}", 'echo "trip = $&trip"',
                "alter vin dc = $&trip", "destroy dc1",
                "noise v(ref_clk) vin dec 10 1e3 1e11", "setplot noise2", "let sigma_v = onoise_total",
                'echo "sigma_v = $&sigma_v"']
    text, cpu = spice.run(deck + "\n" + decks.control(*commands), folder, name)
    found = spice.values(text, ["trip", "sigma_v"])

    # output slew at the crossing for a real edge through 1 kOhm
    ramp = "\n".join([
        decks.head("* receiver slew", header, netlist, vdd),
        decks.reference_source([0.5e-9], 4e-9, vdd, rise=edge),
        "xrefrx ref_in ref_clk vdd 0 refrx",
        "xload ref_clk icp vdd 0 rx_load",
        ".subckt rx_load a b vdd vss",
        "XMP b a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u",
        "XMN b a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u",
        ".ends rx_load",
        "cwire ref_clk 0 13f",
        ".option method=trap",
    ])
    lines = ["tran 1p 2n 0 2p",
             f"meas tran early when v(ref_clk)={0.4 * vdd:.4f} rise=1",
             f"meas tran late when v(ref_clk)={0.6 * vdd:.4f} rise=1",
             f"let slew = {0.2 * vdd:.5f} / (late - early)", 'echo "slew = $&slew"']
    text, used = spice.run(ramp + "\n" + decks.control(*lines), folder, f"{name}_slew")
    slew = spice.values(text, ["slew"])["slew"]
    return voltage_over_slew(found["sigma_v"], slew), cpu + used


def voltage_over_slew(sigma_v, slew):
    """Timing noise of an edge from the rms voltage noise at its crossing and its slew rate (V/s)."""
    if not (math.isfinite(sigma_v) and sigma_v > 0 and math.isfinite(slew) and slew > 0):
        raise spice.SimulationError(f"receiver noise {sigma_v} V or slew {slew} V/s is not positive")
    return sigma_v / slew


def impulse_sensitivity(folder, header, netlist, vdd, band, vctrl, delay, paths, name, kicks=10, charge=4e-15,
                        period=6e-9, width=40e-12, flat=False):
    """Delay through a few stages against the time of a small charge kick into each starved node of a stage (s/C).

    A first run finds when each kicked node crosses mid-supply for an unkicked rising edge. The
    second sends rising edges through the line, wakes it with WAKE of them, and then kicks every
    third edge, with kicks spread from one stage delay before the crossing to 0.6 after it. Each
    kick is 4 fC, about a tenth of the starved node's swing charge, because the amplifier-held
    bias lets edges in flight move each other by about 5 ps rms and 2 fC left the largest shift
    under eight times that. Returns the offsets (s) and the response h (s/C) of each node.

    A kick near the crossing gets its edge to itself in stage 2 and is read from ph0 to ph5.
    Farther out, where a kick moves the edge by a few ps, the two nodes share an edge, the first
    in stage 2 read from ph0 to ph2 and the second in stage 4 read from ph2 to ph7 (see
    check_paired). Both kicks of an edge fall within 3.5 ns of each other, because a kick moves
    every edge that switches in the few ns after it, and edges kicked far apart in the line
    spoiled each other's baselines.
    """
    if len(paths) != 2:
        raise ValueError(f"the kick deck takes two starved nodes a stage, got {paths}")
    stage_delay = delay / 24
    offsets = numpy.linspace(-1.0, 0.6, kicks) * stage_delay
    schedule = kick_schedule(offsets / stage_delay)
    sites = sorted({(node, stage) for edge in schedule for node, stage, _, _ in edge})
    windows = sorted({window for edge in schedule for _, _, window, _ in edge})
    taps = sorted({tap for window in windows for tap in window})
    level = vdd / 2

    stop = 1e-9 + delay * (taps[-1] + 2) / 24 + 2e-9
    probe = line.line_deck("* stage timing", header, netlist, vdd, band,
                           decks.reference_source([1e-9], 4 * stop, vdd), vctrl)
    lines = [f"tran 20p {stop:.4e} 0 20p", f"meas tran arrival when v(ph{taps[-1]})={level:.4f} rise=1",
             'echo "arrival = $&arrival"']
    for index, (node, stage) in enumerate(sites):
        lines += [f"meas tran cross{index} when v(xline.{stage_net(stage, paths[node], flat)})={level:.4f} cross=1",
                  f'echo "cross{index} = $&cross{index}"']
    text, cpu = spice.run(probe + "\n" + decks.control(*lines), folder, f"{name}_probe")
    crossings = dict(zip(sites, _series(text, "cross", len(sites)) - 1e-9))
    arrival = spice.values(text, ["arrival"])["arrival"] - 1e-9

    # two edges follow the last kicked one, as they follow every other
    edges = [1e-9 + index * period for index in range(WAKE + 3 * len(schedule) + 2)]
    kicked = edges[WAKE + 2::3][:len(schedule)]
    points = {site: [(0.0, 0.0)] for site in sites}
    for edge, kicks_here in zip(kicked, schedule):
        for node, stage, _, index in kicks_here:
            centre = edge + crossings[(node, stage)] + offsets[index]
            points[(node, stage)] += [(centre - width / 2, 0.0), (centre, 2 * charge / width),
                                      (centre + width / 2, 0.0)]
    sources = []
    for number, (node, stage) in enumerate(sites):
        pwl = " ".join(f"{at:.6e} {value:.6e}" for at, value in points[(node, stage)])
        sources.append(f"ikick{number} 0 xline.{stage_net(stage, paths[node], flat)} pwl({pwl})")
    stop = kicked[-1] + 1.1 * arrival + 1e-9
    deck = line.line_deck("* stage impulse sensitivity", header, netlist, vdd, band,
                          decks.reference_source(edges, period, vdd), vctrl)
    lines = ["set wr_singlescale", "set wr_vecnames", "option numdgt=10",
             f"tran 30p {stop:.4e} 0 30p", f"wrdata {name}.txt " + " ".join(f"v(ph{tap})" for tap in taps)]
    _, used = spice.run(deck + "\n" + "\n".join(sources) + "\n" + decks.control(*lines), folder, name)

    data = waves.read_wrdata(f"{folder}/{name}.txt")
    found = {tap: waves.rising_edges(data["time"], data[f"v(ph{tap})"], level)[WAKE:] for tap in taps}
    shifts, wobble = {}, {}
    for window in windows:
        shifts[window], wobble[window] = window_shifts(found[window[0]], found[window[1]], len(schedule))
    responses, scatter = kick_response(schedule, shifts, wobble, kicks, charge)
    check_paired(schedule, shifts, responses[1], offsets, charge, scatter)
    return offsets, responses, cpu + used


def kick_schedule(offsets, near=NEAR):
    """Kicks of each kicked edge as (node, stage, tap window, offset index), from offsets in stage delays.

    Kicks inside near get an edge each, first node then second; both nodes' kicks at every
    other offset share one edge.
    """
    schedule = []
    for index, offset in enumerate(_finite(offsets, "offsets")):
        if near[0] <= offset <= near[1]:
            schedule += [[(node, *SOLO, index)] for node in (0, 1)]
        else:
            schedule.append([(node, *PAIRED[node], index) for node in (0, 1)])
    return schedule


def window_shifts(first, later, kicks):
    """Shift of each kicked edge through one tap window and the baseline's wobble (s).

    first and later hold the window's tap edges from the end of the wake on, in threes of the
    spacer after the kick before, the baseline and the kicked edge; edges after the last kicked
    one are not used, and the window must be shorter than the edge spacing. The shift is the
    kicked edge's delay less the baseline's, and the wobble the baseline's less the spacer's.
    A kick leaves the next edge moved by a few ps, so the baseline is the second edge after it.
    """
    count = 3 * kicks
    first = _finite(first, "first tap edges")
    later = _finite(later, "later tap edges")
    if first.size < count or later.size < count:
        raise spice.SimulationError(f"expected {count} edges at both taps, got {first.size} and {later.size}")
    delays = later[:count] - first[:count]
    if numpy.any(delays <= 0):
        raise spice.SimulationError("a later tap rises before its first tap")

    # a lost or extra edge at either tap moves every delay after it by an edge spacing
    typical = numpy.median(delays)
    if numpy.any(numpy.abs(delays - typical) > 0.25 * typical) or typical >= numpy.median(numpy.diff(first)):
        raise spice.SimulationError("tap delays jump or exceed the edge spacing; an edge is missing or extra")
    before, baseline, kicked = delays[0::3], delays[1::3], delays[2::3]
    return kicked - baseline, baseline - before


def kick_response(schedule, shifts, wobble, kicks, charge, margin=8.0):
    """Response h (s/C) of each node at each offset index, and the baseline's scatter (s rms).

    shifts and wobble hold each window's figures by kicked edge. The scatter is taken over the
    windows that read a kick on each kicked edge, and the largest shift must stand margin times
    above it. Every node needs exactly one kick at every offset index.
    """
    responses = numpy.full((2, kicks), numpy.nan)
    read, spread = [], []
    for number, kicks_here in enumerate(schedule):
        for node, _, window, index in kicks_here:
            if not numpy.isnan(responses[node, index]):
                raise ValueError(f"node {node} is kicked twice at offset {index}")
            responses[node, index] = shifts[window][number] / charge
            read.append(shifts[window][number])
            spread.append(wobble[window][number])
    if numpy.any(numpy.isnan(responses)):
        raise ValueError("the schedule leaves an offset of a node without a kick")
    scatter = float(numpy.sqrt(numpy.mean(numpy.square(spread))))
    largest = float(numpy.max(numpy.abs(read)))
    if largest < margin * scatter:
        raise spice.SimulationError(f"kick shifts of at most {largest * 1e12:.1f} ps against "
                                    f"{scatter * 1e12:.1f} ps of baseline scatter")
    return responses, scatter


def check_paired(schedule, shifts, second, offsets, charge, scatter):
    """Raise if the first node's kick on a shared edge can have changed the second node's shift
    there by more than the baseline scatter; returns the estimate (s) for each shared edge.

    The first kick's shift reaches the second node's stage in two ways. It moves the edge against
    the second kick, which the slope of the second node's response turns into a shift. And an edge
    moved against the others in flight keeps drifting, by a part of its shift that the edges kicked
    alone give, from the shift they carry at ph2 and the shift they gain from ph2 to ph7.
    """
    offsets = _finite(offsets, "offsets")
    second = _finite(second, "second node response")
    if second.shape != offsets.shape or offsets.size < 3:
        raise ValueError("the second node needs one response at every offset")
    (_, early), (_, late) = PAIRED
    solo = [number for number, kicks_here in enumerate(schedule) if len(kicks_here) == 1]
    paired = [(number, kicks_here[1][3]) for number, kicks_here in enumerate(schedule) if len(kicks_here) == 2]
    if not solo or not paired:
        raise ValueError("the drift needs edges kicked alone and the check needs shared edges")
    moved, drift = shifts[early][solo], shifts[late][solo]
    ratio = float(numpy.sum(moved * drift) / numpy.sum(moved ** 2))

    slope = numpy.gradient(second, offsets)
    error = numpy.array([abs(shifts[early][number]) * (abs(slope[index]) * charge + abs(ratio))
                         for number, index in paired])
    if numpy.max(error) > scatter:
        worst = int(numpy.argmax(error))
        raise spice.SimulationError(f"a {shifts[early][paired[worst][0]] * 1e12:.1f} ps shift of the first node's "
                                    f"kick can move the second node's shift on its edge by "
                                    f"{error[worst] * 1e12:.1f} ps, above the {scatter * 1e12:.1f} ps "
                                    f"baseline scatter")
    return error


def sensitivity_integrals(offsets, response):
    """Integrals of h and of h squared over the kick offsets."""
    offsets = _finite(offsets, "offsets")
    response = _finite(response, "response")
    if offsets.shape != response.shape or offsets.size < 3 or numpy.any(numpy.diff(offsets) <= 0):
        raise ValueError("sensitivity needs three or more rising offsets with one response each")
    return float(numpy.trapezoid(response, offsets)), float(numpy.trapezoid(response ** 2, offsets))
