import os
import re
import time

import pytest

from weave import spice
from weave.spice import SimulationError

DIVIDER = """* divider
v1 in 0 1.2
r1 in out 1k
r2 out 0 3k
.control
set num_threads=1
op
let vout = v(out)
echo "vout = $&vout"
let vout = 2 * vout
print vout
{extra}
.endc
.end
"""


def fake_ngspice(tmp_path, monkeypatch, body):
    """Put a shell script named ngspice first on PATH."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


# real ngspice, plain elements only

def test_run_divider(tmp_path):
    text, cpu = spice.run(DIVIDER.format(extra=""), tmp_path / "runs", "divider")
    assert spice.values(text, ["vout"]) == {"vout": 1.8}
    assert (tmp_path / "runs" / "divider.spice").read_text() == DIVIDER.format(extra="")
    assert (tmp_path / "runs" / "divider.log").read_text() == text
    assert cpu >= 0


def test_run_error_with_zero_exit(tmp_path):
    # ngspice exits 0 after a control-section error
    with pytest.raises(SimulationError, match="no such variable"):
        spice.run(DIVIDER.format(extra='echo "vout = $&nowhere"'), tmp_path, "divider")


def test_run_failed_measure(tmp_path):
    deck = DIVIDER.format(extra="tran 1n 10n\nmeas tran late when v(out)=5 rise=1")
    with pytest.raises(SimulationError, match="failed!"):
        spice.run(deck, tmp_path, "divider")


# fake ngspice

def test_run_calls_batch_mode_in_folder(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, '[ "$1" = -b ] && [ "$2" = deck.spice ] || exit 9\ncat "$2"')
    text, _ = spice.run("* deck\nvout = 0.25\n", tmp_path / "runs", "deck")
    assert spice.values(text, ["vout"]) == {"vout": 0.25}


def test_run_cpu_seconds(tmp_path, monkeypatch):
    # a one-byte copy burns both user and system time
    fake_ngspice(tmp_path, monkeypatch, "dd if=/dev/zero of=/dev/null bs=1 count=1000000 2>/dev/null")

    # The first run leaves earlier children's time on the clock, which the second must not count.
    spice.run(DIVIDER.format(extra=""), tmp_path, "divider")
    before = os.times()
    _, cpu = spice.run(DIVIDER.format(extra=""), tmp_path, "divider")
    after = os.times()
    user = after.children_user - before.children_user
    system = after.children_system - before.children_system
    assert user > 0.02 and system > 0.02
    # wait4 reads the child's own rusage, os.times counts whole clock ticks
    assert cpu == pytest.approx(user + system, abs=0.02)
    assert f"cpu of this ngspice run: {cpu:.1f} s" in (tmp_path / "divider.log").read_text()


def test_bench_cpu_counts_own_and_children(monkeypatch):
    fields = os.times_result((1.0, 2.0, 4.0, 8.0, 100.0))
    monkeypatch.setattr(spice.os, "times", lambda: fields)
    assert spice.bench_cpu() == 15.0


@pytest.mark.parametrize("body, reason", [
    ("echo 'vout = 0.9'\nexit 3", "exited 3"),
    ("echo 'vout = 0.9'\nkill -SEGV $$", "exited -11"),
])
def test_run_nonzero_exit(tmp_path, monkeypatch, body, reason):
    fake_ngspice(tmp_path, monkeypatch, body)
    with pytest.raises(SimulationError, match=reason):
        spice.run(DIVIDER.format(extra=""), tmp_path, "divider")
    assert "vout = 0.9" in (tmp_path / "divider.log").read_text()


@pytest.mark.parametrize("line", [
    "Error: no such vector as v(nonexist).",
    "Error: unknown subckt: x1 out 0 nosuch",
    " meas tran vx find v(nonexist) at=5n failed!",
    'doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1.25e-20: trouble with node "out"',
    "tran simulation(s) aborted",
    "could not find a valid modelname",
])
@pytest.mark.parametrize("stream", ["", " >&2"])
def test_run_error_line(tmp_path, monkeypatch, line, stream):
    said = tmp_path / "said.txt"
    said.write_text(f"Circuit: * divider\n{line}\nvout = 0.9\n")
    fake_ngspice(tmp_path, monkeypatch, f"cat '{said}'{stream}")
    with pytest.raises(SimulationError, match=re.escape(f"ngspice said '{line.strip()}'")):
        spice.run(DIVIDER.format(extra=""), tmp_path, "divider")


def test_run_error_after_unterminated_line(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "printf 'vout = 0.9'\necho 'Error: &x: no such variable.' >&2")
    with pytest.raises(SimulationError, match="no such variable"):
        spice.run(DIVIDER.format(extra=""), tmp_path, "divider")


def test_run_time_out(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "exec sleep 30")
    start = time.monotonic()
    with pytest.raises(SimulationError, match="ran past"):
        spice.run(DIVIDER.format(extra=""), tmp_path, "divider", minutes=0.005)
    assert time.monotonic() - start < 20


@pytest.mark.parametrize("minutes, seconds", [({}, 3600), ({"minutes": 85}, 5100)])
def test_run_time_limit(tmp_path, monkeypatch, minutes, seconds):
    limits = []
    real = spice.threading.Timer

    def spy(interval, action):
        limits.append(interval)
        return real(interval, action)

    fake_ngspice(tmp_path, monkeypatch, "exit 0")
    monkeypatch.setattr(spice.threading, "Timer", spy)
    spice.run(DIVIDER.format(extra=""), tmp_path, "divider", **minutes)
    assert limits == [seconds]


def test_run_missing_output(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "exit 0")
    text, _ = spice.run(DIVIDER.format(extra=""), tmp_path, "divider")
    with pytest.raises(SimulationError, match="no value for vout"):
        spice.values(text, ["vout"])


def test_run_without_ngspice(tmp_path, monkeypatch):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(SimulationError, match="did not start"):
        spice.run(DIVIDER.format(extra=""), tmp_path, "divider")


# printed values

def test_values_exact():
    text = "a = -1.5E-09\nb = +2.5e+03\n  c=7  \nd = .5e-1\ne = -0.000125\n"
    assert spice.values(text, ["a", "b", "c", "d", "e"]) == {"a": -1.5e-9, "b": 2.5e3, "c": 7.0, "d": 0.05, "e": -1.25e-4}


def test_values_last_printed():
    assert spice.values("delay0 = 1e-9\ndelay1 = 3e-9\ndelay0 = 2e-9\n", ["delay0"]) == {"delay0": 2e-9}


def test_values_case():
    assert spice.values("VOUT = 0.5\n", ["vout"]) == {"vout": 0.5}
    assert spice.values("vout = 0.5\n", ["VOut"]) == {"VOut": 0.5}


def test_values_ignores_other_lines():
    text = "vout = 0.5 V\nversion = 45.2.1\nnote: vout = 3\nvout = 0.75\n"
    assert spice.values(text, ["vout"]) == {"vout": 0.75}


@pytest.mark.parametrize("text", ["", "vin = 1\n", "vout\n", "vout = 0.5 V\n", "vout: 0.5\n"])
def test_values_missing(text):
    with pytest.raises(SimulationError, match="no value for vout"):
        spice.values(text, ["vout"])


def test_values_names_every_missing_one():
    with pytest.raises(SimulationError, match="i_up, i_dn"):
        spice.values("i_quiet = 1e-9\n", ["i_quiet", "i_up", "i_dn"])


@pytest.mark.parametrize("word", ["INF", "-inf", "nan", "1e999", "1.2.3", "-", "e"])
def test_values_garbled(word):
    with pytest.raises(SimulationError, match="printed"):
        spice.values(f"vout = 0.5\nvout = {word}\n", ["vout"])


# bench inputs from signoff

def test_header_and_netlist(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text(".lib tt\n")
    (tmp_path / "netlist.spice").write_text(".subckt line\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    assert spice.header_and_netlist() == (".lib tt\n", ".subckt line\n")


@pytest.mark.parametrize("unset", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_header_and_netlist_outside_signoff(tmp_path, monkeypatch, unset):
    (tmp_path / "file.spice").write_text("* file\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "file.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "file.spice"))
    monkeypatch.delenv(unset)
    with pytest.raises(SimulationError, match=unset):
        spice.header_and_netlist()


# operating point retried with the plain start

GMIN_DECK = DIVIDER.replace("r2 out 0 3k\n", "r2 out 0 3k\n.option noopiter rshunt=1e12\n")
OP_FAILURE = "echo 'Error: Transient op failed, timestep too small'"


def test_run_retries_failed_op_without_noopiter(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, f"if grep -q noopiter \"$2\"; then {OP_FAILURE}; else echo 'vout = 0.9'; fi")
    text, _ = spice.run(GMIN_DECK.format(extra=""), tmp_path, "divider")
    assert spice.values(text, ["vout"]) == {"vout": 0.9}
    assert "op failed" in (tmp_path / "divider.first.log").read_text()
    assert ".option rshunt=1e12" in (tmp_path / "divider.spice").read_text()


def test_run_op_failing_both_ways(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, OP_FAILURE)
    with pytest.raises(SimulationError, match="op failed"):
        spice.run(GMIN_DECK.format(extra=""), tmp_path, "divider")
    assert (tmp_path / "divider.first.log").exists()


def test_run_no_retry_without_noopiter(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, f"echo run >> {tmp_path}/calls\n{OP_FAILURE}")
    with pytest.raises(SimulationError, match="op failed"):
        spice.run(DIVIDER.format(extra=""), tmp_path, "divider")
    assert (tmp_path / "calls").read_text() == "run\n"


def test_run_no_retry_on_other_errors(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, f"echo run >> {tmp_path}/calls\necho 'Error: no such vector v(x)'")
    with pytest.raises(SimulationError, match="no such vector"):
        spice.run(GMIN_DECK.format(extra=""), tmp_path, "divider")
    assert (tmp_path / "calls").read_text() == "run\n"


# transient stuck on its time step, retried with a tighter truncation error

STUCK = "echo 'doAnalyses: TRAN:  Timestep too small; time = 1.915e-07, timestep = 2.5e-23'"


def test_run_retries_a_stuck_transient_with_trtol(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, f"if grep -q trtol \"$2\"; then echo 'vout = 0.9'; else {STUCK}; fi")
    text, _ = spice.run(DIVIDER.format(extra=""), tmp_path, "divider")
    assert spice.values(text, ["vout"]) == {"vout": 0.9}
    assert "Timestep too small" in (tmp_path / "divider.stuck.log").read_text()
    written = (tmp_path / "divider.spice").read_text()
    assert written.index(".option trtol=1") < written.index(".control")


def test_run_stuck_both_ways(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, f"echo run >> {tmp_path}/calls\n{STUCK}")
    with pytest.raises(SimulationError, match="Timestep too small"):
        spice.run(DIVIDER.format(extra=""), tmp_path, "divider")
    assert (tmp_path / "calls").read_text() == "run\nrun\n"


def test_run_op_failure_is_no_stuck_transient(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, f"echo run >> {tmp_path}/calls\n{OP_FAILURE}")
    with pytest.raises(SimulationError, match="op failed"):
        spice.run(DIVIDER.format(extra=""), tmp_path, "divider")
    assert (tmp_path / "calls").read_text() == "run\n"
