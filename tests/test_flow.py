"""Checks of the report parsing in flow/run_flow.py.

The excerpts in tests/cases/flow_* were typed from a routed run's reports and cut down. The slow
report holds the worst setup slack (0.1826 ns) and the fast one the worst hold slack (0.1004 ns).
flow_clock_to_output.rpt holds the clock-to-output lines of a routed run's slow report.
"""
import importlib.util
import re
import shutil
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


def clock_to_output_text():
    return flow.read_report(CASES / "flow_clock_to_output.rpt")


def test_clock_to_output_known_answer():
    print("parsing flow_clock_to_output.rpt")
    delays = flow.parse_clock_to_output(clock_to_output_text(), "flow_clock_to_output.rpt")
    assert list(delays) == flow.OUTPUT_PORTS
    assert delays["row[0]"] == pytest.approx(1.3190, abs=1e-6)    # rise is the later edge
    assert delays["acc"] == pytest.approx(1.6410, abs=1e-6)       # fall is the later edge
    assert delays["row[2]"] == pytest.approx(1.8064, abs=1e-6)
    assert max(delays.values()) == pytest.approx(1.8064, abs=1e-6)


def test_clock_to_output_edges_in_both_orders():
    swapped = re.sub(r"^(clock_to_output \S+) (\S+) (\S+)$", r"\1 \3 \2", clock_to_output_text(),
                     flags=re.MULTILINE)
    assert swapped != clock_to_output_text()
    assert flow.parse_clock_to_output(swapped) == flow.parse_clock_to_output(clock_to_output_text())


@pytest.mark.parametrize("old, new", [
    ("clock_to_output acc 1.6210 1.6410", "clock_to_output acc none 1.6410"),     # no path on one edge
    ("clock_to_output acc 1.6210 1.6410", "clock_to_output acc 1.6210"),          # cut off
    ("clock_to_output acc 1.6210 1.6410", "clock_to_output acc 1.62x0 1.6410"),
    ("clock_to_output acc 1.6210 1.6410", "clock_to_output acc -1.6210 1.6410"),
    ("clock_to_output acc 1.6210 1.6410", "clock_to_output acc 1.6210 nan"),
    ("clock_to_output acc 1.6210 1.6410", "clock_to_output acc 1.6210 16.410"),   # beyond the period
    ("clock_to_output acc 1.6210 1.6410\n", ""),                                  # port missing
    ("clock_to_output acc 1.6210 1.6410", "clock_to_output acc 1.6210 1.6410\nclock_to_output acc 1.6 1.6"),
    ("clock_to_output acc 1.6210 1.6410", "clock_to_output tog 1.6210 1.6410"),   # unknown port
])
def test_bad_clock_to_output_fails(old, new):
    text = clock_to_output_text()
    assert text.count(old) == 1
    with pytest.raises(flow.FlowError):
        flow.parse_clock_to_output(text.replace(old, new))


def test_no_clock_to_output_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_clock_to_output(flow.read_report(CASES / "flow_timing_slow.rpt"))


def test_delay_file_round_trip():
    delays = flow.parse_clock_to_output(clock_to_output_text())
    text = flow.delays_text(delays, "0123456789abcdef")
    print(text)
    assert text.splitlines()[0].startswith("# Generated by flow/run_flow.py")
    assert "acc 1.641\n" in text and "row[0] 1.319\n" in text
    digest, read = flow.read_delays(text)
    assert digest == "0123456789abcdef"
    assert read == {name: round(value, 3) for name, value in delays.items()}


@pytest.mark.parametrize("edit", ["header", "missing", "repeated", "garbled", "empty"])
def test_bad_delay_file_fails(edit):
    lines = flow.delays_text(flow.parse_clock_to_output(clock_to_output_text()), "0123456789abcdef").splitlines()
    if edit == "header":
        lines = lines[1:]
    elif edit == "missing":
        lines = [line for line in lines if not line.startswith("wr ")]
    elif edit == "repeated":
        lines.append(lines[-1])
    elif edit == "garbled":
        lines = [line.replace("acc 1.641", "acc 1,641") for line in lines]
    else:
        lines = []
    with pytest.raises(flow.FlowError):
        flow.read_delays("\n".join(lines) + "\n")


def test_digest_follows_every_input(tmp_path):
    for name in flow.FLOW_INPUTS:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    assert flow.inputs_digest(tmp_path) == flow.inputs_digest()
    for name in flow.FLOW_INPUTS:
        original = (tmp_path / name).read_bytes()
        (tmp_path / name).write_bytes(original + b"\n")
        assert flow.inputs_digest(tmp_path) != flow.inputs_digest(), name
        (tmp_path / name).write_bytes(original)
    (tmp_path / "flow" / "constraint.sdc").unlink()
    with pytest.raises(OSError):
        flow.inputs_digest(tmp_path)


def test_committed_delays_current():
    print(f"reading {flow.DELAY_FILE}")
    digest, delays = flow.read_delays(flow.DELAY_FILE.read_text(), flow.DELAY_FILE.name)
    assert digest == flow.inputs_digest(), "rerun flow/run_flow.py: its inputs changed since the delays were written"
    assert all(0.3 < value < 8.0 for value in delays.values())
