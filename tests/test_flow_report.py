"""Tests of the controller flow report."""

import subprocess
import sys
from pathlib import Path

import pytest

from measure import flow_report

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CLEAN = (CASES / "flow_route_clean.log", CASES / "flow_route_clean.rpt")
SLOW = CASES / "flow_sta_slow.log"
FAST = CASES / "flow_sta_fast.log"


def summary(corners, route=CLEAN):
    return flow_report.summarise(*route, corners, ["rst_n"])


def test_clean_run():
    figures = summary({"slow": SLOW, "fast": FAST})
    assert figures["route_violations"] == 0
    assert figures["setup_slack_ns"] == pytest.approx(3.2075)
    assert figures["hold_slack_ns"] == pytest.approx(0.1993)
    assert figures["setup_slack_fast_ns"] == pytest.approx(4.6878)
    assert figures["hold_slack_slow_ns"] == pytest.approx(1.5658)


def test_last_route_iteration_counts():
    assert flow_report.route_violations(*CLEAN) == 0
    assert flow_report.route_violations(CASES / "flow_route_two.log", CASES / "flow_route_two.rpt") == 2


def test_route_and_antenna_violations_add():
    route = (CASES / "flow_route_two.log", CASES / "flow_route_two.rpt")
    figures = summary({"slow": CASES / "flow_sta_antenna.log", "fast": FAST}, route)
    assert figures["drc_violations"] == 2
    assert figures["antenna_violations"] == 1
    assert figures["route_violations"] == 3


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_in_either_order(order):
    logs = {"slow": SLOW, "fast": FAST}
    figures = summary({name: logs[name] for name in order})
    assert figures["setup_slack_ns"] == pytest.approx(3.2075)
    assert figures["hold_slack_ns"] == pytest.approx(0.1993)


@pytest.mark.parametrize("order", [("antenna", "clean"), ("clean", "antenna")])
def test_antenna_worst_in_either_order(order):
    logs = {"antenna": CASES / "flow_sta_antenna.log", "clean": FAST}
    assert summary({name: logs[name] for name in order})["antenna_violations"] == 1


@pytest.mark.parametrize("route", [
    (CASES / "no_such_route.log", CASES / "flow_route_clean.rpt"),
    (CASES / "flow_route_clean.log", CASES / "no_such_drc.rpt"),
    (CASES / "flow_route_unfinished.log", CASES / "flow_route_clean.rpt"),
    (CASES / "flow_route_clean.log", CASES / "flow_route_two.rpt"),
])
def test_bad_route_reports_fail(route):
    with pytest.raises(ValueError):
        summary({"slow": SLOW, "fast": FAST}, route)


@pytest.mark.parametrize("name", [
    "no_such_timing.log",
    "flow_sta_no_paths.log",
    "flow_sta_garbled.log",
    "flow_sta_unconstrained.log",
    "flow_sta_comp_free.log",
    "flow_route_clean.log",
])
def test_bad_timing_reports_fail(name):
    with pytest.raises(ValueError):
        summary({"slow": CASES / name, "fast": FAST})


def test_no_corner_fails():
    with pytest.raises(ValueError):
        summary({})


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "measure.flow_report", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_prints_figures():
    result = run("--route-log", str(CLEAN[0]), "--drc-report", str(CLEAN[1]),
                 "--corner", f"slow={SLOW}", "--corner", f"fast={FAST}", "--asynchronous", "rst_n")
    assert result.returncode == 0, result.stderr
    assert "route_violations = 0" in result.stdout.splitlines()
    assert "setup_slack_ns = 3.2075" in result.stdout.splitlines()
    assert "hold_slack_ns = 0.1993" in result.stdout.splitlines()


def test_command_fails_without_figures():
    result = run("--route-log", str(CLEAN[0]), "--drc-report", str(CLEAN[1]),
                 "--corner", f"slow={CASES / 'flow_sta_garbled.log'}", "--asynchronous", "rst_n")
    assert result.returncode != 0
    assert " = " not in result.stdout


MODE_LATCH = "merged$_DLATCH_N_"


def test_mode_latch_warnings_pass_when_named():
    figures = flow_report.summarise(*CLEAN, {"slow": CASES / "flow_sta_mode_latch.log", "fast": FAST},
                                    ["rst_n", "mode"], [MODE_LATCH])
    assert figures["setup_slack_slow_ns"] == pytest.approx(2.8884)
    assert figures["hold_slack_ns"] == pytest.approx(0.1993)


@pytest.mark.parametrize("asynchronous, latches", [
    (["rst_n", "mode"], []),
    (["rst_n"], [MODE_LATCH]),
    (["rst_n", "mode"], ["merged"]),
])
def test_mode_latch_warnings_fail_unless_named(asynchronous, latches):
    with pytest.raises(ValueError):
        flow_report.summarise(*CLEAN, {"slow": CASES / "flow_sta_mode_latch.log", "fast": FAST},
                              asynchronous, latches)


def test_other_unclocked_latch_fails():
    with pytest.raises(ValueError, match="cycle_reg"):
        flow_report.summarise(*CLEAN, {"slow": CASES / "flow_sta_other_latch.log", "fast": FAST},
                              ["rst_n", "mode"], [MODE_LATCH])
