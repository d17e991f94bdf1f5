"""dll_ctrl in Icarus through cocotb, closed around the phase-domain model."""

import json
import math
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "dll_ctrl.sv"
CASES = ROOT / "tests" / "logic"
MODEL_TT = ROOT / "tests" / "cases" / "model_tt.json"
MODEL_FAST = ROOT / "tests" / "cases" / "model_fast.json"
LOCK_LIMIT = 400


class ResultsError(RuntimeError):
    pass


class SimulationError(RuntimeError):
    pass


def build_folder(name):
    """A run folder under $SIGNOFF_DIR when signoff runs the bench, else under build/logic."""
    base = os.environ.get("SIGNOFF_DIR")
    folder = Path(base) / name if base else ROOT / "build" / "logic" / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def simulate(module, build, env):
    """Compile the RTL and run one cocotb module of tests/logic; returns the cocotb results file.

    Everything the simulator prints goes to build/sim.log, so the caller's stdout carries figures only.
    """
    from cocotb_tools.runner import get_results, get_runner

    build = Path(build).resolve()
    build.mkdir(parents=True, exist_ok=True)
    if str(CASES) not in sys.path:
        sys.path.insert(0, str(CASES))
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))

    runner = get_runner("icarus")
    results = build / "results.xml"
    try:
        runner.build(sources=[RTL], hdl_toplevel="dll_ctrl", build_dir=build, always=True,
                     timescale=("1ns", "1ps"), log_file=build / "compile.log")
        runner.test(test_module=module, hdl_toplevel="dll_ctrl", build_dir=build, test_dir=build,
                    results_xml=str(results), log_file=build / "sim.log",
                    extra_env={key: str(value) for key, value in env.items()})
    except (RuntimeError, OSError, SystemExit) as problem:
        raise SimulationError(f"{module}: Icarus did not run ({problem!r}), see {build}") from None

    try:
        get_results(results)
    except RuntimeError as problem:
        raise SimulationError(f"{module}: no cocotb results ({problem}), see {build}") from None
    return results


def child_cpu():
    """CPU seconds, user and system, of every finished child process (compiler and simulator)."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def read_records(path):
    """The JSON records that a cocotb module wrote, one a line."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: no results file")
    records = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
        except json.JSONDecodeError:
            raise ResultsError(f"{path}:{number}: not JSON") from None
        if not isinstance(record, dict):
            raise ResultsError(f"{path}:{number}: not a record")
        records.append(record)
    if not records:
        raise ResultsError(f"{path}: empty")
    return records


def tally(path):
    """Cases, failed checks, unknown output bits and known misses from a bench's record file.

    Every case writes a start record, one record per check and an end record. A
    check may carry a count of unknown output bits (unknown). A case that started
    and never ended crashed, and counts as one failure. A check marked known_miss
    is listed in signoff/pending: its failure is reported as a miss, and its pass
    as a failure, so that the list is kept true.
    Returns (cases, failed check names, unknown bits, missed check names).
    """
    started, ended, failed, unknown, missed = [], set(), [], 0, []
    for record in read_records(path):
        kind, case = record.get("kind"), record.get("case")
        if not isinstance(case, str) or not case:
            raise ResultsError(f"{path}: a record without its case")
        if kind == "start":
            if case in started:
                raise ResultsError(f"{path}: case {case} started twice")
            started.append(case)
        elif kind == "check":
            passed, bits = record.get("passed"), record.get("unknown", 0)
            if case not in started or case in ended or not isinstance(passed, bool):
                raise ResultsError(f"{path}: check of case {case} out of place or without a verdict")
            if not isinstance(bits, int) or isinstance(bits, bool) or bits < 0:
                raise ResultsError(f"{path}: check of case {case} with a bad unknown count")
            unknown += bits
            known_miss = record.get("known_miss", False)
            if not isinstance(known_miss, bool):
                raise ResultsError(f"{path}: check of case {case} with a bad known_miss mark")
            name = f"{case}: {record.get('check', '?')}"
            if known_miss and passed:
                failed.append(f"{name} (a known miss that now passes)")
            elif known_miss:
                missed.append(name)
            elif not passed:
                failed.append(name)
        elif kind == "end":
            if case not in started or case in ended:
                raise ResultsError(f"{path}: case {case} ended out of place")
            ended.add(case)
        else:
            raise ResultsError(f"{path}: unknown record kind {kind!r}")
    for case in started:
        if case not in ended:
            failed.append(f"{case}: did not finish")
    return len(started), failed, unknown, missed


def read_lock_results(path, expected):
    """(fref, offset_lo, offset_hi, cycles) for each run; cycles is None where LOCKED never came."""
    rows = []
    for record in read_records(path):
        try:
            fref, low, high = (float(record[key]) for key in ("fref", "offset_lo", "offset_hi"))
            cycles = record["cycles"]
        except (KeyError, TypeError, ValueError):
            raise ResultsError(f"{path}: a lock record without fref, offsets or cycles") from None
        if not all(math.isfinite(value) for value in (fref, low, high)) or fref <= 0:
            raise ResultsError(f"{path}: a lock record with a bad fref or offset")
        if cycles is not None and (not isinstance(cycles, int) or isinstance(cycles, bool) or cycles <= 0):
            raise ResultsError(f"{path}: a lock record with a bad cycle count")
        rows.append((fref, low, high, cycles))
    if len(rows) != expected:
        raise ResultsError(f"{path}: {len(rows)} lock records against {expected} runs")
    return rows


def lock_cycles(params_path, frefs_hz, offsets_v, build):
    """Cycles from reset to LOCKED with the RTL closed around the model.

    params_path is a weave.model Params file. Every reference frequency in frefs_hz
    is run with every (offset_lo, offset_hi) pair in offsets_v, the comparator
    threshold offsets in V, each from rst_n low with the model's default start.
    Cycles count ref_clk rises from the release of rst_n up to the first one at
    which the logic's state reads LOCKED. A run that has not locked within
    LOCK_LIMIT cycles gives None. build is the run folder (created if needed).

    Returns a list of (fref, offset_lo, offset_hi, cycles) in the order of the runs.
    Raises SimulationError if Icarus did not run and ResultsError for bad results.
    """
    if not Path(params_path).is_file():
        raise SimulationError(f"no model fit at {params_path}")
    build = Path(build)
    build.mkdir(parents=True, exist_ok=True)
    runs = [{"fref": float(fref), "offset_lo": float(low), "offset_hi": float(high)}
            for fref in frefs_hz for low, high in offsets_v]
    job = build / "lock_job.json"
    job.write_text(json.dumps({"params": str(Path(params_path).resolve()), "runs": runs,
                               "limit": LOCK_LIMIT}))
    records = build / "lock_results.jsonl"
    records.unlink(missing_ok=True)
    simulate("lock_cases", build, {"LOGIC_JOB": job.resolve(), "LOGIC_RECORDS": records.resolve()})
    return read_lock_results(records, len(runs))


def run_cases(module, name, params_path=MODEL_TT, fast_path=MODEL_FAST):
    """Run one bench module in its own run folder and tally its records; params_path None runs without the model.

    fast_path is the fast corner's fit, for the cases that need it.
    """
    build = build_folder(name)
    records = build / "records.jsonl"
    records.unlink(missing_ok=True)
    env = {"LOGIC_RECORDS": records.resolve()}
    if params_path is not None:
        for key, path in (("LOGIC_PARAMS", params_path), ("LOGIC_FAST_PARAMS", fast_path)):
            if not Path(path).is_file():
                raise SimulationError(f"no model fit at {path}")
            env[key] = Path(path).resolve()
    simulate(module, build, env)
    return tally(records)


def main(params_path=MODEL_TT):
    """Bench logic: prints cases, failures and the CPU time of Icarus; exits non-zero if the simulation did not run."""
    try:
        cases, failed, _, missed = run_cases("logic_cases", "logic", params_path)
    except (SimulationError, ResultsError) as problem:
        print(f"logic bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
    for check in failed:
        print(f"failed check: {check}", file=sys.stderr)
    for check in missed:
        print(f"known miss (signoff/pending): {check}", file=sys.stderr)
    print(f"cases = {cases}")
    print(f"failures = {len(failed)}")
    print(f"known_misses = {len(missed)}")
    print(f"cpu_s = {child_cpu():.3f}")


def reset_main():
    """Bench reset: prints unknown_outputs and the CPU time of Icarus.

    A reset case that did not finish is a bench that did not run.
    """
    try:
        cases, failed, unknown, _ = run_cases("reset_cases", "reset", params_path=None)
    except (SimulationError, ResultsError) as problem:
        print(f"reset bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
    crashed = [check for check in failed if check.endswith("did not finish")]
    if crashed or not cases:
        print(f"reset bench failed: {', '.join(crashed) or 'no case ran'}", file=sys.stderr)
        sys.exit(1)
    for check in failed:
        print(f"unknown outputs: {check}", file=sys.stderr)
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_s = {child_cpu():.3f}")
