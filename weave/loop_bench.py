"""Bench loop: the whole transistor macro at 50 MHz, x12, locking and answering a phase step."""

import os
from pathlib import Path

import numpy

from weave import predict, spice, waves

ROOT = Path(__file__).resolve().parent.parent

# 50 MHz in CI; the 35 MHz record sets APUS_FREF_MHZ
FREF = float(os.environ.get("APUS_FREF_MHZ", "50")) * 1e6
PERIOD = 1 / FREF
LOOP_CAP = 4e-12  # loopcap as sized; the gate load of the pump and comparators on vctrl is left out
STEP = 0.5e-9
START_OFFSET = 0.015  # V of vctrl above lock at the start
HOLD_CYCLES = 2
STEP_CYCLE = 18
CYCLES = 34
MEASURED = 4
COARSE = 33e-12  # 50 steps an output cycle while settling
FINE = 32e-12  # breakpoint spacing that gives about 200 steps an output cycle
TAPS = " ".join(f"ph{k}" for k in range(25))


def bias_guess(prefix):
    """Start the line's bias near its operating point; from zero the operating point needs source stepping."""
    nodes = {"core": 0.55, "vbn": 0.35, "vbp": 0.6, "nf": 0.42}
    return ".nodeset " + " ".join(f"v({prefix}.{node})={volts}" for node, volts in nodes.items())


def core_instance(vdd, band, x12=True):
    sets = " ".join("vdd" if x12 and k % 2 == 0 else "0" for k in range(24))
    resets = " ".join("vdd" if x12 and k % 2 == 1 else "0" for k in range(24))
    bits = ["vdd" if band >> bit & 1 else "0" for bit in (0, 1)]
    return "\n".join([
        f"xc ref_in {bits[0]} {bits[1]} preset pfd_hold hlock_en",
        f"+ {sets}",
        f"+ {resets}",
        "+ vdd clk_out ref_clk ph0 ph24 vctrl early late long inper sat_lo sat_hi vdd 0 dll_core",
        "cload clk_out 0 100f",
    ])


def deck_head(header, netlist, vdd, title):
    return "\n".join([
        title,
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/cells/dll_core.spice"',
        f"vsupply vdd 0 {vdd}",
        "vpreset preset 0 0",
        "vhlock hlock_en 0 {vdd}",
    ])


def reference_source(edges, vdd, rise=250e-12):
    """PWL reference through 1 kOhm: rising at each time in edges, falling half a period later."""
    points = [(0.0, 0.0)]
    for time in edges:
        for at, level in ((time, 0), (time + rise, vdd), (time + PERIOD / 2, vdd), (time + PERIOD / 2 + rise, 0)):
            points.append((at, level))
    text = " ".join(f"{at:.6e} {level:g}" for at, level in points)
    return f"vref ref_src 0 pwl({text})\nrref ref_src ref_in 1k"


def delay_sweep(folder, header, netlist, vdd, band, vctrls, name):
    """ph0 to ph24 delay of one rising reference edge at each vctrl, from the receiver and line alone.

    The stages are identical and their tap buffers keep the ph loads off the stages, so the delay to
    ph6 is taken four times rather than running the edge all the way to ph24.
    """
    loads = "\n".join(f"cph{k} ph{k} 0 {load}f" for k, load in ((0, 9.0), (6, 7.0)))
    lines = ["* line delay",
             f'.include "{header}"',
             f'.include "{netlist}"',
             f"vsupply vdd 0 {vdd}",
             reference_source([0.5e-9], vdd),
             "xrefrx ref_in ref_clk vdd 0 refrx",
             f"xline ref_clk {TAPS} vctrl {'vdd' if band & 1 else '0'} {'vdd' if band & 2 else '0'} icp vdd 0 line",
             "vicp icp 0 0.7",
             bias_guess("xline"),
             loads,
             "vctl vctrl 0 0.5",
             ".control",
             "set num_threads=1",
             "let index = 0"]
    for volts in vctrls:
        lines += [f"alter vctl dc = {volts:.5f}",
                  "tran 20p 40n 0 40p",
                  f"meas tran quarter trig v(ph0) val={vdd / 2} rise=1 targ v(ph6) val={vdd / 2} rise=1",
                  "let delay = 4 * quarter",
                  'echo "delay$&index = $&delay"',
                  "let index = index + 1",
                  "destroy all"]
    lines += [".endc", ".end"]
    text, cpu = spice.run("\n".join(lines) + "\n", folder, name)
    found = spice.values(text, [f"delay{n}" for n in range(len(vctrls))])
    return numpy.array([found[f"delay{n}"] for n in range(len(vctrls))]), cpu


def pump_currents(folder, header, netlist, vdd, band, vctrl):
    """Up and down pump currents into vctrl held at the lock voltage, from the line's own icp."""
    idle = f"{vdd}"
    lines = [
        "* pump current at lock",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f"vsupply vdd 0 {vdd}",
        "vin in 0 0",
        f"xline in {TAPS} vctrl {'vdd' if band & 1 else '0'} {'vdd' if band & 2 else '0'} icp vdd 0 line",
        "xcp up upb dn dnb 0 0 vpre vclamp icp vctrl vdd 0 cp",
        bias_guess("xline"),
        f"vctl vctrl 0 {vctrl}",
        f"vpre vpre 0 {0.583 * vdd}",
        f"vclamp vclamp 0 {0.292 * vdd}",
        "vup up 0 0", f"vupb upb 0 {idle}", "vdn dn 0 0", f"vdnb dnb 0 {idle}",
        ".control",
        "set num_threads=1",
        "op",
        "let i_quiet = i(vctl)", 'echo "i_quiet = $&i_quiet"',
        f"alter vup dc = {vdd}", "alter vupb dc = 0",
        "op",
        "let i_up = i(vctl)", 'echo "i_up = $&i_up"',
        "alter vup dc = 0", f"alter vupb dc = {vdd}", f"alter vdn dc = {vdd}", "alter vdnb dc = 0",
        "op",
        "let i_dn = i(vctl)", 'echo "i_dn = $&i_dn"',
        ".endc", ".end",
    ]
    text, cpu = spice.run("\n".join(lines) + "\n", folder, "pump")
    found = spice.values(text, ["i_quiet", "i_up", "i_dn"])
    # current pushed into vctrl flows into the source's positive node, so down reads negative
    return found["i_up"] - found["i_quiet"], found["i_quiet"] - found["i_dn"], cpu


def find_lock(folder, header, netlist, vdd):
    """Band and vctrl that put D at one reference period, and K_DL there."""
    low, high = 0.333 * vdd, 0.625 * vdd
    middle = (low + high) / 2
    cpu = 0.0

    # band whose middle lies nearest the period
    centres = []
    for band in range(4):
        (delay,), used = delay_sweep(folder, header, netlist, vdd, band, [middle], f"band{band}")
        cpu += used
        centres.append(delay)
    band = int(numpy.argmin(numpy.abs(numpy.log(numpy.array(centres) / PERIOD))))

    # secant on log delay, which is close to linear in vctrl
    (other,), used = delay_sweep(folder, header, netlist, vdd, band, [middle + 0.05], "second")
    cpu += used
    points = [(middle, centres[band]), (middle + 0.05, other)]
    for attempt in range(5):
        (v1, d1), (v2, d2) = points[-2:]
        guess = v1 + (numpy.log(PERIOD) - numpy.log(d1)) * (v2 - v1) / (numpy.log(d2) - numpy.log(d1))
        guess = float(numpy.clip(guess, low - 0.05, high + 0.05))
        (delay,), used = delay_sweep(folder, header, netlist, vdd, band, [guess], f"search{attempt}")
        cpu += used
        points.append((guess, delay))
        if abs(delay - PERIOD) < 20e-12:
            break
    vlock, delay = points[-1]
    if abs(delay - PERIOD) > 0.01 * PERIOD:
        raise spice.SimulationError(f"band {band} reaches no {PERIOD * 1e9:.1f} ns delay near {vlock:.3f} V")
    (near_low, near_high), used = delay_sweep(folder, header, netlist, vdd, band, [vlock - 0.01, vlock + 0.01], "slope")
    cpu += used
    k_dl = (near_low - near_high) / 0.02
    return band, vlock, k_dl, cpu


def loop_run(folder, header, netlist, vdd, band, vstart):
    edges = [1e-9 + k * PERIOD + (STEP if k >= STEP_CYCLE else 0.0) for k in range(CYCLES + 1)]
    release = 1e-9 + HOLD_CYCLES * PERIOD + PERIOD / 4
    stop = edges[-1] + 3e-9

    # ngspice takes a few short steps after every breakpoint, so a dummy source with a
    # breakpoint every 32 ps refines only the measured cycles to about 8 ps a step
    fine_start = edges[CYCLES - MEASURED - 1]
    fine = " ".join(f"{fine_start + n * FINE:.6e} {n % 2}" for n in range(int((stop - fine_start) / FINE)))
    probes = "v(ref_in) v(ph0) v(ph24) v(vctrl) v(clk_out) v(early) v(late) v(long) v(inper) i(vsupply)"
    lines = [deck_head(header, netlist, vdd, "* closed loop, x12"),
             core_instance(vdd, band),
             reference_source(edges, vdd),
             f"vhold hold_src 0 pwl(0 {vdd} {release:.4e} {vdd} {release + 200e-12:.4e} 0)",
             "rhold hold_src pfd_hold 1k",
             f"vfine fine 0 pwl(0 0 {fine})",
             "rfine fine 0 1meg",
             f".ic v(vctrl)={vstart:.5f}",
             bias_guess("xc.xline"),
             ".option method=trap",
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames",
             "option numdgt=10",
             f"tran {COARSE:.3e} {stop:.4e} 0 {COARSE:.3e}",
             "rusage totiter traniter tranpoints",
             f"wrdata loop.txt {probes}",
             ".endc", ".end"]
    _, cpu = spice.run("\n".join(lines) + "\n", folder, "loop", minutes=85)
    return waves.read_wrdata(Path(folder) / "loop.txt"), edges, cpu


def sampled(time, values, instants):
    return numpy.interp(instants, time, values)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/loop")).resolve()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    header_text, netlist_text = spice.header_and_netlist()
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    assert header_text and netlist_text

    band, vlock, k_dl, cpu_search = find_lock(folder, header, netlist, vdd)
    i_up, i_dn, cpu_pump = pump_currents(folder, header, netlist, vdd, band, vlock)
    i_cp = (i_up + i_dn) / 2
    a = predict.loop_gain(i_cp, k_dl, LOOP_CAP)

    data, edges, cpu_loop = loop_run(folder, header, netlist, vdd, band, vlock + START_OFFSET)
    time = data["time"]
    level = vdd / 2
    ph0 = waves.rising_edges(time, data["v(ph0)"], level)
    ph24 = waves.rising_edges(time, data["v(ph24)"], level)
    ref_times, errors = waves.phase_errors(ph0, ph24)

    # comparisons and cycle windows
    step_time = edges[STEP_CYCLE]
    step_index = int(numpy.searchsorted(ref_times, step_time))
    last = ref_times[-10:]
    # vctrl just before each comparison, flags once the sampler has settled after it
    vctrl_samples = sampled(time, data["v(vctrl)"], last - 1e-9)
    early = sampled(time, data["v(early)"], last + 1.5e-9)
    late = sampled(time, data["v(late)"], last + 1.5e-9)
    held = bool(numpy.all(numpy.abs(errors[-10:]) < 25e-12))
    quiet = bool(numpy.ptp(vctrl_samples) < 2e-3)
    centred = bool(numpy.all(early < level) and numpy.all(late < level))
    locked = held and quiet and centred

    window = (time >= ref_times[-MEASURED - 1]) & (time <= ref_times[-1])
    out_rises = waves.rising_edges(time[window], data["v(clk_out)"][window], level)
    dj = waves.deterministic_jitter_pp(out_rises, PERIOD / 12)
    span = time[window]
    supply = -data["i(vsupply)"][window]
    power = vdd * numpy.trapezoid(supply, span) / (span[-1] - span[0])

    tau_transistor = waves.settling_tau(errors, step_index)
    tau_model = predict.decay_tau(a)
    settle_error = 100 * abs(tau_transistor - tau_model) / tau_model

    figures = {
        "locked": int(locked),
        "dj_pp_ps": dj * 1e12,
        "power_mw": power * 1e3,
        "settle_error_pct": settle_error,
        "band": band,
        "vctrl_lock_v": vlock,
        "k_dl_ns_per_v": k_dl * 1e9,
        "i_up_ua": i_up * 1e6,
        "i_dn_ua": i_dn * 1e6,
        "loop_gain": a,
        "tau_model_cycles": tau_model,
        "tau_transistor_cycles": tau_transistor,
        "static_phase_ps": float(numpy.mean(errors[-10:])) * 1e12,
        "phase_error_max_last10_ps": float(numpy.max(numpy.abs(errors[-10:]))) * 1e12,
        "vctrl_spread_last10_mv": float(numpy.ptp(vctrl_samples)) * 1e3,
        "early_last10": int(numpy.any(early > level)),
        "late_last10": int(numpy.any(late > level)),
        "cpu_search_s": cpu_search + cpu_pump,
        "cpu_loop_s": cpu_loop,
    }
    with open(folder / "errors.txt", "w") as table:
        table.write("# ph0 time (s), ph24 - ph0 (s)\n")
        for at, error in zip(ref_times, errors):
            table.write(f"{at:.6e} {error:.6e}\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


