"""Figures read from the flow's timing and routing logs."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def test_worst_slacks():
    print("timing log with setup and hold worst slack")
    setup, hold = flow_run.worst_slacks(flow_run.read_report(CASES / "flow_timing.txt"))
    assert setup == pytest.approx(0.6418)
    assert hold == pytest.approx(0.1760)


def test_last_violation_count():
    print("route log with three iterations")
    assert flow_run.route_violations(flow_run.read_report(CASES / "flow_route.txt")) == 3


@pytest.mark.parametrize("name", ["flow_timing_garbled.txt", "flow_timing_cut.txt", "flow_route.txt"])
def test_bad_timing_report_fails(name):
    print(f"timing from {name}")
    with pytest.raises(flow_run.FlowError):
        flow_run.worst_slacks(flow_run.read_report(CASES / name))


@pytest.mark.parametrize("name", ["flow_route_garbled.txt", "flow_route_cut.txt", "flow_timing.txt"])
def test_bad_route_log_fails(name):
    print(f"violations from {name}")
    with pytest.raises(flow_run.FlowError):
        flow_run.route_violations(flow_run.read_report(CASES / name))


def test_missing_report_fails(tmp_path):
    print("report that was never written")
    with pytest.raises(flow_run.FlowError):
        flow_run.read_report(tmp_path / "flow_absent.txt")
    empty = tmp_path / "empty.log"
    empty.write_text("")
    with pytest.raises(flow_run.FlowError):
        flow_run.read_report(empty)
