"""Hand bench sampler_window: thresholds beside the pump's balance at the lock points, and the duty cases."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from weave import blocks, decks, line, model, model_bench, spice

MODELS = "libs.tech/ngspice"
OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
CELLS = ("refrx", "line", "pfd", "cp", "loopcap", "sampler", "satcmp")
CASES_DECK = decks.ROOT / "benches" / "sampler_window.spice"
BIAS_NAME = "sampler_bias.inc"
WORKERS = int(os.environ.get("APUS_WORKERS", "4"))


def corner_files(corner, folder):
    """Header, cell netlist and vdd for a corner file of benches/corners, and the folder's .spiceinit."""
    source = decks.ROOT / "benches" / "corners" / f"{corner}.inc"
    if not source.is_file():
        raise ValueError(f"no corner file {source}")
    models = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / MODELS
    if not (models / "models").is_dir():
        raise ValueError(f"no ngspice models under {models}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = source.read_text()
    header, vdd = corner_header(text)
    (folder / "header.spice").write_text(header)
    (folder / "corner.inc").write_text(text)
    (folder / "cells.spice").write_text("\n".join((decks.ROOT / "cells" / f"{cell}.spice").read_text()
                                                  for cell in CELLS))
    init = ["set num_threads=1", "set ng_nomodcheck",
            f"setcs sourcepath = ( $sourcepath {models}/models {decks.ROOT} )"]
    init += [f"osdi '{models}/osdi/{name}.osdi'" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    return folder / "header.spice", folder / "cells.spice", vdd


def corner_header(text):
    """The corner file less its vdd parameter, and that vdd (V); the Python decks set the supply themselves."""
    found = [row for row in text.splitlines() if row.replace(" ", "").lower().startswith(".paramvdd=")]
    if len(found) != 1:
        raise ValueError("a corner file needs exactly one '.param vdd=' line")
    vdd = float(found[0].split("=", 1)[1])
    if not 0.9 < vdd < 1.5:
        raise ValueError(f"vdd {vdd} V is not a supply of this process")
    return "\n".join(row for row in text.splitlines() if row not in found) + "\n", vdd


def measure(folder, header, netlist, vdd):
    """The sampler's thresholds, its static current and the pump's balance at each lock point of
    bench model's WINDOW_FREFS, with the ladder at its nominal shares of vdd.

    Returns the rows of model_bench.window_figures and the line's draw on icp at each point.
    """
    level = {name: share * vdd for name, share in blocks.LEVELS.items()}
    low, high = level["v_lo"], level["v_hi"]
    grid = [level["vclamp"], low - 0.01, low + 0.01, (low + high) / 2, high - 0.01, high + 0.01, vdd]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        sweeps = list(pool.map(lambda band: line.sweep(folder, header, netlist, vdd, band, grid, f"line{band}"),
                               range(4)))
        fit = model.LineFit(vdd, grid, [delay.tolist() for delay, _, _ in sweeps])
        points = {fref: model_bench.lock_point(fit, low, high, fref) for fref in model_bench.WINDOW_FREFS}
        sinks = {fref: blocks.line_sink(grid, sweeps[band][1], vctrl) for fref, (band, vctrl) in points.items()}
        gains = {fref: pool.submit(blocks.pump_gain, folder, header, netlist, vdd, vctrl, level, 1 / fref,
                                   model_bench.STEP, (grid, sweeps[band][1]), f"pump_gain_{fref / 1e6:.0f}mhz")
                 for fref, (band, vctrl) in points.items()}
        found = {fref: pool.submit(blocks.sampler_thresholds, folder, header, netlist, vdd, sinks[fref], vctrl,
                                   f"sampler_{fref / 1e6:.0f}mhz") for fref, (_, vctrl) in points.items()}
        rows = [{"fref": fref, "band": band, "vctrl": vctrl, "period": 1 / fref, **found[fref].result()[0],
                 "balance": gains[fref].result()[0][2]} for fref, (band, vctrl) in points.items()]
    return rows, sinks


def bias_include(sink, vctrl):
    """icp for the duty-case deck, biased as in the macro at the lock point's vctrl."""
    return "\n".join(["* icp at the lock point, written by weave.sampler_window", blocks.PUMP_DIODE,
                      blocks.line_stand_in(sink, vctrl), f"vctl vctrl 0 {vctrl:.5f}"]) + "\n"


def duty_cases(folder, sink, vctrl):
    """Runs benches/sampler_window.spice on icp at (sink, vctrl); returns its printed figures."""
    (Path(folder) / BIAS_NAME).write_text(bias_include(sink, vctrl))
    text, cpu = spice.run(CASES_DECK.read_text(), folder, "cases")
    return case_figures(text), cpu


def case_figures(text):
    """Window and duty-case figures of the deck's log; every duty and delay case must read right."""
    found = spice.values(text, ["early_threshold_ps", "late_threshold_ps", "window_ps", "pin_skew_ps",
                                "brackets_zero", "cases", "duty_cases_right"])
    if not found["cases"] > 0:
        raise spice.SimulationError("the duty-case deck ran no case")
    return found


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 2:
        raise ValueError("usage: sampler_window.py CORNER FOLDER")
    corner, folder = arguments[0], Path(arguments[1]).resolve()
    header, netlist, vdd = corner_files(corner, folder)
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    before = os.times()

    rows, sinks = measure(folder, header, netlist, vdd)
    first = rows[0]
    cases, _ = duty_cases(folder, sinks[first["fref"]], first["vctrl"])
    print(f"sampler window at {corner}, vdd {vdd} V, ladder at its nominal shares of vdd")
    for text in model_bench.window_table(rows):
        print(text)
    found = model_bench.window_figures(rows)
    found.update({f"cases_{name}": value for name, value in cases.items()})
    found["cpu_s"] = spice.child_cpu(before)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    verdict(rows, cases)


def verdict(rows, cases):
    """Fails unless every duty and delay case read right and the balance lies inside the window at every point."""
    if cases["duty_cases_right"] != cases["cases"]:
        raise spice.SimulationError(f"{cases['cases'] - cases['duty_cases_right']:.0f} duty and delay cases "
                                    "read wrong")
    outside = [f"{row['fref'] / 1e6:.0f} MHz" for row in rows if not row["early"] < row["balance"] < row["late"]]
    if outside:
        raise spice.SimulationError(f"the pump's balance lies outside the sampler window at {', '.join(outside)}")
