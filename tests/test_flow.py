"""Checks of the report parsing in flow/run_flow.py.

The excerpts in tests/cases/flow_* were typed from a routed run's reports and cut down. The slow
report holds the worst setup slack (0.1826 ns) and the fast one the worst hold slack (0.1004 ns).
"""
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def load_flow():
    spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules["run_flow"] = module
    spec.loader.exec_module(module)
    return module


flow = load_flow()


def timing(case):
    print(f"parsing {case}")
    return flow.parse_timing(flow.read_report(CASES / case), case)


def violations(log, drc=None, antennas=None):
    print(f"parsing {log} with {drc} and {antennas}")
    drc_text = flow.read_report(CASES / drc) if drc else ""
    antenna_text = flow.read_report(CASES / antennas) if antennas else ""
    return flow.parse_violations(flow.read_report(CASES / log), drc_text, antenna_text)


def test_known_slack():
    figures = timing("flow_timing_slow.rpt")
    assert figures["setup_slack_ns"] == pytest.approx(0.1826, abs=1e-6)
    assert figures["hold_slack_ns"] == pytest.approx(0.5484, abs=1e-6)


def test_negative_slack_keeps_its_sign():
    figures = timing("flow_timing_negative.rpt")
    assert figures["setup_slack_ns"] == pytest.approx(-0.2150, abs=1e-6)
    assert figures["hold_slack_ns"] == pytest.approx(0.0420, abs=1e-6)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_both_orders(order):
    reports = {"slow": "flow_timing_slow.rpt", "fast": "flow_timing_fast.rpt"}
    worst = flow.worst_timing({corner: timing(reports[corner]) for corner in order})
    assert worst["setup_slack_ns"] == pytest.approx(0.1826, abs=1e-6)
    assert worst["hold_slack_ns"] == pytest.approx(0.1004, abs=1e-6)


@pytest.mark.parametrize("order", [("slow", "negative"), ("negative", "slow")])
def test_worst_takes_the_negative(order):
    reports = {"slow": "flow_timing_slow.rpt", "negative": "flow_timing_negative.rpt"}
    worst = flow.worst_timing({corner: timing(reports[corner]) for corner in order})
    assert worst["setup_slack_ns"] == pytest.approx(-0.2150, abs=1e-6)
    assert worst["hold_slack_ns"] == pytest.approx(0.0420, abs=1e-6)


def test_records():
    records = flow.parse_records(flow.read_report(CASES / "flow_timing_slow.rpt"), "slow")
    assert records == {"die_area_um2": 25909.7, "core_area_um2": 15153.9, "cell_count": 512,
                       "electrical_violations": 0}


@pytest.mark.parametrize("case", ["flow_timing_garbled.rpt", "flow_timing_truncated.rpt",
                                  "flow_timing_unconstrained.rpt", "flow_timing_unclocked.rpt",
                                  "flow_timing_missing.rpt"])
def test_bad_timing_report_fails(case):
    with pytest.raises(flow.FlowError):
        timing(case)


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_timing({})


def test_clean_route():
    assert violations("flow_route_clean.log") == 0


def test_dirty_route_counts_drc_and_antennas():
    assert violations("flow_route_dirty.log", "flow_route_drc.rpt", "flow_route_antennas.log") == 3


def test_drc_count_must_match_its_report():
    with pytest.raises(flow.FlowError):
        violations("flow_route_dirty.log", None, "flow_route_antennas.log")
    with pytest.raises(flow.FlowError):
        violations("flow_route_clean.log", "flow_route_drc.rpt")


def test_antenna_count_needs_its_report():
    with pytest.raises(flow.FlowError):
        violations("flow_route_dirty.log", "flow_route_drc.rpt", None)


@pytest.mark.parametrize("log", ["flow_route_truncated.log", "flow_route_missing.log"])
def test_bad_route_log_fails(log):
    with pytest.raises(flow.FlowError):
        violations(log)
