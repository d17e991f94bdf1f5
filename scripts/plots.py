#!/usr/bin/env python3
"""Datasheet plots from finished runs: plots.py LOOP_RUN_FOLDER LINE_TUNING_LOG OUT_FOLDER, or plots.py phase-noise MODEL_RUN_FOLDER OUT_FOLDER."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from weave import waves  # noqa: E402

NOTE = "made by scripts/plots.py from"


def lock_transient(folder, out):
    """The settling run of bench loop: from reset through PRESET to lock."""
    data = waves.read_wrdata(Path(folder) / "settle.txt")
    errors = numpy.loadtxt(Path(folder) / "settle_errors.txt")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(errors[:, 0] * 1e9, errors[:, 1] * 1e12, "o-", markersize=3)
    top.axhline(25, color="grey", linewidth=0.5)
    top.axhline(-25, color="grey", linewidth=0.5)
    top.set_ylabel("ph24 - ph0 (ps)")
    top.set_ylim(-600, 600)
    bottom.plot(data["time"] * 1e9, data["v(vctrl)"] * 1e3, linewidth=0.7)
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time (ns)")
    top.set_title("settling run from reset, 50 MHz, typical (bench loop)\n"
                  "RTL in Icarus, behavioural line, other blocks schematic", fontsize=8)
    figure.text(0.01, 0.005, f"{NOTE} {Path(folder).name}", fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def tuning_curves(log, out):
    text = Path(log).read_text()
    delays = {}
    for band, point, value in re.findall(r"^d_b(\d)_(\d+)_ns = (\S+)", text, re.M):
        delays.setdefault(int(band), {})[int(point)] = float(value)
    volts = [float(v) for v in re.findall(r"^vctrl_point_\d+ = (\S+)", text, re.M)]
    if not delays:
        raise SystemExit(f"no delays in {log}")
    figure, axes = plt.subplots(figsize=(6, 4))
    for band, points in sorted(delays.items()):
        order = sorted(points)
        x = volts if len(volts) == len(order) else order
        axes.semilogy(x, [points[k] for k in order], "o-", markersize=3, label=f"band {band}")
    axes.axhline(20, color="grey", linewidth=0.5)
    axes.axhline(40, color="grey", linewidth=0.5)
    axes.set_xlabel("vctrl (V)" if volts else "vctrl point")
    axes.set_ylabel("D, ph0 to ph24 (ns)")
    axes.set_title("line tuning, typical, schematic (line_tuning)", fontsize=9)
    axes.legend(fontsize=7)
    figure.text(0.01, 0.005, f"{NOTE} {Path(log).name}", fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def phase_noise(folder, out):
    table = Path(folder) / "phase_noise.txt"
    header = table.read_text().splitlines()[0]
    data = numpy.loadtxt(table)
    if data.ndim != 2 or data.shape[1] != 4 or not numpy.all(numpy.isfinite(data)):
        raise SystemExit(f"{table}: expected four finite columns")
    corner = re.search(r"model estimate, (\w+)", header)
    figure, axes = plt.subplots(figsize=(6, 4))
    for column, source in enumerate(("line", "pump", "receiver"), start=1):
        axes.semilogx(data[:, 0], data[:, column], label=source)
    total = 10 * numpy.log10(numpy.sum(10 ** (data[:, 1:] / 10), axis=1))
    axes.semilogx(data[:, 0], total, "k--", linewidth=0.8, label="sum")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("phase noise of the 600 MHz output (dBc/Hz)")
    axes.set_title(f"x12 at 50 MHz, {corner.group(1) if corner else '?'} corner, schematic (bench model)\n"
                   "model estimate from .noise and the stage's response to charge kicks", fontsize=8)
    axes.legend(fontsize=7)
    axes.grid(True, which="both", linewidth=0.3)
    figure.text(0.01, 0.005, f"{NOTE} {table}", fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    if sys.argv[1:2] == ["phase-noise"]:
        model_folder, out = sys.argv[2:4]
        Path(out).mkdir(parents=True, exist_ok=True)
        phase_noise(model_folder, Path(out) / "phase_noise.png")
        sys.exit(0)
    loop_folder, tuning_log, out = sys.argv[1:4]
    Path(out).mkdir(parents=True, exist_ok=True)
    lock_transient(loop_folder, Path(out) / "lock_transient.png")
    tuning_curves(tuning_log, Path(out) / "tuning_curves.png")
