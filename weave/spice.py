"""Running ngspice decks from Python benches."""

import math
import os
import re
import subprocess
import threading
from pathlib import Path

ERROR = re.compile(
    r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|"
    r"no such vector|Unable to open input file|^Too (few|many) parameters|"
    r"could not find a valid modelname|unknown subckt|failed!",
    re.M,
)
OP_FAILED = re.compile(r"Transient op failed|operating point could not be simulated")
GMIN_FIRST = ".option noopiter "
TRAN_STUCK = re.compile(r"TRAN:\s+Timestep too small")
TIGHT_STEPS = ".option trtol=1"
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)


class SimulationError(RuntimeError):
    def __init__(self, message, log_text="", cpu=0.0):
        super().__init__(message)
        self.log_text = log_text
        self.cpu = cpu


def run(deck, folder, name, minutes=60):
    """Write deck as folder/name.spice, run ngspice in batch, return (log text, cpu seconds).

    The line's bias has single points where gmin stepping alone finds no operating point
    (band 1 at v_lo - 10 mV at tt) and others where the plain Newton start fails (band 3
    at 0.325 V at fast), so a deck that starts with gmin stepping and fails its operating
    point is run once more with the plain start, its first log kept as name.first.log.

    A transient that stops with its time step too small is run once more with the truncation
    error tolerance at 1 (trapezoidal still), its first log kept as name.stuck.log. On the drawn
    line, bench model's running line at slow stopped so at a reference fall.
    """
    try:
        return _run_started(deck, folder, name, minutes)
    except SimulationError as problem:
        if TIGHT_STEPS in deck or "\n.control" not in deck or not TRAN_STUCK.search(str(problem.log_text)):
            raise
        (Path(folder) / f"{name}.log").rename(Path(folder) / f"{name}.stuck.log")
        head, _, tail = deck.partition("\n.control")
        text, cpu = _run_started(f"{head}\n{TIGHT_STEPS}\n.control{tail}", folder, name, minutes)
        return text, cpu + problem.cpu


def _run_started(deck, folder, name, minutes):
    try:
        return _run_once(deck, folder, name, minutes)
    except SimulationError as problem:
        if GMIN_FIRST not in deck or not OP_FAILED.search(str(problem.log_text)):
            raise
        first = Path(folder) / f"{name}.log"
        first.rename(Path(folder) / f"{name}.first.log")
        text, cpu = _run_once(deck.replace(GMIN_FIRST, ".option "), folder, name, minutes)
        return text, cpu + problem.cpu


def _run_once(deck, folder, name, minutes):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.spice"
    log = folder / f"{name}.log"
    path.write_text(deck)

    # ngspice's output goes to files and the process is reaped with wait4, so that each run's own
    # CPU is known even while other decks run from other threads of the bench.
    out, err = folder / f"{name}.stdout", folder / f"{name}.stderr"
    try:
        with open(out, "w") as stdout, open(err, "w") as stderr:
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=stdout, stderr=stderr,
                                       stdin=subprocess.DEVNULL)
    except OSError as problem:
        raise SimulationError(f"{name}: ngspice did not start ({problem})") from None
    killed = []
    timer = threading.Timer(minutes * 60, lambda: (killed.append(True), process.kill()))
    timer.start()
    try:
        _, status, usage = os.wait4(process.pid, 0)
    finally:
        timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text = out.read_text(errors="replace")
    out.unlink()
    # An unterminated last line of stdout would hide an error at the start of stderr.
    if text and not text.endswith("\n"):
        text += "\n"
    text += err.read_text(errors="replace")
    err.unlink()
    text += f"* cpu of this ngspice run: {cpu:.1f} s\n"
    log.write_text(text)
    if killed:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes")
    if process.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {process.returncode}, see {log}", text, cpu)
    if found := ERROR.search(text):
        line = text[text.rfind("\n", 0, found.start()) + 1:].partition("\n")[0]
        raise SimulationError(f"{name}: ngspice said '{line.strip()}', see {log}", text, cpu)
    return text, cpu


def child_cpu(before, after=None):
    """CPU seconds of the child processes that finished between two os.times() readings."""
    after = os.times() if after is None else after
    return (after.children_user - before.children_user) + (after.children_system - before.children_system)


def bench_cpu():
    """CPU seconds of this process and every child that has finished, since the bench started."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def values(text, names):
    """The last value printed as 'name = number' for each name. A missing or non-finite one is an error."""
    printed = {key.lower(): word for key, word in VALUE.findall(text)}
    missing = [name for name in names if name.lower() not in printed]
    if missing:
        raise SimulationError(f"ngspice printed no value for {', '.join(missing)}")

    # A figure printed as INF or nan fails here rather than letting an earlier value of it stand.
    found = {}
    for name in names:
        word = printed[name.lower()]
        try:
            found[name] = float(word)
        except ValueError:
            raise SimulationError(f"ngspice printed '{word}' for {name}") from None
        if not math.isfinite(found[name]):
            raise SimulationError(f"ngspice printed '{word}' for {name}")
    return found


def header_and_netlist():
    """The model header and the cells' netlist that signoff hands a command bench."""
    try:
        return Path(os.environ["SIGNOFF_HEADER"]).read_text(), Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set; run this bench through signoff") from None
