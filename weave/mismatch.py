"""Bench mismatch: duty and spacing of the x12 output from the line and combiner, with no trim."""

import os
from pathlib import Path

import numpy

from weave import decks, line, spice, waves

FREF = 50e6
PERIOD = 1 / FREF
FIRST_EDGE = 1e-9
EDGES = 2
MEASURED_EDGE = 0
EDGE_TIME = 250e-12
MULTIPLY = 12
TAPS = 24
LOAD = 100e-15
MAX_STEP = float(os.environ.get("APUS_MAX_STEP_PS", "20")) * 1e-12
INWARD = 0.03
START_STEP = 50e-12

# a larger miss than this puts the next ph0 too near ph23 for the combiner's pulses to stay apart
MISS_LIMIT = 0.015

# Lock point of the nominal typical run (band, vctrl, -dlnD/dvctrl in 1/V), the slope from running
# lock decks at 0.43545 and 0.44745 V. A mismatch sample at these conditions starts from it instead of
# repeating the band search, and the nominal run fails once its own search lands further than
# TYPICAL_DRIFT from it, so the constant can't go stale unseen.
TYPICAL = {"process": "tt", "vdd": 1.2, "temp": 27.0}
TYPICAL_LOCK = (3, 0.44145, 1.919)
TYPICAL_DRIFT = 0.5e-3
# a sample whose line misses the period by more than this at the typical lock point gets the full search
SAMPLE_REACH = 0.03


# deck pieces

def combiner_loads():
    """The macro's tap loads less the receiver that stands for mult's own input on taps 0 to 23."""
    loads = {}
    for tap, (receivers, wire) in line.MACRO_LOADS.items():
        receivers = list(receivers)
        if tap < TAPS:
            receivers.remove("rx_gate")
        loads[tap] = (receivers, wire)
    return loads


def line_part(header, netlist, vdd, reference, vctrl, loads):
    """Receiver and line with its pump mirror input and tap loads; band bits and vctrl from sources.

    No nodeset is given, so the deck holds for any line with these ports.
    """
    return "\n".join([
        "* line and mult at x12",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f"vsupply vdd 0 {vdd}",
        reference,
        "xrefrx ref_in ref_clk vdd 0 refrx",
        f"xline ref_clk {decks.TAPS} vctrl band0 band1 icp vdd 0 line",
        f"vctl vctrl 0 {vctrl:.5f}",
        "vband0 band0 0 0",
        "vband1 band1 0 0",
        # the pump's diode input
        "vicp vdd icps 0",
        "XMPL icp icp icps vdd sg13_lv_pmos w=24u l=1u ng=1 ad=6.96p as=6.96p pd=48.58u ps=48.58u",
        line.tap_loads(loads),
        # KLU: the default sparse solver ran into NaN at the operating point of a mismatch sample
        ".option method=trap klu",
    ])


def band_commands(vdd, band):
    return [f"alter vband{bit} dc = {volts}" for bit, volts in
            enumerate(vdd if node == "vdd" else 0 for node in decks.band_bits(band))]


def running_reference(rises, vdd):
    """PWL reference through 1 kOhm that starts high, falls at FIRST_EDGE and rises at each time in rises.

    A rise that follows the fall by half a period finds that fall 12 taps ahead of it, as every
    rise of a running line does, so the first rise can be measured. With no fall ahead, the first
    rise into a line at rest crossed it 34 ps faster than the second at tt, and a sample's
    spacing read 0.6 points apart between the two.
    """
    points = [(0.0, vdd), (FIRST_EDGE, vdd), (FIRST_EDGE + EDGE_TIME, 0.0)]
    for time in rises:
        points += [(time, 0.0), (time + EDGE_TIME, vdd), (time + PERIOD / 2, vdd), (time + PERIOD / 2 + EDGE_TIME, 0.0)]
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise ValueError("reference edges overlap or come before the first fall")
    text = " ".join(f"{at:.6e} {level:g}" for at, level in points)
    return f"vref ref_in_src 0 pwl({text})\nrvref ref_in_src ref_in 1k"


def first_rise():
    return FIRST_EDGE + PERIOD / 2


# lock point: single edges on the line alone

def start_grid(vdd):
    low, high = decks.V_LO * vdd, decks.V_HI * vdd
    return [low + INWARD, high - INWARD]


def start_deck(header, netlist, vdd, band, vctrls, tap, running=False):
    """Delay of a reference rise from ph0 to ph`tap`, scaled to 24 stages, at each vctrl.

    The rise enters a line at rest, or with `running` the line of a running loop, half a
    period after a fall.
    """
    high = 0.9 * vdd
    if running:
        # The next rise enters as the measured one arrives, as on a running line, and the run stops
        # at that arrival. The stop's time sits on the next rise, which is a breakpoint already,
        # because a stop on any other time adds one and moves the delay.
        launches = [first_rise(), first_rise() + PERIOD]
        reference = running_reference(launches, vdd)
        run = [f"stop when time > {launches[-1]:.6e} when v(ph{tap}) > {high:.4f}",
               f"tran {START_STEP:.3e} {launches[0] + 1.1 * PERIOD * tap / TAPS + 3e-9:.4e} 0 {START_STEP:.3e}"]
    else:
        reference = decks.reference_source([FIRST_EDGE], PERIOD, vdd)
        run = [f"stop when v(ph{tap}) > {high:.4f}", f"tran {START_STEP:.3e} {4 * PERIOD:.4e} 0 {START_STEP:.3e}"]
    level = vdd / 2
    # delete all drops the saves with the stop, so each run sets both
    commands = band_commands(vdd, band)
    for index, volts in enumerate(vctrls):
        commands += [f"alter vctl dc = {volts:.5f}", f"save v(ph0) v(ph{tap})", *run, "rusage traniter tranpoints",
                     f"meas tran first when v(ph0)={level:.4f} rise=1",
                     f"meas tran last when v(ph{tap})={level:.4f} rise=1",
                     f"let delay = (last - first) * {TAPS // tap}",
                     f'echo "delay{index} = $&delay"',
                     "destroy all",
                     "delete all"]
    return line_part(header, netlist, vdd, reference, vctrls[0], None) + "\n" + decks.control(*commands)


def start_delays(folder, header, netlist, vdd, band, vctrls, tap, name, running=False):
    if tap not in (6, 12, 24):
        raise ValueError(f"tap must be 6, 12 or 24, got {tap!r}")
    text, _ = spice.run(start_deck(header, netlist, vdd, band, vctrls, tap, running), folder, name)
    found = spice.values(text, [f"delay{index}" for index in range(len(vctrls))])
    delays = [found[f"delay{index}"] for index in range(len(vctrls))]
    if not all(delay > 0 for delay in delays):
        raise spice.SimulationError(f"{name}: delay not positive: {delays}")
    return delays


def crossing(first, second, period=PERIOD):
    """vctrl where D meets the period, with D log-linear between two (vctrl, D) points,
    and K_DL = -dD/dvctrl there."""
    (v_a, d_a), (v_b, d_b) = sorted([first, second])
    if not all(numpy.isfinite(value) for value in (v_a, d_a, v_b, d_b)) or v_a == v_b:
        raise ValueError("need two finite points at different vctrls")
    if not (d_a > 0 and d_b > 0):
        raise ValueError("delays must be positive")
    if d_b >= d_a:
        raise ValueError("the line must shorten as vctrl rises")
    rate = numpy.log(d_a / d_b) / (v_b - v_a)
    return float(v_a + numpy.log(d_a / period) / rate), float(period * rate)


def lock_point(folder, header, netlist, vdd):
    """Band and vctrl at which the running line's D meets the period, and K_DL there.

    The band search of the logic starts in band 3 and steps down while the line at v_lo is
    still shorter than the period, so the same rule picks the band here, from single edges.
    The crossing found between the band's ends is then measured on the running line and
    refined against the end beyond the period. A single edge into a line at rest crosses
    about 0.6 % faster (tt), because no earlier edge runs through the line beside it.
    """
    low, high = start_grid(vdd)
    for band in range(3, -1, -1):
        ends = start_delays(folder, header, netlist, vdd, band, [low, high], 6, f"ends_b{band}")
        if ends[0] >= PERIOD:
            break
    guess, _ = crossing((low, ends[0]), (high, ends[1]))
    if not low - INWARD <= guess <= high + INWARD:
        raise spice.SimulationError(f"no band reaches {PERIOD * 1e9:.3g} ns inside v_lo to v_hi "
                                    f"(band {band} would need {guess:.3f} V)")
    middle = start_delays(folder, header, netlist, vdd, band, [guess], 24, "lock", running=True)[0]
    volts, slope = refine((guess, middle), (low, ends[0]), (high, ends[1]))
    return band, volts, slope


def refine(middle, low_end, high_end, period=PERIOD):
    """The crossing between a measured middle point and the end on the far side of the period."""
    return crossing(middle, low_end if middle[1] < period else high_end, period)


def newton(volts, delay, rate, period=PERIOD):
    """vctrl where D meets the period, from D measured at volts and a known -dlnD/dvctrl."""
    if not all(numpy.isfinite(value) for value in (volts, delay, rate)) or not (delay > 0 and rate > 0):
        raise ValueError("need a finite vctrl, a positive delay and a positive rate")
    return float(volts + numpy.log(delay / period) / rate)


def is_sample(environment):
    """signoff sets a seed for a mismatch sample and leaves it empty for the nominal run."""
    return bool(environment.get("SIGNOFF_SEED", "").strip())


def at_typical(environment):
    """True where the run's process, supply and temperature are the typical ones."""
    try:
        return (environment["SIGNOFF_PROCESS"] == TYPICAL["process"]
                and abs(float(environment["SIGNOFF_VDD"]) - TYPICAL["vdd"]) < 1e-9
                and abs(float(environment["SIGNOFF_TEMP"]) - TYPICAL["temp"]) < 1e-9)
    except (KeyError, ValueError):
        raise spice.SimulationError("SIGNOFF_PROCESS, SIGNOFF_VDD or SIGNOFF_TEMP is missing or garbled") from None


def sample_lock_point(folder, header, netlist, vdd, start=TYPICAL_LOCK):
    """Band and vctrl at which a mismatch sample's running line meets the period, and K_DL there.

    The band and the slope are the typical ones, so one run of the running line at the typical vctrl and
    a Newton step stand in for the search. Returns None where the sample's line falls outside
    SAMPLE_REACH or the step leaves the band's ends, and the caller then searches.
    """
    band, volts, rate = start
    delay = start_delays(folder, header, netlist, vdd, band, [volts], 24, "lock_typical", running=True)[0]
    if abs(numpy.log(delay / PERIOD)) > SAMPLE_REACH:
        return None
    low, high = start_grid(vdd)
    found = newton(volts, delay, rate)
    if not low <= found <= high:
        return None
    return band, found, PERIOD * rate


def check_typical(band, vctrl, start=TYPICAL_LOCK):
    """Fail the nominal typical run if its lock point has left the one that the samples start from."""
    if band != start[0] or abs(vctrl - start[1]) > TYPICAL_DRIFT:
        raise spice.SimulationError(f"the typical lock point moved to band {band} at {vctrl:.5f} V from band "
                                    f"{start[0]} at {start[1]:.5f} V; measure TYPICAL_LOCK again")


def choose_lock_point(folder, header, netlist, vdd, environment):
    """(band, vctrl, slope, searched): a typical sample starts from the typical lock point, every other run searches."""
    sample, typical = is_sample(environment), at_typical(environment)
    found = sample_lock_point(folder, header, netlist, vdd) if sample and typical else None
    if found is not None:
        return (*found, False)
    band, vctrl, slope = lock_point(folder, header, netlist, vdd)
    if typical and not sample:
        check_typical(band, vctrl)
    return band, vctrl, slope, True


# the measured run

def reference_rises():
    return [first_rise() + k * PERIOD for k in range(EDGES)]


def deck(header, netlist, vdd, band, vctrl, table):
    """Receiver, line and mult at x12 with out_en high, every tap loaded as in the macro."""
    edges = reference_rises()
    stop = edges[-1] + 3.5e-9
    taps = " ".join(f"ph{k}" for k in range(TAPS))
    sets = " ".join("vdd" if k % 2 == 0 else "0" for k in range(TAPS))
    resets = " ".join("0" if k % 2 == 0 else "vdd" for k in range(TAPS))
    lines = [line_part(header, netlist, vdd, running_reference(edges, vdd), vctrl, combiner_loads()),
             f"xmult {taps}",
             f"+ {sets}",
             f"+ {resets}",
             "+ vdd clk_out vdd 0 mult",
             f"cload clk_out 0 {LOAD * 1e15:g}f"]
    # The run ends at the clk_out rise made by ph0 of the last rise, once ph24 has arrived. Its time
    # condition sits on the last reference rise, which is a breakpoint already, because a stop on
    # any other time adds one and moves the steps after it.
    high = 0.9 * vdd
    control = decks.control(*band_commands(vdd, band), "set wr_singlescale", "set wr_vecnames",
                            "option numdgt=10",
                            "save v(ph0) v(ph24) v(clk_out)",
                            f"stop when time > {edges[-1]:.6e} when v(ph0) > {high:.4f} when v(ph24) > {high:.4f}"
                            f" when v(clk_out) > {high:.4f}",
                            f"tran {MAX_STEP:.3e} {stop:.4e} 0 {MAX_STEP:.3e}",
                            f"wrdata {table} v(ph0) v(ph24) v(clk_out)",
                            "rusage traniter tranpoints")
    return "\n".join(lines) + "\n" + control


def _times(values, name, least):
    values = numpy.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise ValueError(f"{name}: need at least {least} edges, got {values.size}")
    if not numpy.all(numpy.isfinite(values)) or numpy.any(numpy.diff(values) <= 0):
        raise ValueError(f"{name}: edge times are non-finite or out of order")
    return values


def cycle_edges(ph0, ph24, rises, falls, edge):
    """clk_out's rises and falls over one reference cycle, moved to lock, and D of that cycle.

    The cycle runs from the clk_out rise made by ph0 of `edge` to the one made by the next ph0,
    12 rises later. The line runs open at a fixed vctrl, so ph24 lands near the next ph0 but not
    on it. A locked loop would move vctrl until it did, which scales every starved stage alike,
    so the spacings are read against D/24 and the last rise is moved by the miss to where ph24
    puts the next ph0.
    """
    ph0 = _times(ph0, "ph0 rises", edge + 2)
    ph24 = _times(ph24, "ph24 rises", 1)
    rises = _times(rises, "clk_out rises", MULTIPLY + 1)
    falls = _times(falls, "clk_out falls", MULTIPLY)

    start, after = ph0[edge], ph0[edge + 1]
    arrivals = ph24[(ph24 > start + PERIOD / 2) & (ph24 < after + PERIOD / 2)]
    if arrivals.size != 1:
        raise ValueError(f"{arrivals.size} ph24 rises near the ph0 rise at {after:.6g} s, expected 1")
    delay = arrivals[0] - start
    miss = after - arrivals[0]
    if abs(miss) > MISS_LIMIT * PERIOD:
        raise ValueError(f"ph24 misses the next ph0 by {miss * 1e12:.1f} ps")

    first = numpy.searchsorted(rises, start)
    cycle = rises[first:first + MULTIPLY + 1]
    if cycle.size != MULTIPLY + 1 or cycle[-1] <= after or rises[first + MULTIPLY - 1] > after:
        raise ValueError(f"clk_out does not rise {MULTIPLY} times in the cycle from {start:.6g} s")
    inside = falls[(falls > cycle[0]) & (falls < cycle[-1])]
    if inside.size != MULTIPLY:
        raise ValueError(f"clk_out falls {inside.size} times in the cycle from {start:.6g} s, expected {MULTIPLY}")
    cycle = cycle.copy()
    cycle[-1] -= miss
    return cycle, inside, delay


def figures(data, vdd, edge=MEASURED_EDGE):
    """Duty and spacing errors in % and D from a wrdata table of ph0, ph24 and clk_out."""
    level = vdd / 2
    time = data["time"]
    ph0 = waves.rising_edges(time, data["v(ph0)"], level)
    ph24 = waves.rising_edges(time, data["v(ph24)"], level)
    rises = waves.rising_edges(time, data["v(clk_out)"], level)
    falls = waves.falling_edges(time, data["v(clk_out)"], level)
    cycle, inside, delay = cycle_edges(ph0, ph24, rises, falls, edge)
    return {
        "duty_error_pct": waves.duty_error_pct(cycle, inside),
        "spacing_error_pct": waves.spacing_error_pct(cycle, inside, delay / TAPS),
        "delay_ns": delay * 1e9,
        "delay_error_ps": (delay - PERIOD) * 1e12,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/mismatch")).resolve()
    spice.header_and_netlist()
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    band, vctrl, slope, searched = choose_lock_point(folder, header, netlist, vdd, os.environ)
    lock_cpu = spice.bench_cpu()

    _, run_cpu = spice.run(deck(header, netlist, vdd, band, vctrl, "x12.txt"), folder, "x12")
    result = figures(waves.read_wrdata(folder / "x12.txt"), vdd)
    result.update({"band": band, "vctrl_v": vctrl, "lock_searched": int(searched), "k_dl_ns_per_v": slope * 1e9,
                   "lock_point_cpu_s": lock_cpu, "x12_cpu_s": run_cpu, "cpu_s": spice.bench_cpu()})
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
