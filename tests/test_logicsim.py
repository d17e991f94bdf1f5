import json
import subprocess
import sys
from pathlib import Path

import pytest

from weave import logicsim, model
from weave.logicsim import ResultsError, child_cpu, read_lock_results, tally

CASES = Path(__file__).parent / "cases"


# bench records
def test_tally_counts_cases_failures_and_unknown_bits():
    cases, failed, unknown, missed = tally(CASES / "logic_records_good.jsonl")
    assert cases == 2
    assert failed == ["lock_50mhz: D at T", "reset: inputs at X", "reset: inputs at 0"]
    assert unknown == 3
    assert missed == []


def test_known_misses_are_listed_apart_and_a_passing_one_fails():
    cases, failed, unknown, missed = tally(CASES / "logic_records_known_miss.jsonl")
    assert cases == 2
    assert missed == ["at_15mhz: ends in cal_fail"]
    assert failed == ["at_120mhz: ends in cal_fail (a known miss that now passes)", "at_120mhz: never locked"]
    assert unknown == 0


def test_a_case_that_never_ended_is_a_failure():
    cases, failed, unknown, _ = tally(CASES / "logic_records_crashed.jsonl")
    assert cases == 2
    assert failed == ["lock_25mhz: did not finish"]
    assert unknown == 0


def test_missing_records_fail(tmp_path):
    with pytest.raises(ResultsError, match="no results file"):
        tally(tmp_path / "records.jsonl")


@pytest.mark.parametrize("name", ["empty.txt", "logic_records_garbled.jsonl", "logic_records_no_verdict.jsonl",
                                  "logic_records_check_first.jsonl", "logic_records_bad_unknown.jsonl",
                                  "logic_lock_good.jsonl", "logic_records_bad_known_miss.jsonl"])
def test_garbled_records_fail(name):
    with pytest.raises(ResultsError):
        tally(CASES / name)


# lock runs for the model bench
def test_lock_results_in_run_order():
    rows = read_lock_results(CASES / "logic_lock_good.jsonl", 3)
    assert rows == [(25e6, 0.015, -0.015, 131), (50e6, 0.015, -0.015, 47), (25e6, -0.015, 0.015, None)]


def test_lock_results_must_cover_every_run():
    with pytest.raises(ResultsError, match="3 lock records against 4 runs"):
        read_lock_results(CASES / "logic_lock_good.jsonl", 4)


def test_missing_lock_results_fail(tmp_path):
    with pytest.raises(ResultsError):
        read_lock_results(tmp_path / "lock_results.jsonl", 1)


@pytest.mark.parametrize("name", ["empty.txt", "logic_lock_bad_cycles.jsonl", "logic_lock_no_fref.jsonl",
                                  "logic_lock_nan.jsonl", "logic_records_good.jsonl"])
def test_garbled_lock_results_fail(name):
    with pytest.raises(ResultsError):
        read_lock_results(CASES / name, 1)


# CPU time
def test_child_cpu_counts_a_finished_child():
    before = child_cpu()
    spin = "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass"
    subprocess.run([sys.executable, "-c", spin], check=True)
    used = child_cpu() - before
    assert 0.28 < used < 0.5


# fits the bench closes the RTL around
@pytest.mark.parametrize("path, corner", [(logicsim.MODEL_TT, "tt"), (logicsim.MODEL_FAST, "fast")])
def test_committed_fits_name_their_corner_and_generator(path, corner):
    fit = model.Params.load(path)
    assert fit.corner == corner
    assert json.loads(Path(path).read_text())["comment"].startswith("Generated file")


def test_bench_without_its_fast_fit_does_not_run(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(logicsim.SimulationError, match="no model fit"):
        logicsim.run_cases("logic_cases", "logic", fast_path=tmp_path / "model_fast.json")
