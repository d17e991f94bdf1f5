"""Line decks and measurements: delay against vctrl, band edges, high time and loop gain."""

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from weave import decks, spice

TAPS = decks.TAPS
LOOP_CAP = 4.064e-12
INWARD = 0.03
BANDS = 4
WORKERS = int(os.environ.get("APUS_WORKERS", str(BANDS)))
SOURCE_FIRST = ".option gminsteps=0"
# Benches line and window send their delay edge at 0.1 ns rather than 1 ns, which saves 36
# time points a run and moved band 1's delays at tt by 3e-6 at most.
BENCH_EDGE = 0.1e-9
# band and vctrl/vdd of the one delay that compares corners
FIXED_BAND = 1
FIXED_SHARE = 0.5
LOAD_RECEIVERS = """\
.subckt rx_gate a vdd vss
XMP y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMN y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
cy y vss 3f
.ends rx_gate
.subckt rx_pfd a vdd vss
XMP1 y1 a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMN1 y1 a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMP2 y2 a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMN2 y2 a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
cy1 y1 vss 3f
cy2 y2 vss 3f
.ends rx_pfd"""

# receivers and estimated wire of each tap in the macro
MACRO_LOADS = {tap: (["rx_gate"], 3.0) for tap in range(1, 24)}
MACRO_LOADS.update({
    0: (["rx_pfd", "rx_gate", "rx_gate", "rx_gate"], 9.0),
    6: (["rx_gate", "rx_gate"], 7.0),
    8: (["rx_pfd", "rx_gate", "rx_gate"], 8.0),
    12: (["rx_gate", "rx_gate"], 7.0),
    16: (["rx_gate", "rx_gate"], 7.0),
    23: (["rx_gate", "rx_gate"], 7.0),
    24: (["rx_pfd", "rx_gate"], 5.0),
})


def tap_loads(loads=None):
    """Gate-equivalent receivers and wire capacitance on every ph net."""
    loads = MACRO_LOADS if loads is None else loads
    lines = [LOAD_RECEIVERS]
    for tap in range(25):
        receivers, wire = loads[tap]
        lines += [f"xload{tap}_{n} ph{tap} vdd 0 {kind}" for n, kind in enumerate(receivers)]
        lines.append(f"cwire{tap} ph{tap} 0 {wire:g}f")
    return "\n".join(lines)


def driver_include():
    """The receiver's netlist where signoff hands the line alone (APUS_LINE_DRIVER), else nothing."""
    name = os.environ.get("APUS_LINE_DRIVER", "")
    if not name:
        return []
    path = decks.ROOT / name
    if not path.is_file():
        raise ValueError(f"APUS_LINE_DRIVER names no file: {path}")
    return [f'.include "{path}"']


def line_deck(title, header, netlist, vdd, band, reference, vctrl=0.5, loads=None):
    """Receiver, line with its pump mirror input and the macro's tap loads, driven by a PWL reference.

    vctrl is a level in V or the text of a source, such as "pwl(...)".
    """
    bits = decks.band_bits(band)
    return "\n".join([
        decks.head(title, header, netlist, vdd),
        *driver_include(),
        f"vline vddl 0 {vdd}",
        reference,
        "xrefrx ref_in ref_clk vdd 0 refrx",
        f"xline ref_clk {TAPS} vctrl {bits[0]} {bits[1]} icp vddl 0 line",
        f"vctl vctrl 0 {vctrl:.5f}" if isinstance(vctrl, (int, float)) else f"vctl vctrl 0 {vctrl}",
        # the pump's diode input, with a source to read I_cp
        "vicp vdd icps 0",
        "XMPL icp icp icps vdd sg13_lv_pmos w=24u l=1u ng=1 ad=6.96p as=6.96p pd=48.58u ps=48.58u",
        tap_loads(loads),
        decks.bias_guess("xline", vdd),
        ".option method=trap",
    ])


def _check_vctrls(vctrls):
    values = numpy.asarray(vctrls, dtype=float)
    if values.ndim != 1 or values.size == 0 or not numpy.all(numpy.isfinite(values)):
        raise ValueError(f"vctrls must be a non-empty list of finite volts, got {vctrls!r}")
    return values


def run_source_first(deck, folder, name):
    """Run a line deck whose operating points go straight to source stepping.

    Gmin stepping from the bias guess takes about 4.5 s of CPU a point on the line against
    1.4 s for source stepping, and the points agree to about 3e-5. Where source stepping
    fails, the deck runs again with gmin stepping and its first log is kept as name.source.log.
    The log ends with the run's transient iterations and time points, which the load does not move.
    """
    marker = ".option method=trap\n"
    if marker not in deck or ".endc\n" not in deck:
        raise ValueError(f"{name}: the deck sets no trap option or has no control section")
    deck = deck.replace(".endc\n", "rusage traniter tranpoints\n.endc\n", 1)
    try:
        return spice.run(deck.replace(marker, marker + SOURCE_FIRST + "\n", 1), folder, name)
    except spice.SimulationError as problem:
        if not spice.OP_FAILED.search(str(problem.log_text)):
            raise
        (Path(folder) / f"{name}.log").rename(Path(folder) / f"{name}.source.log")
        text, cpu = spice.run(deck, folder, name)
        return text, cpu + problem.cpu


def sweep(folder, header, netlist, vdd, band, vctrls, name, tap=6, stop=150e-9, step=25e-12, ops=(),
          edge=1e-9, source_first=False):
    """ph0 to ph24 delay of one rising reference edge and the pump current at each vctrl.

    Returns (delays in s, I_cp in A, CPU seconds). I_cp is read at the operating point
    before the edge, from the pump's diode input on `icp`. The edge is followed to ph`tap`
    and the delay scaled by 24 / tap, which holds within 0.6 % because every stage and tap
    load is the same (the single edge speeds up slightly as the bias settles along the line).

    Any vctrl in ops gets an operating point alone, whose I_cp follows the others in the
    returned currents. The reference rises at edge, and source_first runs the deck through
    run_source_first.
    """
    if tap not in (6, 8, 12, 24):
        raise ValueError(f"tap must divide 24 evenly and be 6 or more, got {tap!r}")
    values = _check_vctrls(vctrls)
    extra = _check_vctrls(ops) if len(ops) else numpy.zeros(0)
    level = vdd / 2
    reference = decks.reference_source([edge], 4 * stop, vdd)

    # only the measured vectors are kept; delete all drops the saves with the stop, so each run sets both
    commands = []
    for index, volts in enumerate(values):
        commands += [
            f"alter vctl dc = {volts:.5f}",
            f"save v(ph0) v(ph{tap}) vicp#branch",
            f"stop when v(ph{tap}) > {0.9 * vdd:.4f}",
            f"tran {step:.3e} {stop:.4e}",
            f"meas tran first when v(ph0)={level:.4f} rise=1",
            f"meas tran last when v(ph{tap})={level:.4f} rise=1",
            f"let delay = (last - first) * {24 // tap}",
            "let pump = i(vicp)[0]",
            f'echo "delay{index} = $&delay"',
            f'echo "pump{index} = $&pump"',
            "destroy all",
            "delete all",
        ]
    for index, volts in enumerate(extra, start=values.size):
        commands += [f"alter vctl dc = {volts:.5f}", "save vicp#branch", "op", "let pump = i(vicp)",
                     f'echo "pump{index} = $&pump"', "destroy all", "delete all"]
    deck = line_deck("* line delay", header, netlist, vdd, band, reference) + "\n" + decks.control(*commands)
    text, cpu = run_source_first(deck, folder, name) if source_first else spice.run(deck, folder, name)

    count = values.size + extra.size
    found = spice.values(text, [f"delay{index}" for index in range(values.size)]
                         + [f"pump{index}" for index in range(count)])
    delay = numpy.array([found[f"delay{index}"] for index in range(values.size)])
    pump = numpy.array([found[f"pump{index}"] for index in range(count)])
    if not numpy.all(numpy.isfinite(delay) & (delay > 0)):
        raise spice.SimulationError(f"{name}: delay not positive and finite: {delay}")
    if not numpy.all(numpy.isfinite(pump) & (pump > 0)):
        raise spice.SimulationError(f"{name}: pump current not positive and finite: {pump}")
    return delay, pump, cpu


def delays(folder, header, netlist, vdd, band, vctrls, name):
    """ph0 to ph24 delay of the line at each vctrl in one band, with the macro's tap loads.

    Returns (numpy array of seconds, CPU seconds). The delay is four times that to ph6.
    """
    delay, _, cpu = sweep(folder, header, netlist, vdd, band, vctrls, name)
    return delay, cpu


def pulse_source(period, vdd, rise=250e-12, start=1e-9):
    """A 50 % reference through 1 kOhm: crossings at vdd/2 exactly half a period apart."""
    if not (numpy.isfinite(period) and period > 4 * rise):
        raise ValueError(f"period must exceed four edge times, got {period!r}")
    width = period / 2 - rise
    return (f"vref ref_in_src 0 pulse(0 {vdd} {start:.4e} {rise:.4e} {rise:.4e} {width:.6e} {period:.6e})\n"
            "rvref ref_in_src ref_in 1k")


def high_shares(folder, header, netlist, vdd, band, points, name, step=200e-12, source_first=False):
    """Share of the period that ph24 stays high, for a 50 % reference at each (vctrl, period).

    Returns (shares, line supply power in W, CPU seconds). One reference pulse of half a period
    is sent and the first ph24 pulse measured, since the line rests between edges. The power is
    the static power plus the energy of that rising and falling edge spread over one period.
    source_first runs the deck through run_source_first.
    """
    if not points:
        raise ValueError("no (vctrl, period) points")
    level = vdd / 2
    start = 1e-9
    commands = []
    for index, (volts, period) in enumerate(points):
        if not (numpy.isfinite(volts) and numpy.isfinite(period) and period > 0):
            raise ValueError(f"bad point {volts!r}, {period!r}")
        width = period / 2 - 250e-12
        stop = 1.6 * period + 5e-9
        commands += [
            f"alter vctl dc = {volts:.5f}",
            f"alter @vref[pulse] = [ 0 {vdd} {start:g} 250e-12 250e-12 {width:.6e} {4 * period:.6e} ]",
            "save v(ph24) vline#branch",
            f"tran {step:.3e} {stop:.4e}",
            f"meas tran rises when v(ph24)={level:.4f} rise=1",
            f"meas tran falls when v(ph24)={level:.4f} fall=1",
            f"meas tran charge integ i(vline) from={start:g} to={stop:.4e}",
            "let static = i(vline)[0]",
            f"let share = (falls - rises) / {period:.6e}",
            f"let power = -{vdd} * (static + (charge - static * {stop - start:.4e}) / {period:.6e})",
            f'echo "share{index} = $&share"',
            f'echo "power{index} = $&power"',
            "destroy all",
            "delete all",
        ]
    period = points[0][1]
    deck = (line_deck("* ph24 high time", header, netlist, vdd, band, pulse_source(period, vdd))
            + "\n" + decks.control(*commands))
    text, cpu = run_source_first(deck, folder, name) if source_first else spice.run(deck, folder, name)
    found = spice.values(text, [f"{kind}{index}" for index in range(len(points)) for kind in ("share", "power")])
    share = numpy.array([found[f"share{index}"] for index in range(len(points))])
    power = numpy.array([found[f"power{index}"] for index in range(len(points))])
    if not numpy.all(numpy.isfinite(share) & (share > 0)):
        raise spice.SimulationError(f"{name}: ph24 high share not positive and finite: {share}")
    if not numpy.all(numpy.isfinite(power) & (power > 0)):
        raise spice.SimulationError(f"{name}: line power not positive and finite: {power}")
    return share, power, cpu


def band_figures(slow_ends, fast_ends):
    """Band edges from the delays at v_lo (slow_ends) and at v_hi (fast_ends), band 0 first.

    Returns fmin and fmax in Hz, spans, and the overlaps in % between band b and b + 1.
    """
    slow_ends = numpy.asarray(slow_ends, dtype=float)
    fast_ends = numpy.asarray(fast_ends, dtype=float)
    if slow_ends.shape != (BANDS,) or fast_ends.shape != (BANDS,):
        raise ValueError(f"need {BANDS} delays at each threshold")
    if not (numpy.all(numpy.isfinite(slow_ends)) and numpy.all(numpy.isfinite(fast_ends))):
        raise ValueError("delays must be finite")
    if numpy.any(fast_ends <= 0) or numpy.any(slow_ends <= fast_ends):
        raise ValueError("every band must be shorter at v_hi than at v_lo")
    fmin = 1 / slow_ends
    fmax = 1 / fast_ends
    overlaps = 100 * (fmax[:-1] / fmin[1:] - 1)
    return {"fmin": fmin, "fmax": fmax, "span": slow_ends / fast_ends, "overlap": overlaps,
            "overlap_min": float(numpy.min(overlaps))}


def lowest_share(shares):
    """Smallest ph24 high share over every band end, from a list of per-band arrays."""
    values = numpy.concatenate([numpy.atleast_1d(numpy.asarray(share, dtype=float)) for share in shares])
    if values.size == 0 or not numpy.all(numpy.isfinite(values)):
        raise ValueError("shares must be a non-empty set of finite values")
    if numpy.any((values <= 0) | (values >= 1)):
        raise ValueError(f"a high share lies outside 0 to 1: {values}")
    return float(numpy.min(values))


def gain_slope(first, second, step):
    """K_DL = -dD/dvctrl from delays a vctrl step apart; the line must shorten as vctrl rises."""
    if not (numpy.isfinite(first) and numpy.isfinite(second) and numpy.isfinite(step) and step > 0):
        raise ValueError("delays and step must be finite, step positive")
    slope = (first - second) / step
    if slope <= 0:
        raise ValueError(f"delay does not fall as vctrl rises ({first!r} to {second!r})")
    return slope


def loop_gain(pump, slope, capacitance=LOOP_CAP):
    """a = I_cp * K_DL / C."""
    if not all(numpy.isfinite(x) and x > 0 for x in (pump, slope, capacitance)):
        raise ValueError("pump current, slope and capacitance must be positive and finite")
    return pump * slope / capacitance


def vti_slopes(vctrls, currents):
    """Slopes (A/V) of the V-to-I between successive vctrl points, and the last slope over the one before it.

    A V-to-I that leaves saturation above v_hi shows as a ratio well under 1.
    """
    volts = numpy.asarray(vctrls, dtype=float)
    amps = numpy.asarray(currents, dtype=float)
    if volts.ndim != 1 or volts.shape != amps.shape or volts.size < 3:
        raise ValueError("need at least three vctrl points, each with one current")
    if not (numpy.all(numpy.isfinite(volts)) and numpy.all(numpy.isfinite(amps))):
        raise ValueError("vctrl points and currents must be finite")
    if numpy.any(numpy.diff(volts) <= 0):
        raise ValueError(f"vctrl points must rise: {volts}")
    slopes = numpy.diff(amps) / numpy.diff(volts)
    if slopes[-2] <= 0:
        raise ValueError(f"the current does not rise with vctrl below the last point: {amps}")
    return slopes, float(slopes[-1] / slopes[-2])


def band_run(folder, header, netlist, vdd, band, grid, extra=()):
    """Delay and pump current at the grid's points and at any extra vctrl, ph24's high time and the line's
    power at the grid's ends, and I_cp around v_hi; returns (delays, pumps, shares, powers, extra delays,
    V-to-I currents)."""
    low, high = grid[0], grid[-1]
    if not numpy.isclose(grid[-2], high - INWARD):
        raise ValueError(f"the grid must end with v_hi - {INWARD} V and v_hi, got {grid!r}")
    points = list(grid) + list(extra)

    # the V-to-I around v_hi takes its two lower points from the sweep's own operating points
    delay, pump, _ = sweep(folder, header, netlist, vdd, band, points, f"delay_b{band}",
                           ops=[high + INWARD], edge=BENCH_EDGE, source_first=True)
    currents = numpy.array([pump[len(grid) - 2], pump[len(grid) - 1], pump[len(points)]])
    delay, extra_delay, pump = delay[:len(grid)], delay[len(grid):], pump[:len(grid)]
    share, power, _ = high_shares(folder, header, netlist, vdd, band, [(low, delay[0]), (high, delay[-1])],
                                  f"high_b{band}", source_first=True)
    return delay, pump, share, power, extra_delay, currents


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/line/bench")).resolve()
    spice.header_and_netlist()
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    low, high = decks.V_LO * vdd, decks.V_HI * vdd
    grid = [low, low + INWARD, high - INWARD, high]
    figures = {}

    # every band on its own worker, so the bench ends soon and the loop bench can start
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = [pool.submit(band_run, folder, header, netlist, vdd, band, grid,
                            [FIXED_SHARE * vdd] if band == FIXED_BAND else []) for band in range(BANDS)]
        results = [run.result() for run in runs]
    table = [(result[0], result[1]) for result in results]
    shares = [result[2] for result in results]
    powers = [result[3] for result in results]
    bands = band_figures([row[0][0] for row in table], [row[0][3] for row in table])
    inward = band_figures([row[0][1] for row in table], [row[0][2] for row in table])

    figures["fmin_mhz"] = bands["fmin"][0] / 1e6
    figures["fmax_mhz"] = bands["fmax"][-1] / 1e6
    figures["overlap_min_pct"] = bands["overlap_min"]
    figures["ph24_high_min_pct"] = 100 * lowest_share(shares)
    figures["fmin_inward_mhz"] = inward["fmin"][0] / 1e6
    figures["fmax_inward_mhz"] = inward["fmax"][-1] / 1e6
    figures["overlap_inward_min_pct"] = inward["overlap_min"]
    figures["power_max_mw"] = 1e3 * float(numpy.max(powers))
    for band, (delay, pump) in enumerate(table):
        slope_low = gain_slope(delay[0], delay[1], INWARD)
        slope_high = gain_slope(delay[2], delay[3], INWARD)
        figures[f"fmin_b{band}_mhz"] = bands["fmin"][band] / 1e6
        figures[f"fmax_b{band}_mhz"] = bands["fmax"][band] / 1e6
        figures[f"span_b{band}"] = bands["span"][band]
        figures[f"kdl_lo_b{band}_ns_per_v"] = slope_low * 1e9
        figures[f"kdl_hi_b{band}_ns_per_v"] = slope_high * 1e9
        figures[f"icp_lo_b{band}_ua"] = pump[0] * 1e6
        figures[f"icp_hi_b{band}_ua"] = pump[3] * 1e6
        figures[f"a_lo_b{band}"] = loop_gain(pump[0], slope_low)
        figures[f"a_hi_b{band}"] = loop_gain(pump[3], slope_high)
        figures[f"high_lo_b{band}_pct"] = 100 * shares[band][0]
        figures[f"high_hi_b{band}_pct"] = 100 * shares[band][1]
        slopes, ratio = vti_slopes([high - INWARD, high, high + INWARD], results[band][5])
        figures[f"vti_slope_hi_b{band}_ua_per_v"] = slopes[-1] * 1e6
        figures[f"vti_ratio_hi_b{band}"] = ratio
        if band < BANDS - 1:
            figures[f"overlap_b{band}_pct"] = bands["overlap"][band]
    figures[f"delay_fixed_b{FIXED_BAND}_ns"] = results[FIXED_BAND][4][0] * 1e9
    figures["cpu_s"] = spice.bench_cpu()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
