"""Bench model: the blocks measured at the corner, the phase-domain fit, and the model's figures."""

import argparse
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from weave import blocks, line, model, sequencer, spice

FIT_NAME = "model_fit.json"
START_POINTS = 200
SETTLE_LIMIT = 300
HELD_FOR = 16
LOCK_FREQUENCIES = [25e6, 30e6, 35e6, 40e6, 45e6, 50e6]
OFFSETS = [(0.015, 0.015), (-0.015, -0.015), (0.015, -0.015), (-0.015, 0.015)]
JITTER_FREF = 50e6
WINDOW_FREFS = (50e6, 25e6)  # lock points of the sampler and the PFD and pump deck, the first JITTER_FREF's
RELOCK = (30e6, 48e6)
RELOCK_LIMIT = 600
# block decks run side by side, one ngspice each; a hand run beside others can set fewer
WORKERS = int(os.environ.get("APUS_WORKERS", "4"))
STEP = 20e-12  # maximum step of the running line and the PFD and pump deck


# block measurements and fit
def measure(folder, header, netlist, vdd, corner):
    """Every block figure the model needs, at the corner of header; returns (Params, cpu seconds, window).

    window holds the sampler's thresholds and the pump's balance at each lock point of WINDOW_FREFS.
    The decks run four at a time, each in its own ngspice, so that the four line decks run together. The
    CPU is taken over the whole measurement rather than summed from the runs.
    """
    before = os.times()
    text = Path(netlist).read_text()
    paths, flat = blocks.starved_nodes(text), blocks.flat_line(text)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        level = pool.submit(blocks.comparator_levels, folder, header, netlist, vdd, "levels")
        width = pool.submit(blocks.reset_width, folder, header, netlist, vdd, "reset")
        level = level.result()[0]

        low, high = level["v_lo"], level["v_hi"]
        line_grid = line_points(level, vdd)
        grid = pump_points(level, vdd)
        cap_grid = capacitance_points(level, vdd)
        lines = [pool.submit(line.sweep, folder, header, netlist, vdd, band, line_grid, f"line{band}",
                             source_first=True)
                 for band in range(4)]
        sweeps = [run.result() for run in lines]
        delays = [delay.tolist() for delay, _, _ in sweeps]

        # The noise decks start as soon as the line is measured, because their lock point needs only
        # the line and the kick deck is the longest of all.
        line_fit = model.LineFit(vdd, line_grid, delays)
        points = {fref: lock_point(line_fit, low, high, fref) for fref in WINDOW_FREFS}
        lock_band, lock_vctrl = points[JITTER_FREF]
        noise = start_noise(pool, folder, header, netlist, vdd, lock_band, lock_vctrl, paths, level, JITTER_FREF,
                            flat)
        running = pool.submit(blocks.running_line, folder, header, netlist, vdd, lock_band, lock_vctrl,
                              1 / JITTER_FREF, STEP, "bias_lag")
        gain, sampler = {}, {}
        for fref, (band, vctrl) in points.items():
            suffix = "" if fref == JITTER_FREF else f"_{fref / 1e6:.0f}mhz"
            gain[fref] = pool.submit(blocks.pump_gain, folder, header, netlist, vdd, vctrl, level, 1 / fref, STEP,
                                     (line_grid, sweeps[band][1]), f"pump_gain{suffix}")
        for fref, (band, vctrl) in points.items():
            sink = blocks.line_sink(line_grid, sweeps[band][1], vctrl)
            sampler[fref] = pool.submit(blocks.sampler_thresholds, folder, header, netlist, vdd, sink, vctrl,
                                        f"sampler_{fref / 1e6:.0f}mhz")
        pumps = [pool.submit(blocks.pump_currents, folder, header, netlist, vdd, band, grid, level, f"pump{band}")
                 for band in range(4)]
        capacitance = pool.submit(blocks.loop_capacitance, folder, header, netlist, vdd, 3, cap_grid, "capacitance",
                                  stepped=True)
        tau = pool.submit(blocks.preset_settling, folder, header, netlist, vdd, level["vclamp"], (line_grid, sweeps[3][1]),
                          "preset")
        currents = [run.result()[0] for run in pumps]
        capacitance, width, tau = (run.result()[0] for run in (capacitance, width, tau))
        point, starts, lagged, _ = running.result()
        bias = blocks.bias_lag(starts, lagged)
        spacing = blocks.spacing_gain(point)
        gains = {fref: run.result()[0] for fref, run in gain.items()}
        sampler = {fref: run.result()[0] for fref, run in sampler.items()}
        noise = noise_sources(noise, paths, lock_band, lock_vctrl, JITTER_FREF)

    window = [{"fref": fref, "band": band, "vctrl": vctrl, "period": 1 / fref, **sampler[fref],
               "balance": gains[fref][2]} for fref, (band, vctrl) in points.items()]
    params = fit(corner, vdd, line_grid, delays, grid, currents, width, cap_grid, capacitance, level, tau,
                 [(line_fit.line_delay(band, vctrl), sampler[fref]) for fref, (band, vctrl) in points.items()],
                 bias["lag"], (lock_band, lock_vctrl, 1 / JITTER_FREF), gains[JITTER_FREF], bias["tail"], spacing)
    params.noise = noise
    params.edge_jitter = model.edge_jitter(params.noise)
    return params, spice.child_cpu(before), window


def fit(corner, vdd, line_grid, delays, pump_grid, currents, width, cap_grid, capacitance, level, tau, sampler,
        lag, point, gains, tail=(), spacing=0.0):
    """Params from the block measurements; a band left out of delays and currents (None) was not measured.

    sampler is (line delay, {"early", "late"}) at each point where the sampler's thresholds were measured;
    point is the band, vctrl and period of the PFD and pump deck, gains its late and early gains and balance;
    lag and tail are the bias response's, spacing the line's gain for a late launch.
    """
    sampler = sorted(((float(delay), thresholds) for delay, thresholds in sampler), key=lambda row: row[0])
    def rows(key):
        return [None if item is None else numpy.asarray(item[key], dtype=float).tolist() for item in currents]

    return model.Params(
        corner=corner, vdd=vdd, line_vctrl=list(line_grid),
        delay=[None if row is None else list(row) for row in delays], pump_vctrl=list(pump_grid),
        i_up=rows("i_up"), i_dn=rows("i_dn"), i_fwin=rows("i_fwin"), leakage=rows("leakage"),
        reset_width=width, cap_vctrl=list(cap_grid), loop_cap=list(capacitance),
        v_lo=level["v_lo"], v_hi=level["v_hi"], vpre=level["vpre"], vclamp=level["vclamp"],
        vclamph=level["vclamph"], preset_tau=tau,
        sampler_delay=[delay for delay, _ in sampler], early=[float(found["early"]) for _, found in sampler],
        late=[float(found["late"]) for _, found in sampler], bias_lag=lag,
        gain_band=point[0], gain_vctrl=point[1], gain_period=point[2],
        gain_late=gains[0], gain_early=gains[1], balance=gains[2], bias_tail=[list(row) for row in tail],
        spacing_gain=spacing)


def line_points(level, vdd):
    """vctrl points of the line sweeps.

    K_DL at the band ends comes from the pairs 20 mV apart around v_lo and v_hi. Between v_hi and
    just over vclamph the line still speeds up, and a reference above the range is caught there,
    so two more points follow it that far. One point half way to vdd keeps the line's shape over the
    clamp, where the starts from the line minimum (vdd) begin and where a loop without the clamp would
    lock a reference above the range; vdd is kept for those starts.
    """
    low, high, clamp = level["v_lo"], level["v_hi"], level["vclamph"]
    if not high + 0.03 < clamp + 0.01 < vdd - 0.05:
        raise ValueError("vclamph must lie over v_hi + 20 mV and under vdd - 60 mV")
    return [level["vclamp"], low - 0.01, low + 0.01, (low + high) / 2, high - 0.01, high + 0.01, high + 0.03,
            clamp + 0.01, (clamp + 0.01 + vdd) / 2, vdd]


def pump_points(level, vdd):
    """vctrl points of the pump sweeps: 25 mV apart from just above vclamp to just under vclamph.

    Within 20 mV of either clamp its amplifier has begun to move, so the sweep stays clear of both
    and the model holds the end values up to the clamps.
    """
    return [float(value) for value in numpy.arange(round(level["vclamp"] + 0.025, 3), level["vclamph"] - 0.02, 0.025)]


def capacitance_points(level, vdd, inside=9, outside=0.025):
    """vctrl points for the loop capacitance: evenly across the comparator window and a little beyond
    both ends.

    No point is taken at either clamp, because its amplifier holds vctrl there and the AC current
    it draws reads as a negative capacitance; the model holds the end points' values beyond them.
    """
    if not level["vclamp"] < level["v_lo"] - outside:
        raise ValueError("the lowest capacitance point would lie under vclamp")
    if not level["v_hi"] + outside < level["vclamph"] < vdd:
        raise ValueError("the highest capacitance point would lie over vclamph")
    return numpy.linspace(level["v_lo"] - outside, level["v_hi"] + outside, inside)


def lock_point(fit, v_lo, v_hi, fref):
    """(band, vctrl) of the lock for fref in the band whose lock voltage lies nearest the middle of the
    comparator window. fit can be a Params or a LineFit."""
    middle = (v_lo + v_hi) / 2
    band = min(range(4), key=lambda band: abs(fit.vctrl_for(band, 1 / fref) - middle))
    return band, fit.vctrl_for(band, 1 / fref)


def start_noise(pool, folder, header, netlist, vdd, band, vctrl, paths, level, fref, flat=False):
    """Submits the noise decks at the lock point to pool, the kick deck first, and returns their futures.

    flat says that the line is one flat subcircuit (extracted), whose stage nets are named x12_xa_st.
    """
    ladder = {key: level[key] for key in ("vpre", "vclamp", "vclamph")}
    return {"kicks": pool.submit(blocks.impulse_sensitivity, folder, header, netlist, vdd, band, vctrl, 1 / fref,
                                 paths, "kicks", flat=flat),
            "stages": [pool.submit(blocks.stage_noise, folder, header, netlist, vdd, band, vctrl, path,
                                   f"stage_noise{index}", flat=flat) for index, path in enumerate(paths)],
            "pump": pool.submit(blocks.pump_noise, folder, header, netlist, vdd, band, vctrl, ladder, "pump_noise"),
            "receiver": pool.submit(blocks.receiver_jitter, folder, header, netlist, vdd, "receiver")}


def noise_sources(runs, paths, band, vctrl, fref):
    """Noise of each starved node of a stage, pump and receiver noise, and each node's kick response,
    from the futures of start_noise."""
    offsets, responses, _ = runs["kicks"].result()
    spectra = [run.result()[0] for run in runs["stages"]]
    pump, receiver = runs["pump"].result()[0], runs["receiver"].result()[0]

    nodes, frequency = [], None
    for path, response, spectrum in zip(paths, responses, spectra):
        mean, square = blocks.sensitivity_integrals(offsets, response)
        frequency = spectrum.pop("frequency")
        nodes.append({"node": path, **spectrum, "isf_mean": mean, "isf_square": square,
                      "isf_offsets": offsets.tolist(), "isf_response": response.tolist()})
    if not numpy.allclose(pump["frequency"], frequency):
        raise ValueError("pump and stage noise were run on different frequency grids")
    return {"frequency": frequency, "nodes": nodes, "pump": pump["pump"], "receiver_jitter": receiver,
            "band": band, "vctrl": vctrl, "fref": fref}


# harmonic sweep
STARTS = ("held", "fb-first", "ref-first")
PAIRINGS = {"fb-first": "fb", "ref-first": "ref"}


def settles(loop, limit=SETTLE_LIMIT, logic=None):
    """True once D stays within 1 % of T with the comparison error under 1 % of T for HELD_FOR cycles.

    logic is a sequencer.Sequencer that drives the preset and holds from the flags, as the RTL
    does; without one the PFD stays free and the detector on.
    """
    run = 0
    codes = (False, False, True) if logic is None else logic.codes()
    for _ in range(limit):
        flags = loop.cycle(loop.band, *codes)
        if logic is not None:
            codes = logic.edge(flags)
        good = abs(loop.delay - loop.period) < 0.01 * loop.period and abs(loop.error) < 0.01 * loop.period
        run = run + 1 if good else 0
        if run >= HELD_FOR:
            return True
    return False


def start_sweep(params, points=START_POINTS):
    """Starts from the line minimum to 2.2 periods in every band, held then released at ph8, and free
    with the PFD paired fb-first and ref-first; the period is the band's delay at v_hi.

    A start sets vctrl for its delay and fills the line with edges as if vctrl had been there
    for a while. Delays longer than the line gives at vclamp start with vctrl under the low clamp,
    as after power-up, and delays shorter than at vclamph over the high clamp. The clamp moves
    vctrl in the first cycle while those edges are still in flight. The logic's sequencer runs
    beside the loop in the start's band, the held start entering TRACK from PRESET and the free
    ones already in it. Returns (starts, failures as (band, start delay / T, start)).
    """
    failures = []
    count = 0
    for band in range(4):
        period = params.line_delay(band, params.v_hi)
        shortest = params.line_delay(band, params.vdd)
        for start in numpy.linspace(shortest, 2.2 * period, points):
            for state in STARTS:
                loop = model.Loop(params, 1 / period, band=band, vctrl=params.vctrl_for(band, start))
                if state == "held":
                    loop.cycle(band, False, True, True)
                    logic = sequencer.Sequencer(ignore=sequencer.IGNORED_CAPTURES + 1)
                else:
                    loop.release(PAIRINGS[state])
                    logic = sequencer.Sequencer()
                count += 1
                if not settles(loop, logic=logic):
                    failures.append((band, start / period, state))
    return count, failures


def bandwidths(params):
    """Loop bandwidth in % of fref at v_lo and v_hi of every band."""
    return {key: 100 * value for key, value in model.bandwidths(params).items()}


def bandwidth_extremes(widths):
    """(smallest, largest) bandwidth in % of fref over both ends of all four bands."""
    expected = {(band, end) for band in range(4) for end in ("lo", "hi")}
    if set(widths) != expected:
        raise ValueError(f"need both ends of every band, got {sorted(widths)}")
    values = numpy.array([widths[key] for key in sorted(expected)], dtype=float)
    if not numpy.all(numpy.isfinite(values) & (values > 0)):
        raise ValueError("a bandwidth is not finite and positive")
    return float(values.min()), float(values.max())


# lock from reset and after a reference step, with the RTL
def lock_frequencies(params):
    """25 to 50 MHz in 5 MHz steps, and every band edge inside that range."""
    edges = [1 / params.line_delay(band, vctrl) for band in range(4) for vctrl in (params.v_lo, params.v_hi)]
    inside = [frequency for frequency in edges if LOCK_FREQUENCIES[0] <= frequency <= LOCK_FREQUENCIES[-1]]
    return sorted(set(LOCK_FREQUENCIES) | {round(frequency, -3) for frequency in inside})


def worst_lock(rows, limit):
    """Worst cycles to LOCKED over the runs; a run that never locked counts as the limit."""
    if not rows:
        raise ValueError("no lock runs")
    worst = 0
    for _, _, _, cycles in rows:
        worst = max(worst, limit if cycles is None else cycles)
    return worst


def lock_time(params_path, params, folder):
    from weave import logicsim

    rows = logicsim.lock_cycles(params_path, lock_frequencies(params), OFFSETS, Path(folder) / "lock")
    for fref, low, high, cycles in rows:
        if cycles is None:
            print(f"no lock within {logicsim.LOCK_LIMIT} cycles at {fref / 1e6:.2f} MHz, offsets "
                  f"{low * 1e3:+.0f}/{high * 1e3:+.0f} mV", file=sys.stderr)
    return worst_lock(rows, logicsim.LOCK_LIMIT)


def relock_figures(records, limit):
    """(cycles from the step to LOCKED again, 1 if it settled anywhere but D = T) from the relock record.

    A run that never locked again, or never locked before the step, counts as the limit and as a
    false lock, so that it fails the relock rows alone and the bench's other rows keep their values.
    """
    if len(records) != 1:
        raise ValueError(f"expected one relock record, got {len(records)}")
    found = records[0]
    if found.get("locked_before") is False:
        print("the loop never locked before the reference step", file=sys.stderr)
        return limit, 1
    if found.get("locked_before") is not True:
        raise ValueError(f"relock record without a locked_before flag: {found}")
    cycles = found.get("cycles")
    if cycles is None:
        return limit, 1
    if not isinstance(cycles, int) or cycles <= 0:
        raise ValueError(f"bad relock cycle count {cycles!r}")
    delay, period = float(found["delay"]), float(found["period"])
    if not (delay > 0 and period > 0):
        raise ValueError("relock record without a positive delay and period")
    return cycles, int(abs(delay - period) > 0.01 * period)


def relock(params_path, folder):
    from weave import logicsim

    build = Path(folder) / "relock"
    build.mkdir(parents=True, exist_ok=True)
    job = build / "relock_job.json"
    job.write_text(json.dumps({"params": str(Path(params_path).resolve()), "before": RELOCK[0], "after": RELOCK[1],
                               "limit": RELOCK_LIMIT}))
    records = build / "relock_results.jsonl"
    records.unlink(missing_ok=True)
    logicsim.simulate("weave.relock", build, {"RELOCK_JOB": job.resolve(), "LOGIC_RECORDS": records.resolve()})
    return relock_figures(logicsim.read_records(records), RELOCK_LIMIT)


# figures
def figures(params, folder, params_path):
    found = {}
    count, failures = start_sweep(params)
    found["starts"] = count
    found["false_locks"] = len(failures)
    for band, ratio, state in failures[:10]:
        print(f"false lock: band {band}, start D = {ratio:.3f} T, {state}", file=sys.stderr)

    widths = bandwidths(params)
    found["bw_min_pct"], found["bw_max_pct"] = bandwidth_extremes(widths)
    for (band, end), value in sorted(widths.items()):
        found[f"bw_b{band}_{end}_pct"] = value

    found["lock_cycles"] = lock_time(params_path, params, folder)
    found["relock_cycles"], found["relock_false_locks"] = relock(params_path, folder)

    spectrum = model.output_spectrum(params, JITTER_FREF)
    found["rj_ps"] = model.rms_jitter(spectrum) * 1e12
    for source in model.SOURCES:
        found[f"rj_{source}_ps"] = model.rms_jitter(spectrum, [source]) * 1e12
    carrier = 12 * JITTER_FREF
    columns = [spectrum["frequency"]] + [model.phase_noise_dbc(spectrum, source, carrier) for source in model.SOURCES]
    numpy.savetxt(Path(folder) / "phase_noise.txt", numpy.column_stack(columns),
                  header=f"model estimate, {params.corner}: frequency (Hz), then phase noise (dBc/Hz) of the "
                         f"{carrier / 1e6:.0f} MHz output from " + ", ".join(model.SOURCES))
    return found


def fitted(params):
    """The fitted parameters a reader can hold against the block benches."""
    found = {"loop_cap_lo_pf": params.capacitance(params.v_lo) * 1e12,
             "loop_cap_hi_pf": params.capacitance(params.v_hi) * 1e12, "reset_width_ps": params.reset_width * 1e12,
             "v_lo_mv": params.v_lo * 1e3,
             "v_hi_mv": params.v_hi * 1e3, "vpre_mv": params.vpre * 1e3, "vclamp_mv": params.vclamp * 1e3,
             "vclamph_mv": params.vclamph * 1e3,
             "preset_tau_ns": params.preset_tau * 1e9, "edge_jitter_ps": params.edge_jitter * 1e12,
             "bias_lag_ns": params.bias_lag * 1e9, "gain_late_v_per_ns": params.gain_late * 1e-9,
             "gain_early_v_per_ns": params.gain_early * 1e-9, "pump_balance_ps": params.balance * 1e12}
    up_scale, down_scale, overlap = params.pfd()
    found.update({"pump_up_scale": up_scale, "pump_down_scale": down_scale, "pump_up_overlap_ps": overlap * 1e12})
    for band in range(4):
        for end, vctrl in (("lo", params.v_lo), ("hi", params.v_hi)):
            up, down, _, leak = params.pump(band, vctrl)
            found[f"d_b{band}_{end}_ns"] = params.line_delay(band, vctrl) * 1e9
            found[f"k_dl_b{band}_{end}_ns_per_v"] = params.k_dl(band, vctrl) * 1e9
            found[f"i_up_b{band}_{end}_ua"] = up * 1e6
            found[f"i_dn_b{band}_{end}_ua"] = down * 1e6
            found[f"leak_b{band}_{end}_na"] = leak * 1e9
            found[f"a_b{band}_{end}"] = params.loop_gain(band, vctrl)
    inside = [index for index, vctrl in enumerate(params.pump_vctrl) if params.v_lo <= vctrl <= params.v_hi]
    found["leak_max_na"] = max(abs(params.leakage[band][index]) for band in range(4) for index in inside) * 1e9
    return found


def window_figures(window):
    """The sampler's thresholds beside the pump's balance at each lock point, in ps and in % of T.

    A margin is how far the balance lies inside the window on that side; a negative one means the
    sampler reads early (or late) at lock.
    """
    if not window:
        raise ValueError("no sampler window points")
    found = {}
    for row in window:
        period = float(row["period"])
        if not period > 0:
            raise ValueError(f"window point without a positive period: {row}")
        tag = f"{row['fref'] / 1e6:.0f}mhz"
        for name in ("early", "late", "balance"):
            value = float(row[name])
            if not math.isfinite(value):
                raise ValueError(f"window point {tag}: {name} is not finite")
            found[f"{name}_{tag}_ps"] = value * 1e12
            found[f"{name}_{tag}_pct"] = 100 * value / period
        found[f"early_margin_{tag}_ps"] = (row["balance"] - row["early"]) * 1e12
        found[f"late_margin_{tag}_ps"] = (row["late"] - row["balance"]) * 1e12
        found[f"sampler_current_{tag}_ua"] = row["current"] * 1e6
    return found


def window_table(window):
    """Lines of a table: thresholds and balance at each lock point, in ps and % of T."""
    lines = ["lock point            early            late             pump balance"]
    for row in window:
        cells = [f"{row[name] * 1e12:+7.1f} ps {100 * row[name] / row['period']:+.3f} %"
                 for name in ("early", "late", "balance")]
        lines.append(f"{row['fref'] / 1e6:2.0f} MHz band {row['band']} {row['vctrl']:.3f} V  " + "  ".join(cells))
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write", help="stamp the fit of a finished bench run into this file")
    parser.add_argument("--run", help="with --write: the --out folder of 'signoff sim ... model --corner CORNER'")
    parser.add_argument("--corner", default="tt", help="with --write: the corner of the run's fit (tt)")
    arguments = parser.parse_args(sys.argv[2:] if sys.argv[0].endswith("loop.py") else sys.argv[1:])
    if arguments.write:
        write_case(arguments.run, arguments.write, arguments.corner)
        return

    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    spice.header_and_netlist()
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])

    params, cpu_blocks, window = measure(folder, header, netlist, vdd, corner)
    params_path = folder / FIT_NAME
    params.save(params_path)
    for text in window_table(window):
        print(text)

    found = figures(params, folder, params_path)
    found.update(fitted(params))
    found.update(window_figures(window))
    found["cpu_blocks_s"] = cpu_blocks
    found["cpu_s"] = spice.bench_cpu()
    print("rj_ps is an estimate from .noise at the stage's bias points and the stage's response to charge "
          "kicks, not from a transient, because ngspice devices are silent in transient")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


def write_case(run, path, corner="tt"):
    """Copy the fit of a finished run of bench model at corner into path, saying where it came from."""
    if not run:
        raise SystemExit(f"--write needs --run, the --out folder of 'signoff sim signoff/apus_weave.toml model "
                         f"--corner {corner}'")
    source = Path(run) / "spec" / "model" / corner / FIT_NAME
    params = model.Params.load(source)
    if params.corner != corner:
        raise SystemExit(f"{source} holds corner {params.corner}, not {corner}")
    name = "typical-corner" if corner == "tt" else f"{corner}-corner"
    option = "" if corner == "tt" else f" --corner {corner}"
    params.save(path, comment=(
        f"Generated file, do not edit. The {name} fit of bench model, copied by "
        f"'python3 -m weave.model_bench --write {path}{option} --run RUN' from RUN, the output "
        f"folder of 'signoff sim signoff/apus_weave.toml model --corner {corner}'."))
    print(f"wrote {path} from {source}")


if __name__ == "__main__":
    main()
