"""Tests of the logic bench's count reader and runner."""

import importlib.util
import sys
from pathlib import Path

import pytest

from measure import logic

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


def test_failing_bench_count():
    assert logic.read_run(case("logic_bench_failing.txt"), "bench_failures", "bench_checks") == (4781, 255311)


def test_counts_in_either_order():
    text = "bench_failures = 7\nbench_checks = 90\n"
    assert logic.read_run(text, "bench_failures", "bench_checks") == (7, 90)
    text = "bench_checks = 7\nbench_failures = 90\n"
    assert logic.read_run(text, "bench_failures", "bench_checks") == (90, 7)


def test_reset_counts():
    assert logic.read_run(case("logic_reset_clean.txt"), "reset_unknown_outputs", "reset_checks") == (0, 72)
    assert logic.read_run(case("logic_reset_unknown.txt"), "reset_unknown_outputs", "reset_checks") == (1, 72)


@pytest.mark.parametrize("name", ["logic_bench_garbled.txt", "logic_bench_missing.txt", "logic_bench_cut.txt"])
def test_bad_log_fails(name):
    with pytest.raises(ValueError):
        logic.read_run(case(name), "bench_failures", "bench_checks")


@pytest.mark.parametrize("text", [
    "bench_failures = 0\nbench_checks = 0\n",
    "bench_failures = -1\nbench_checks = 10\n",
    "bench_failures = 0\nbench_failures = 0\nbench_checks = 10\n",
    "bench_failures =\nbench_checks = 10\n",
])
def test_bad_count_fails(text):
    with pytest.raises(ValueError):
        logic.read_run(text, "bench_failures", "bench_checks")


def test_failed_step_stops_the_bench(tmp_path):
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "bench" / "logic.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    with pytest.raises(SystemExit) as stop:
        bench.run("crash", [sys.executable, "-c", "print('partial'); raise SystemExit(3)"], tmp_path)
    assert "exited with 3" in str(stop.value)
    assert (tmp_path / "crash.log").read_text() == "partial\n"
