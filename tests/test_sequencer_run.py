import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "sequencer_run.py")
CASES = os.path.join(ROOT, "tests", "cases", "sequencer")

spec = importlib.util.spec_from_file_location("sequencer_run", SCRIPT)
runner = importlib.util.module_from_spec(spec)
spec.loader.exec_module(runner)


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_counts_are_read_from_a_log():
    text = case("bench.log")
    assert runner.read_count(text, "cycles") == 2210
    assert runner.read_count(text, "mismatches") == 2
    assert runner.read_count(text, "failures") == 3


def test_failures_add_up_over_runs_and_unknowns_come_from_the_reset_test():
    logs = {"bench": case("bench.log"), "bench_other": case("bench_other.log"), "reset": case("reset.log")}
    assert runner.summarise(logs) == (3 + 5 + 1, 2)


def test_a_garbled_count_fails():
    with pytest.raises(runner.BenchError):
        runner.read_count(case("garbled.log"), "failures")


def test_a_missing_count_fails():
    with pytest.raises(runner.BenchError):
        runner.summarise({"bench": case("cut_off.log"), "reset": case("reset.log")})


def test_a_repeated_count_fails():
    with pytest.raises(runner.BenchError):
        runner.read_count(case("bench.log") + case("bench_other.log"), "failures")


def test_a_run_that_checked_nothing_fails():
    text = case("bench_other.log").replace("cycles = 1804", "cycles = 0")
    with pytest.raises(runner.BenchError):
        runner.summarise({"bench": text, "reset": case("reset.log")})


def test_a_simulation_without_finish_fails(tmp_path):
    with pytest.raises(runner.BenchError, match="before its end"):
        runner.simulate(str(tmp_path), "no_finish", os.path.join(CASES, "no_finish.sv"), "no_finish", {})


def test_a_compile_error_fails(tmp_path):
    with pytest.raises(runner.BenchError, match="iverilog exit"):
        runner.simulate(str(tmp_path), "syntax_error", os.path.join(CASES, "syntax_error.sv"), "syntax_error", {})
