"""Pump-side benches: vctrl ripple of the held loop, and PRESET settling toward vpre."""

import os
from pathlib import Path

import numpy

from weave import decks, line, spice, waves

PERIOD = 20e-9
CYCLES = 5
MEASURED = 3
STEP = 25e-12
BLOCKS = ("refrx", "line", "pfd", "cp", "loopcap", "hlock", "sampler", "satcmp")
PRESET_STOP = 400e-9
PRESET_BAND = 0.010
PRESET_STARTS = (0.35, 0.80)
# satcmp_clock keeps the ladder and stops only the comparators' clock
OMISSIONS = BLOCKS[1:] + ("satcmp_clock",)
PROBED = ("line", "cp", "loopcap", "satcmp")

# wire loads of dll_core on the nets this deck keeps
WIRES = {"ref_clk": 13.0, "vctrl": 16.0, "icp": 9.0, "up": 3.0, "upb": 3.0, "dn": 3.0, "dnb": 3.0,
         "fwin": 7.0, "vpre": 7.0, "vclamp": 7.0, "vclamph": 7.0, "long": 7.0, "ph0": 9.0, "ph6": 7.0, "ph8": 8.0,
         "ph12": 7.0, "ph16": 7.0, "ph23": 7.0, "ph24": 5.0, "early": 9.0, "late": 9.0, "inper": 9.0,
         "sat_lo": 9.0, "sat_hi": 9.0}


def ripple_deck(header, netlist, vdd, band, vctrl, omit=(), probes=False, period=PERIOD, cycles=CYCLES):
    """The loop without mult, PFD held, vctrl started at the given voltage; omit names blocks to leave out."""
    unknown = set(omit) - set(OMISSIONS)
    if unknown:
        raise ValueError(f"cannot omit {', '.join(sorted(unknown))}")
    bits = decks.band_bits(band)
    edges = [1e-9 + k * period for k in range(cycles + 1)]
    stop = edges[-1] + 1e-9

    # each block's own vctrl pin, through an ammeter when probed
    pin = {block: (f"vctrl_{block}" if probes else "vctrl") for block in PROBED}
    lines = [decks.head("* vctrl ripple with the PFD held", header, netlist, vdd),
             decks.reference_source(edges, period, vdd),
             f"vhold pfd_hold 0 {vdd}",
             "vpreset preset 0 0",
             f"vhlock hlock_en 0 {vdd}"]
    if probes:
        lines += [f"vprobe_{block} vctrl {pin[block]} 0" for block in PROBED if block not in omit]

    lines.append("xrefrx ref_in ref_clk vdd 0 refrx")
    if "line" not in omit:
        lines += [f"xline ref_clk {decks.TAPS}", f"+ {pin['line']} {bits[0]} {bits[1]} icp vdd 0 line",
                  decks.bias_guess("xline")]
    if "pfd" in omit:
        lines += ["vup up 0 0", f"vupb upb 0 {vdd}", "vdn dn 0 0", f"vdnb dnb 0 {vdd}"]
    else:
        lines.append("xpfd ph0 ph24 pfd_hold long ph8 up upb dn dnb vdd 0 pfd")
    if "cp" not in omit:
        lines.append(f"xcp up upb dn dnb fwin preset vpre vclamp vclamph icp {pin['cp']} vdd 0 cp")
    if "loopcap" not in omit:
        lines.append(f"xloopcap {pin['loopcap']} 0 loopcap")
    if "hlock" in omit:
        lines += ["vlong long 0 0", "vfwin fwin 0 0"]
    else:
        lines.append("xhlock ph0 ph6 ph8 ph16 ph23 hlock_en long inper fwin vdd 0 hlock")
    if "sampler" not in omit:
        lines.append("xsampler ph0 ph12 ph24 icp early late vdd 0 sampler")
    if "satcmp" in omit:
        # plain rppd divider in place of the ladder, so the pump keeps its references
        lines += ["xrpre vdd vpre 0 rppd w=1u l=60u b=0", "xrpre2 vpre 0 0 rppd w=1u l=84u b=0",
                  "xrcl vdd vclamp 0 rppd w=1u l=105u b=0", "xrcl2 vclamp 0 0 rppd w=1u l=39u b=0",
                  "xrclh vdd vclamph 0 rppd w=1u l=48u b=0", "xrclh2 vclamph 0 0 rppd w=1u l=96u b=0"]
    else:
        clock = "0" if "satcmp_clock" in omit else "ref_clk"
        lines.append(f"xsatcmp {pin['satcmp']} {clock} sat_lo sat_hi vpre vclamp vclamph vdd 0 satcmp")
    # no wire load on the outputs of a block that is left out, which would float
    dropped = {"satcmp": ("sat_lo", "sat_hi"), "sampler": ("early", "late"), "hlock": ("inper",),
               "line": tuple(f"ph{k}" for k in range(25)), "cp": ("icp",)}
    floating = {net for block in omit for net in dropped.get(block, ())}
    lines += [f"cw_{net} {net} 0 {load}f" for net, load in WIRES.items() if net not in floating]

    saves = ["v(ref_clk)", "v(ph0)", "v(ph24)", "v(vctrl)"]
    if probes:
        saves += [f"i(vprobe_{block})" for block in PROBED if block not in omit]
    lines += [f".ic v(vctrl)={vctrl:.5f}",
              ".option method=trap",
              decks.control("set wr_singlescale", "set wr_vecnames", "option numdgt=10",
                            f"tran {STEP:.3e} {stop:.4e} 0 {STEP:.3e}",
                            f"wrdata ripple.txt {' '.join(saves)}")]
    return "\n".join(lines), edges


def cycle_ripple(time, volts, starts):
    """Peak-to-peak of volts inside each interval between successive starts, less the straight line
    from its first to its last value, so that a slow drift is not counted."""
    time = numpy.asarray(time, dtype=float)
    volts = numpy.asarray(volts, dtype=float)
    starts = numpy.asarray(starts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 2:
        raise ValueError("time and volts must be 1-D arrays of equal length")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(volts)) and numpy.all(numpy.isfinite(starts))):
        raise ValueError("non-finite sample")
    if numpy.any(numpy.diff(time) <= 0) or numpy.any(numpy.diff(starts) <= 0):
        raise ValueError("time and starts must increase")
    if starts.size < 2 or starts[0] < time[0] or starts[-1] > time[-1]:
        raise ValueError("need two or more starts inside the waveform")

    result = []
    for begin, end in zip(starts, starts[1:]):
        inside = (time > begin) & (time < end)
        at = numpy.concatenate(([begin], time[inside], [end]))
        wave = numpy.interp(at, time, volts)
        drift = wave[0] + (wave[-1] - wave[0]) * (at - begin) / (end - begin)
        result.append(numpy.ptp(wave - drift))
    return numpy.array(result)


def cycle_charge(time, current, starts, points=8):
    """Charge delivered by current from the start of each cycle, at points equal fractions of it;
    one row a cycle."""
    time = numpy.asarray(time, dtype=float)
    current = numpy.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise ValueError("time and current must be 1-D arrays of equal length")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(current))):
        raise ValueError("non-finite sample")
    if numpy.any(numpy.diff(time) <= 0) or len(starts) < 2 or starts[0] < time[0] or starts[-1] > time[-1]:
        raise ValueError("time must increase and hold two or more starts")
    charge = numpy.concatenate(([0.0], numpy.cumsum(numpy.diff(time) * (current[1:] + current[:-1]) / 2)))
    rows = []
    for begin, end in zip(starts, starts[1:]):
        at = begin + (end - begin) * numpy.arange(points + 1) / points
        held = numpy.interp(at, time, charge)
        rows.append(held[1:] - held[0])
    return numpy.array(rows)


def lock_point(folder, header, netlist, vdd, period=PERIOD):
    """Band whose middle delay lies nearest the period, and the vctrl there that puts D at one period."""
    middle = (decks.V_LO + decks.V_HI) / 2 * vdd
    centres, cpu = [], 0.0
    for band in range(4):
        (delay,), used = line.delays(folder, header, netlist, vdd, band, [middle], f"band{band}")
        centres.append(delay)
        cpu += used
    band = int(numpy.argmin(numpy.abs(numpy.log(numpy.array(centres) / period))))

    grid = numpy.linspace(decks.V_LO - 0.05, decks.V_HI + 0.05, 7) * vdd
    delays, used = line.delays(folder, header, netlist, vdd, band, grid, "grid")
    cpu += used
    return band, crossing(grid, delays, period), cpu


def crossing(vctrls, delays, period):
    """vctrl at which the delay, falling with vctrl, equals the period; log delay is interpolated."""
    vctrls = numpy.asarray(vctrls, dtype=float)
    delays = numpy.asarray(delays, dtype=float)
    if vctrls.shape != delays.shape or vctrls.size < 2 or not numpy.all(delays > 0):
        raise ValueError("need two or more positive delays, one per vctrl")
    if numpy.any(numpy.diff(vctrls) <= 0) or numpy.any(numpy.diff(delays) >= 0):
        raise ValueError("delay must fall as vctrl rises")
    if not delays[-1] <= period <= delays[0]:
        raise ValueError(f"{period * 1e9:.2f} ns lies outside {delays[-1] * 1e9:.2f} to {delays[0] * 1e9:.2f} ns")
    return float(numpy.interp(numpy.log(period), numpy.log(delays[::-1]), vctrls[::-1]))


def ripple_run(folder, header, netlist, vdd, band, vctrl, omit=(), probes=False, name="ripple"):
    """Run one held-loop deck and return its ripple figures and waveforms."""
    deck, edges = ripple_deck(header, netlist, vdd, band, vctrl, omit, probes)
    folder = Path(folder) / name
    _, cpu = spice.run(deck + "\n", folder, name)
    data = waves.read_wrdata(folder / "ripple.txt")
    clock = waves.rising_edges(data["time"], data["v(ref_clk)"], vdd / 2)
    starts = clock[-MEASURED - 1:]
    if starts.size < MEASURED + 1:
        raise spice.SimulationError(f"{name}: ref_clk rose {clock.size} times, {MEASURED + 1} needed")
    ripple = cycle_ripple(data["time"], data["v(vctrl)"], starts)
    return ripple, data, starts, cpu


def preset_deck(header, netlist, vdd, start, stop=PRESET_STOP):
    """PRESET from vctrl at start: pump with preset high, loop capacitor, ladder with its comparators
    clocked, and the line's bias on vctrl with its input held low."""
    return "\n".join([
        decks.head("* vctrl settling toward vpre in PRESET", header, netlist, vdd),
        decks.reference_source([1e-9 + k * PERIOD for k in range(int(stop / PERIOD))], PERIOD, vdd),
        "xrefrx ref_in ref_clk vdd 0 refrx",
        f"xline 0 {decks.TAPS} vctrl 0 0 icp vdd 0 line",
        decks.bias_guess("xline"),
        f"xcp 0 {vdd} 0 {vdd} 0 preset vpre vclamp vclamph icp vctrl vdd 0 cp",
        f"vpreset preset 0 {vdd}",
        "xloopcap vctrl 0 loopcap",
        "xsatcmp vctrl ref_clk sat_lo sat_hi vpre vclamp vclamph vdd 0 satcmp",
        *[f"cw_{net} {net} 0 {WIRES[net]}f" for net in ("ref_clk", "vctrl", "icp", "vpre", "vclamp", "vclamph")],
        f".ic v(vctrl)={start:.4f}",
        ".option method=trap",
        decks.control("set wr_singlescale", "set wr_vecnames", "option numdgt=10",
                      f"tran 50p {stop:.4e} 0 50p",
                      "wrdata preset.txt v(vctrl) v(vpre)"),
    ])


def settle_time(time, volts, target, band):
    """First time after which volts stays within band of target; fails if it never does."""
    time = numpy.asarray(time, dtype=float)
    volts = numpy.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 2:
        raise ValueError("time and volts must be 1-D arrays of equal length")
    if not (numpy.all(numpy.isfinite(volts)) and numpy.isfinite(target)) or band <= 0:
        raise ValueError("non-finite sample or target, or band not positive")
    outside = numpy.flatnonzero(numpy.abs(volts - target) > band)
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last == time.size - 1:
        raise ValueError("never settles within the band")
    # interpolate the crossing into the band
    before, after = volts[last] - target, volts[last + 1] - target
    edge = band if before > 0 else -band
    fraction = (before - edge) / (before - after)
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def preset_run(folder, header, netlist, vdd, start, name):
    """Time from PRESET to vctrl within 10 mV of vpre, which is taken at the end of the run."""
    _, cpu = spice.run(preset_deck(header, netlist, vdd, start) + "\n", Path(folder) / name, name)
    data = waves.read_wrdata(Path(folder) / name / "preset.txt")
    target = float(data["v(vpre)"][-1])
    return settle_time(data["time"], data["v(vctrl)"], target, PRESET_BAND), cpu


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/vctrl_ripple")).resolve()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    spice.header_and_netlist()
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    omissions = [name for name in os.environ.get("APUS_RIPPLE_OMIT", "").split(",") if name]

    band, vlock, cpu = lock_point(folder / "lock", header, netlist, vdd)
    figures = {"band": band, "vctrl_v": vlock}

    # whole held loop, with the charge that each block on vctrl draws within the last cycle
    ripple, data, starts, used = ripple_run(folder, header, netlist, vdd, band, vlock, probes=True, name="full")
    cpu += used
    figures["ripple_mv"] = float(numpy.max(ripple)) * 1e3
    for block in PROBED:
        charge = cycle_charge(data["time"], data[f"i(vprobe_{block})"], starts, points=16)[-1]
        figures[f"charge_{block}_fc"] = float(charge[numpy.argmax(numpy.abs(charge))]) * 1e15

    for omitted in omissions:
        ripple, _, _, used = ripple_run(folder, header, netlist, vdd, band, vlock, omit=(omitted,),
                                        name=f"without_{omitted}")
        cpu += used
        figures[f"ripple_without_{omitted}_mv"] = float(numpy.max(ripple)) * 1e3
    for start in PRESET_STARTS:
        settle, used = preset_run(folder, header, netlist, vdd, start, f"preset{start * 100:.0f}")
        cpu += used
        figures[f"preset_settle_from_{start * 100:.0f}_ns"] = settle * 1e9
    figures["cpu_s"] = cpu
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
