"""Mutation pass over the code that assembles the row figures: run with python3 scripts/mutate_rows.py [NAME ...]."""

import shutil
import sys
import tempfile
from pathlib import Path

from mutate import SKIP, run_tests

ROOT = Path(__file__).resolve().parents[1]
TIMEOUT = 300

# name, file, original text, mutated text, test files that must catch it
MUTANTS = [
    ("dj_window_past_step", "weave/loop_bench.py", "locked_ph0 = ph0[LOCKED_FIRST:LOCKED_LAST + 1]", "locked_ph0 = ph0[LOCKED_FIRST:LOCKED_LAST + 3]", "tests/test_loop_bench.py"),
    ("dj_window_constant", "weave/loop_bench.py", '"ci": (13, 1, 6, 2, 5, "lock")', '"ci": (13, 1, 6, 2, 7, "lock")', "tests/test_loop_bench.py"),
    ("dj_window_one_more", "weave/loop_bench.py", "locked_ph0 = ph0[LOCKED_FIRST:LOCKED_LAST + 1]", "locked_ph0 = ph0[LOCKED_FIRST:LOCKED_LAST + 2]", "tests/test_loop_bench.py"),
    ("dj_window_one_less", "weave/loop_bench.py", "locked_ph0 = ph0[LOCKED_FIRST:LOCKED_LAST + 1]", "locked_ph0 = ph0[LOCKED_FIRST + 1:LOCKED_LAST + 1]", "tests/test_loop_bench.py"),
    ("count_against_eleven", "weave/loop_bench.py", '"transistor_count_ok": bool(numpy.all(counts == 12))', '"transistor_count_ok": bool(numpy.all(counts >= 12))', "tests/test_loop_bench.py"),
    ("dj_window_one_early", "weave/loop_bench.py", "locked_ph0 = ph0[LOCKED_FIRST:LOCKED_LAST + 1]", "locked_ph0 = ph0[LOCKED_FIRST - 1:LOCKED_LAST + 1]", "tests/test_loop_bench.py"),
    ("dj_grid_t6", "weave/loop_bench.py", "edges_in(rises, start, stop), PERIOD / 12)", "edges_in(rises, start, stop), PERIOD / 6)", "tests/test_loop_bench.py"),
    ("agreement_other_divisor", "weave/loop_bench.py", "abs(transistor - modelled) / modelled)", "abs(transistor - modelled) / transistor)", "tests/test_loop_bench.py"),
    ("agreement_halved", "weave/loop_bench.py", "float(100 * abs(transistor - modelled)", "float(50 * abs(transistor - modelled)", "tests/test_loop_bench.py"),
    ("settling_difference_model_scale", "weave/loop_bench.py", "scale = numpy.sqrt(numpy.mean(settled ** 2))", "scale = numpy.sqrt(numpy.mean(model ** 2))", "tests/test_loop_bench.py"),
    ("settling_difference_halved", "weave/loop_bench.py", "return float(numpy.sqrt(numpy.mean((settled - model) ** 2)) / scale)", "return float(0.5 * numpy.sqrt(numpy.mean((settled - model) ** 2)) / scale)", "tests/test_loop_bench.py"),
    ("sequence_top_share_halved", "weave/loop_bench.py", "return float(numpy.max(numpy.abs(settled - model)) / step)", "return float(0.5 * numpy.max(numpy.abs(settled - model)) / step)", "tests/test_loop_bench.py"),
    ("agreement_wired_swapped", "weave/loop_bench.py", '"settle_error_pct": 100 * settling_difference(transistor, modelled, step_index)', '"settle_error_pct": 100 * settling_difference(modelled, transistor, step_index)', "tests/test_loop_bench.py"),
    ("bias_misfit_halved", "weave/blocks.py", '"misfit": float(abs(excess[0]))', '"misfit": float(0.5 * abs(excess[0]))', "tests/test_loop_bench.py tests/test_blocks.py"),
    ("bw_min_extreme_max", "weave/model_bench.py", "return float(values.min()), float(values.max())", "return float(values.max()), float(values.max())", "tests/test_model.py"),
    ("bw_min_wired_swapped", "weave/model_bench.py", 'found["bw_min_pct"], found["bw_max_pct"] = bandwidth_extremes(widths)', 'found["bw_max_pct"], found["bw_min_pct"] = bandwidth_extremes(widths)', "tests/test_model.py"),
    ("fmin_band3", "weave/line.py", 'figures["fmin_mhz"] = bands["fmin"][0] / 1e6', 'figures["fmin_mhz"] = bands["fmin"][3] / 1e6', "tests/test_line.py"),
    ("fmax_band0", "weave/line.py", 'figures["fmax_mhz"] = bands["fmax"][-1] / 1e6', 'figures["fmax_mhz"] = bands["fmax"][0] / 1e6', "tests/test_line.py"),
    ("fmin_inward_band3", "weave/line.py", 'figures["fmin_inward_mhz"] = inward["fmin"][0] / 1e6', 'figures["fmin_inward_mhz"] = inward["fmin"][3] / 1e6', "tests/test_line.py"),
    ("count_one_edge_loose", "weave/loop_bench.py", '"transistor_count_ok": bool(numpy.all(counts == 12))', '"transistor_count_ok": bool(numpy.all(abs(counts - 12) <= 1))', "tests/test_loop_bench.py"),
    ("early_flag_dropped", "weave/loop_bench.py", "bool(numpy.all(early < level) and numpy.all(late < level))", "bool(numpy.all(late < level))", "tests/test_loop_bench.py"),
    ("late_flag_dropped", "weave/loop_bench.py", "bool(numpy.all(early < level) and numpy.all(late < level))", "bool(numpy.all(early < level))", "tests/test_loop_bench.py"),
    ("locked_any", "weave/loop_bench.py", "return int(all(bool(value) for value in checks.values()))", "return int(any(bool(value) for value in checks.values()))", "tests/test_loop_bench.py"),
    ("shorter_threshold_x10", "weave/window.py", "SHORTER_MIN = 0.005", "SHORTER_MIN = 0.05", "tests/test_window.py"),
    ("shorter_threshold_x2", "weave/window.py", "SHORTER_MIN = 0.005", "SHORTER_MIN = 0.01", "tests/test_window.py"),
    ("shorter_threshold_half", "weave/window.py", "SHORTER_MIN = 0.005", "SHORTER_MIN = 0.0025", "tests/test_window.py"),
    ("shorter_sign", "weave/window.py", '"shorter": int(change > SHORTER_MIN)', '"shorter": int(abs(change) > SHORTER_MIN)', "tests/test_window.py"),
    ("jitter_from_1mhz", "weave/model.py", "def rms_jitter(spectrum, sources=SOURCES, low=1e4, high=None):", "def rms_jitter(spectrum, sources=SOURCES, low=1e6, high=None):", "tests/test_model.py"),
    ("jitter_call_from_1mhz", "weave/model_bench.py", 'found["rj_ps"] = model.rms_jitter(spectrum) * 1e12', 'found["rj_ps"] = model.rms_jitter(spectrum, low=1e6) * 1e12', "tests/test_model.py"),
    ("power_max_as_min", "weave/line.py", 'figures["power_max_mw"] = 1e3 * float(numpy.max(powers))', 'figures["power_max_mw"] = 1e3 * float(numpy.min(powers))', "tests/test_line.py"),
    ("high_share_max", "weave/line.py", "return float(numpy.min(values))", "return float(numpy.max(values))", "tests/test_line.py"),
    ("forced_cases_swapped", "weave/window.py", 'FORCED = ("1p6", "2p0")', 'FORCED = ("0p9", "2p0")', "tests/test_window.py"),
    ("jitter_from_0", "weave/model.py", "def rms_jitter(spectrum, sources=SOURCES, low=1e4, high=None):", "def rms_jitter(spectrum, sources=SOURCES, low=0.0, high=None):", "tests/test_model.py"),
]


def run(tree, path, original, mutated, tests):
    """Verdict of one mutant, written into the scratch tree and taken out again."""
    target = tree / path
    text = target.read_text()
    if text.count(original) != 1:
        return f"original text found {text.count(original)} times"
    target.write_text(text.replace(original, mutated))
    try:
        outcome, detail = run_tests(tree, TIMEOUT, tests.split())
    finally:
        target.write_text(text)
    return {"failed": f"caught by {detail.removeprefix('FAILED ')}", "timeout": "caught by time-out", "passed": "SURVIVED"}.get(
        outcome, f"pytest broke ({detail})")


def main():
    wanted = set(sys.argv[1:])
    unknown = wanted - {mutant[0] for mutant in MUTANTS}
    if unknown:
        raise SystemExit(f"no mutant named {', '.join(sorted(unknown))}")
    chosen = [mutant for mutant in MUTANTS if not wanted or mutant[0] in wanted]
    misses = 0
    with tempfile.TemporaryDirectory() as scratch:
        tree = Path(scratch) / "tree"
        shutil.copytree(ROOT, tree, ignore=SKIP, symlinks=True)
        # Without a passing baseline every mutant would read as caught.
        files = sorted({name for mutant in chosen for name in mutant[4].split()})
        outcome, detail = run_tests(tree, TIMEOUT, files)
        if outcome != "passed":
            raise SystemExit(f"the unmutated tests do not pass ({outcome} {detail})")
        for name, path, original, mutated, tests in chosen:
            verdict = run(tree, path, original, mutated, tests)
            misses += not verdict.startswith("caught")
            print(f"{name}: {verdict}", flush=True)
    if misses:
        print(f"{misses} mutant(s) not caught")
    sys.exit(1 if misses else 0)


if __name__ == "__main__":
    main()
