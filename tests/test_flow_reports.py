# ----------------------------------------------------------------------------
# test_flow_reports.py   known answers for the flow bench's report readers
# ----------------------------------------------------------------------------

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
BENCH = ROOT / "benches" / "flow.py"


def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


reports = _load("flow_reports", ROOT / "tools" / "flow_reports.py")
bench   = _load("flow_bench", BENCH)


def case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Timing report of one corner
# ----------------------------------------------------------------------------

def test_corner_known_answer():
    assert reports.read_corner_timing(case("corner_slow.log")) == {"setup": 0.0976,
                                                                   "hold": 0.1963}


def test_corner_negative_slack_kept():
    slacks = reports.read_corner_timing(case("corner_negative.log"))
    assert slacks == {"setup": -0.2150, "hold": 0.0120}


@pytest.mark.parametrize("name", ["corner_unconstrained.log", "corner_unannotated.log",
                                  "corner_garbled.log", "corner_no_paths.log",
                                  "corner_no_hold.log", "corner_cut.log"])
def test_corner_unreadable_raises(name):
    with pytest.raises(reports.FlowReportError):
        reports.read_corner_timing(case(name))


def test_corner_empty_raises():
    with pytest.raises(reports.FlowReportError):
        reports.read_corner_timing("")


# ----------------------------------------------------------------------------
# Worst over corners
# ----------------------------------------------------------------------------
# Setup is worst at the slow corner and hold at the fast one in these cases,
# so each figure must come from a different corner, in either order.

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_over_corners_either_order(order):
    corners = {name: reports.read_corner_timing(case(f"corner_{name}.log")) for name in order}
    assert reports.worst_over_corners(corners) == {"setup": 0.0976, "hold": 0.0543}


def test_worst_over_no_corner_raises():
    with pytest.raises(reports.FlowReportError):
        reports.worst_over_corners({})


# ----------------------------------------------------------------------------
# Detailed routing log
# ----------------------------------------------------------------------------

def test_route_last_count_after_iterations():
    assert reports.read_route_violations(case("route_clean.log")) == 0


def test_route_violations_left():
    assert reports.read_route_violations(case("route_left.log")) == 3


@pytest.mark.parametrize("name", ["route_cut.log", "route_reroute_cut.log",
                                  "route_garbled.log", "route_empty.log"])
def test_route_unreadable_raises(name):
    with pytest.raises(reports.FlowReportError):
        reports.read_route_violations(case(name))


# ----------------------------------------------------------------------------
# Bench without its inputs
# ----------------------------------------------------------------------------

def test_missing_report_raises():
    with pytest.raises(bench.BenchError):
        bench.read_text(CASES / "no_such_report.log")


def test_bench_without_flow_prints_no_figure(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    environment["FLOW_HOME"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(BENCH), str(tmp_path / "work")],
                            capture_output=True, text=True, cwd=ROOT, env=environment)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "FLOW_HOME" in result.stderr
