"""Behavioural line for the settling run, the one stand-in for a transistor block, fitted to the line of the same corner."""

import subprocess
from pathlib import Path

import numpy

from weave import decks, spice

ROOT = decks.ROOT
STAGES = 25  # stage 0 makes ph0, stages 1 to 24 the locked delay
NODE_CAP = 10e-15
OUTPUT_RESISTANCE = 200.0  # ohm, about the tap buffer's output


def _table(name, vctrls, values):
    vctrls = numpy.asarray(vctrls, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if vctrls.ndim != 1 or vctrls.shape != values.shape or vctrls.size < 2:
        raise ValueError(f"{name}: need two or more points and as many values as vctrl points")
    if not (numpy.all(numpy.isfinite(vctrls)) and numpy.all(numpy.isfinite(values))):
        raise ValueError(f"{name}: non-finite point")
    if numpy.any(numpy.diff(vctrls) <= 0):
        raise ValueError(f"{name}: vctrl points must rise")
    return vctrls, values


def _pwl(vctrls, values, scale=1.0):
    """B-source pwl() of v(vctrl), held flat outside the table because pwl() extrapolates."""
    clipped = f"min(max(v(vctrl),{vctrls[0]:.5f}),{vctrls[-1]:.5f})"
    points = ", ".join(f"{x:.5f}, {y * scale:.6e}" for x, y in zip(vctrls, values))
    return f"pwl({clipped}, {points})"


def stage_rates(vctrls, delays):
    """Slew rate of a stage node (V/s per V of swing) that gives D over 24 stages."""
    vctrls, delays = _table("delays", vctrls, delays)
    if numpy.any(delays <= 0):
        raise ValueError("delays must be positive")
    return 24 / (2 * delays)


def output_width(rise, delay, vdd):
    """tanh width (V) of a tap output whose 10-90 % edge lasts `rise` while the stage node slews at D."""
    if not (rise > 0 and delay > 0 and vdd > 0):
        raise ValueError("rise, delay and vdd must be positive")
    slew = vdd / 2 / (delay / 24)
    return rise * slew / (2 * numpy.arctanh(0.8))


def line_model(vctrls, delays, icp, rise, vdd, name="line_model"):
    """Subcircuit `name in ph0..ph24 vctrl icp vdd vss`.

    Each stage node slews toward its input's level at a rate set by D(vctrl), so an edge in
    flight sees vctrl change under it as the transistor line does. The tap outputs are tanh
    edges with the measured rise time behind a tap buffer's resistance, and icp sinks the
    measured pump reference current.
    """
    vctrls, delays = _table("delays", vctrls, delays)
    _, icp = _table("icp", vctrls, icp)
    if numpy.any(icp <= 0):
        raise ValueError("icp must be positive")
    middle = float(numpy.interp(numpy.median(vctrls), vctrls, delays))
    width = output_width(rise, middle, vdd)
    rate = _pwl(vctrls, stage_rates(vctrls, delays), scale=vdd)

    lines = [f".subckt {name} in {decks.TAPS} vctrl icp vdd vss",
             f"brate rate vss V={rate}",
             f"bicp icp vss I={_pwl(vctrls, icp)}",
             "rrate rate vss 1meg"]
    source = "in"
    for stage in range(STAGES):
        node = f"x{stage}"
        # The node slews at a fixed rate toward the input level, and the 20 mV tanh only rounds
        # the ends. The 100 MOhm resistor keeps the operating point solvable where the tanh saturates.
        lines += [
            f"bs{stage} vss {node} I={NODE_CAP:.3e}*v(rate)*tanh((v({source})-v({node}))/0.02)",
            f"cs{stage} {node} vss {NODE_CAP:.3e}",
            f"rs{stage} {node} {source} 100meg",
            f"bo{stage} o{stage} vss V={vdd / 2:.4f}*(1+tanh((v({node})-{vdd / 2:.4f})/{width:.5f}))",
            f"ro{stage} o{stage} ph{stage} {OUTPUT_RESISTANCE:g}",
        ]
        source = f"o{stage}"
    lines.append(f".ends {name}")
    return "\n".join(lines)


def input_loads(vdd):
    """Gates that the transistor line puts on vctrl (V-to-I input) and ref_clk (stage 0 input)."""
    return "\n".join([
        "XMLV vld vctrl vld_s 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ V-to-I input",
        "rlv_s vld_s 0 10k",
        f"vlv vld 0 {0.45 * vdd:.3f}",
        "XMLP rld ref_clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ stage 0 input",
        "XMLN rld ref_clk 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ stage 0 input",
        "crld rld 0 5f",
    ])


def calibration_deck(model, vdd, period, vctrls):
    """Behavioural line alone, one reference edge at each vctrl."""
    lines = ["* behavioural line calibration", model,
             f"vsupply vdd 0 {vdd}",
             decks.reference_source([1e-9], 4 * period, vdd),
             f"xline ref_in {decks.TAPS} vctrl icp vdd 0 line_model",
             "vicp icp 0 0.5",
             "vctl vctrl 0 0.5",
             ".option method=trap"]
    commands = []
    for index, volts in enumerate(vctrls):
        commands += [f"alter vctl dc = {volts:.5f}",
                     f"tran 5p {3 * period:.4e} 0 5p",
                     f"meas tran first when v(ph0)={vdd / 2:.4f} rise=1",
                     f"meas tran last when v(ph24)={vdd / 2:.4f} rise=1",
                     "let delay = last - first",
                     f'echo "delay{index} = $&delay"',
                     "destroy all"]
    return "\n".join(lines) + "\n" + decks.control(*commands)


def fit_line(folder, vctrls, delays, icp, rise, vdd, period, rounds=2):
    """Scale the rate table until the behavioural line's own D matches the measured one.

    Returns (subcircuit text, worst relative misfit, cpu seconds).
    """
    vctrls, delays = _table("delays", vctrls, delays)
    target = delays.copy()
    cpu = 0.0
    for attempt in range(rounds + 1):
        model = line_model(vctrls, target, icp, rise, vdd)
        text, used = spice.run(calibration_deck(model, vdd, period, vctrls), folder, f"fit{attempt}")
        cpu += used
        found = spice.values(text, [f"delay{index}" for index in range(vctrls.size)])
        modelled = numpy.array([found[f"delay{index}"] for index in range(vctrls.size)])
        misfit = modelled / delays - 1
        if attempt == rounds or numpy.max(numpy.abs(misfit)) < 1e-3:
            return model, float(numpy.max(numpy.abs(misfit))), cpu
        target = target * delays / modelled


def compile_logic(folder, source=None):
    """Compile the RTL for d_cosim; returns the compiled file's name inside folder."""
    source = Path(source) if source else ROOT / "rtl" / "dll_ctrl.sv"
    if not source.is_file():
        raise spice.SimulationError(f"{source}: no such file")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["iverilog", "-g2012", "-o", "dll_ctrl.vvp", str(source)], cwd=folder,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise spice.SimulationError(f"iverilog failed on {source}: {done.stderr.strip()}")
    return "dll_ctrl.vvp"
