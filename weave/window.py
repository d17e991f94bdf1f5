"""Bench window: the loop without the multiplier, started with tap 23 at 0.9, 1.1, 1.6 and 2.0 periods."""

import math
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from weave import decks, line, spice, waves

PERIOD = 20e-9
# tried in this order; the shortest one that puts vctrl inside the window costs the least
PERIODS = (20e-9, 25e-9, 30e-9, 35e-9, 40e-9)
CASES = {"0p9": 0.9, "1p1": 1.1, "1p6": 1.6, "2p0": 2.0}
FORCED = ("1p6", "2p0")
STAGES = 24
WORKERS = int(os.environ.get("APUS_WORKERS", "2"))
TAP = 23
FIRST_EDGE = 1e-9
CYCLES = 3
RISE = 200e-12
# At 100 ps the first edge's tap-23 delay lands within about 2 % of what the line
# bench's 40 ps step predicts, which the start check below allows, and a start
# costs under a minute of CPU.
STEP = 100e-12

# vctrl must rise by more than the 2 mV of clock coupling to count as a shorter line
SHORTER_MIN = 0.005
# a start further than this from its case (in periods) tests nothing
RATIO_TOLERANCE = 0.05
# share of the v_lo to v_hi window kept clear at each end for the start
MARGIN = 0.1

MEASURED = ("ph0", "ph23", "ph24", "vctrl", "fwin", "long")
# the PFD's outputs are kept to show its pairing after the release
PROBES = MEASURED + ("pfd_hold", "xw.up", "xw.dn")
FLAGS = ("early", "late", "long", "inper", "sat_lo", "sat_hi")

RECEIVER = """\
.subckt window_rx a vdd vss
XMP y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMN y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
.ends window_rx"""


class NoStart(ValueError):
    pass


def target_delay(ratio, period=PERIOD):
    """ph0 to ph24 delay that puts tap 23 at ratio periods."""
    if not (ratio > 0 and period > 0):
        raise ValueError("ratio and period must be positive")
    return ratio * period * STAGES / TAP


def choose_start(measured, vctrls, delay, low, high):
    """(band, vctrl) that gives the delay, from delays measured at the same vctrls in every band.

    log D is close to linear in vctrl, so each band is interpolated piecewise in log D. Of the
    bands that reach the delay between low and high, the one nearest the middle is taken.
    """
    volts = numpy.asarray(vctrls, dtype=float)
    if volts.ndim != 1 or volts.size < 2 or not numpy.all(numpy.isfinite(volts)) or numpy.any(numpy.diff(volts) <= 0):
        raise ValueError(f"vctrls must be at least two rising finite volts, got {vctrls!r}")
    if not (delay > 0 and math.isfinite(delay) and low < high):
        raise ValueError("delay must be positive and low below high")
    if not measured:
        raise ValueError("no band measured")

    middle = (low + high) / 2
    best = None
    for band, values in sorted(measured.items()):
        delays = numpy.asarray(values, dtype=float)
        if delays.shape != volts.shape or not numpy.all(numpy.isfinite(delays) & (delays > 0)):
            raise ValueError(f"band {band}: need {volts.size} positive finite delays, got {values!r}")
        if numpy.any(numpy.diff(delays) >= 0):
            raise ValueError(f"band {band}: delay does not fall as vctrl rises")
        logs = numpy.log(delays)[::-1]
        if not logs[0] <= math.log(delay) <= logs[-1]:
            continue
        start = float(numpy.interp(math.log(delay), logs, volts[::-1]))
        if low <= start <= high and (best is None or abs(start - middle) < abs(best[1] - middle)):
            best = (band, start)
    if best is None:
        raise NoStart(f"no band reaches {delay * 1e9:.2f} ns between {low:.3f} and {high:.3f} V")
    return best


def choose_case(measured, vctrls, ratio, low, high):
    """(period, band, vctrl) of a start with tap 23 at ratio periods."""
    inset = MARGIN * (high - low)
    for period in PERIODS:
        try:
            band, vctrl = choose_start(measured, vctrls, target_delay(ratio, period), low + inset, high - inset)
        except NoStart:
            continue
        return period, band, vctrl
    raise NoStart(f"no band and period from 25 to 50 MHz put tap 23 at {ratio} periods")


def log_slope(delays, vctrls, vctrl):
    """d(log D)/d(vctrl) of the measured segment that holds vctrl."""
    volts = numpy.asarray(vctrls, dtype=float)
    logs = numpy.log(numpy.asarray(delays, dtype=float))
    segment = int(numpy.clip(numpy.searchsorted(volts, vctrl) - 1, 0, volts.size - 2))
    return float((logs[segment + 1] - logs[segment]) / (volts[segment + 1] - volts[segment]))


def refine(vctrl, delay, target, slope, low, high):
    """One secant step in log D from a delay measured at vctrl toward the target."""
    if not (delay > 0 and target > 0 and slope < 0):
        raise ValueError("delays must be positive and the slope negative")
    return float(numpy.clip(vctrl + (math.log(target) - math.log(delay)) / slope, low, high))


def core_subcircuits():
    """dll_core.spice without its includes, so that the leaf cells come from the signoff netlist alone."""
    text = (decks.ROOT / "cells" / "dll_core.spice").read_text()
    return "\n".join(row for row in text.splitlines() if not row.lower().startswith(".include"))


def timeline(delay, period=PERIOD):
    """Reference edges, release of pfd_hold and hlock_en, and the stop time.

    We release between ph0 and ph8 of the second edge, once the detector's registers hold a
    decision. The PFD arms at that ph8 rise with the first edge still in the line, so it starts
    fb-first for D between 1.5T and 2T, as a loop that drifted there would. The run ends when
    the forced window after the last decision has closed.
    """
    edges = [FIRST_EDGE + cycle * period for cycle in range(CYCLES + 1)]
    release = edges[1] + delay / 6
    stop = edges[-1] + delay / 3 + 1e-9
    return edges, release, stop


def logic_input(name, node, start, end, at, vdd):
    """A logic input through 1 kOhm that steps from start to end (booleans) at the given time."""
    first, last = (vdd if start else 0), (vdd if end else 0)
    return (f"v{name} {node}_src 0 pwl(0 {first:g} {at:.6e} {first:g} {at + RISE:.6e} {last:g})\n"
            f"r{name} {node}_src {node} 1k")


def case_deck(header, netlist, vdd, band, vctrl, delay, period=PERIOD):
    """Deck of one start, and the time at which pfd_hold and hlock_en are released."""
    edges, release, stop = timeline(delay, period)
    bits = decks.band_bits(band)
    loads = [f"xrx{tap} ph{tap} vdd 0 window_rx" for tap in range(24)]
    loads += [f"xrx_{flag} {flag} vdd 0 window_rx" for flag in FLAGS]
    probes = " ".join(f"v({name})" for name in PROBES)
    lines = [
        decks.head("* window bench, one start", header, netlist, vdd),
        core_subcircuits(),
        RECEIVER,
        decks.reference_source(edges, period, vdd),
        logic_input("hold", "pfd_hold", True, False, release, vdd),
        logic_input("enable", "hlock_en", False, True, release, vdd),
        "vpreset preset_src 0 0",
        "rpreset preset_src preset 1k",
        f"xw ref_in {bits[0]} {bits[1]} preset pfd_hold hlock_en ref_clk",
        f"+ {decks.TAPS}",
        "+ vctrl fwin early late long inper sat_lo sat_hi vdd 0 dll_loop",

        # multiplier taps and logic inputs
        *loads,

        f".ic v(vctrl)={vctrl:.5f}",
        decks.bias_guess("xw.xline"),

        # Gmin stepping fails on most starts and costs about 40 s before source stepping
        # finds the same operating point, so we go straight to source stepping.
        ".option method=trap gminsteps=0",
    ]
    commands = [
        f"save {probes}",
        f"tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        f"wrdata window.txt {probes}",
        "rusage traniter tranpoints",
    ]
    return "\n".join(lines) + "\n" + decks.control(*commands), release


# measurements

def _samples(time, *signals):
    time = numpy.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or not numpy.all(numpy.isfinite(time)) or numpy.any(numpy.diff(time) <= 0):
        raise ValueError("time must be a strictly rising finite 1-D array")
    arrays = [numpy.asarray(signal, dtype=float) for signal in signals]
    if any(array.shape != time.shape or not numpy.all(numpy.isfinite(array)) for array in arrays):
        raise ValueError("every signal must be finite and as long as time")
    return time, *arrays


def started_ratio(time, ph0, ph23, level, period):
    """Delay from the first ph0 rise to the first ph23 rise, in periods."""
    first = waves.rising_edges(time, ph0, level)
    last = waves.rising_edges(time, ph23, level)
    if first.size == 0 or last.size == 0:
        raise ValueError("ph0 or ph23 never rose")
    if last[0] <= first[0]:
        raise ValueError("ph23 rose before ph0")
    return float((last[0] - first[0]) / period)


def lost_edges(time, ph0, ph24, level, delay):
    """How many ph0 rises that had 1.5 delays to reach ph24 before the end never did."""
    stop = time[-1]
    sent = waves.rising_edges(time, ph0, level)
    arrived = waves.rising_edges(time, ph24, level)
    due = int(numpy.count_nonzero(sent + 1.5 * delay < stop))
    return max(0, due - arrived.size)


def forced(time, long, fwin, level, release):
    """1 if long or fwin is high at any time after the release, else 0."""
    time, long, fwin = _samples(time, long, fwin)
    after = time >= release
    if not numpy.any(after):
        raise ValueError("no sample after the release")
    return int(bool(numpy.any(long[after] > level) or numpy.any(fwin[after] > level)))


def narrowest_pulse(time, signal, level, release):
    """Width of the narrowest complete high pulse that starts after the release, 0 if none."""
    rises = waves.rising_edges(time, signal, level)
    falls = waves.falling_edges(time, signal, level)
    widths = []
    for rise in rises[rises >= release]:
        after = falls[falls > rise]
        if after.size:
            widths.append(after[0] - rise)
    return float(min(widths)) if widths else 0.0


def vctrl_change(time, vctrl, cycles, period):
    """vctrl at the end of the run minus vctrl the given number of cycles earlier, so that
    the clock coupling, which repeats each cycle, drops out."""
    time, vctrl = _samples(time, vctrl)
    start = time[-1] - cycles * period
    if start < time[0]:
        raise ValueError("the run is shorter than the compared cycles")
    return float(vctrl[-1] - numpy.interp(start, time, vctrl))


def case_figures(data, vdd, delay, ratio, release, period=PERIOD):
    """Figures of one start from its waveforms."""
    missing = [f"v({name})" for name in MEASURED if f"v({name})" not in data]
    if "time" not in data or missing:
        raise ValueError(f"waveforms lack {', '.join(missing) or 'time'}")
    time = data["time"]
    level = vdd / 2

    started = started_ratio(time, data["v(ph0)"], data["v(ph23)"], level, period)
    if abs(started - ratio) > RATIO_TOLERANCE:
        raise ValueError(f"tap 23 started at {started:.3f} periods, not {ratio}")
    lost = lost_edges(time, data["v(ph0)"], data["v(ph24)"], level, delay)
    if lost:
        raise ValueError(f"the line lost {lost} edge(s) before ph24")

    change = vctrl_change(time, data["v(vctrl)"], CYCLES, period)
    return {
        "forced": forced(time, data["v(long)"], data["v(fwin)"], level, release),
        "shorter": int(change > SHORTER_MIN),
        "tap23": started,
        "fwin_ns": narrowest_pulse(time, data["v(fwin)"], level, release) * 1e9,
        "dvctrl_mv": change * 1e3,
    }


# bench

def line_delays(folder, header, netlist, vdd, band, vctrls, name):
    """ph0 to ph24 delays of the line alone, with the line bench's early edge and source stepping."""
    delay, _, cpu = line.sweep(folder, header, netlist, vdd, band, vctrls, name, edge=line.BENCH_EDGE,
                               source_first=True)
    return delay, cpu


def case_run(folder, header, netlist, vdd, case, ratio, period, band, vstart):
    """Figures of one start, run in the case's own folder."""
    delay = target_delay(ratio, period)
    deck, release = case_deck(header, netlist, vdd, band, vstart, delay, period)
    spice.run(deck, folder / case, "window")
    data = waves.read_wrdata(folder / case / "window.txt")
    try:
        found = case_figures(data, vdd, delay, ratio, release, period)
    except ValueError as problem:
        raise ValueError(f"case {case}: {problem}") from None

    figures = {}
    if case in FORCED:
        figures[f"shorter_{case}"] = found["shorter"]
    else:
        figures[f"forced_{case}"] = found["forced"]
    figures[f"tap23_{case}"] = found["tap23"]
    figures[f"period_ns_{case}"] = period * 1e9
    figures[f"band_{case}"] = band
    figures[f"vstart_{case}"] = vstart
    figures[f"fwin_ns_{case}"] = found["fwin_ns"]
    figures[f"dvctrl_mv_{case}"] = found["dvctrl_mv"]
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/window")).resolve()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    spice.header_and_netlist()
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    low, high = decks.V_LO * vdd, decks.V_HI * vdd
    vctrls = [low, high]

    # line delay in every band, then at each start
    before = os.times()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = [pool.submit(line_delays, folder, header, netlist, vdd, band, vctrls, f"delay{band}")
                for band in range(4)]
        measured = {band: run.result()[0] for band, run in enumerate(runs)}

    # one more point at the start, since log D bends a little between the measured ones
    starts = {case: choose_case(measured, vctrls, ratio, low, high) for case, ratio in CASES.items()}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = {case: pool.submit(line_delays, folder, header, netlist, vdd, band, [vstart], f"start_{case}")
                for case, (_, band, vstart) in starts.items()}
        found_delays = {case: float(run.result()[0][0]) for case, run in runs.items()}
    cpu_delay = spice.child_cpu(before)

    # the four starts in their own folders
    before = os.times()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = []
        for case, ratio in CASES.items():
            period, band, vstart = starts[case]
            slope = log_slope(measured[band], vctrls, vstart)
            vstart = refine(vstart, found_delays[case], target_delay(ratio, period), slope, low, high)
            runs.append(pool.submit(case_run, folder, header, netlist, vdd, case, ratio, period, band, vstart))
        figures = {name: value for run in runs for name, value in run.result().items()}
    cpu_window = spice.child_cpu(before)

    figures["cpu_delay_s"] = cpu_delay
    figures["cpu_window_s"] = cpu_window
    figures["cpu_s"] = cpu_delay + cpu_window

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
