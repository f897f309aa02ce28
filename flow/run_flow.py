#!/usr/bin/env python3
# Stock flow run for wlvm_ctrl

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
PROJECT_DIR = FLOW_DIR.parent
PLATFORM = "ihp-sg13g2"
DESIGN = "wlvm_ctrl"

# Liberty and RC scale of each corner: max RC at slow, min RC at fast, 11 % from nominal
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.11),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.89),
}

# A slack this large means that no constrained path reached the report
SLACK_LIMIT_NS = 1000.0


class FlowError(Exception):
    pass


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def parse_timing(text, source="timing report"):
    checks = re.findall(r"^check_setup[ \t]+(\S+)[ \t]*$", text, re.MULTILINE)
    if checks != ["clean"]:
        raise FlowError(f"{source}: check_setup is not clean ({checks}), so some paths go untimed")
    figures = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        lines = re.findall(rf"^{name}[ \t]+(\S+)[ \t]*$", text, re.MULTILINE)
        if len(lines) != 1:
            raise FlowError(f"{source}: expected one {name} line, found {len(lines)}")
        try:
            value = float(lines[0])
        except ValueError:
            raise FlowError(f"{source}: unreadable {name} '{lines[0]}'") from None
        if not math.isfinite(value) or abs(value) >= SLACK_LIMIT_NS:
            raise FlowError(f"{source}: {name} {lines[0]} comes from no constrained path")
        figures[name] = value
    return figures


def parse_records(text, source):
    records = {}
    for name in ("die_area_um2", "core_area_um2", "cell_count", "electrical_violations"):
        found = re.findall(rf"^{name}[ \t]+([0-9.]+)[ \t]*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{source}: expected one {name} line, found {len(found)}")
        records[name] = float(found[0])
    return records


def worst_timing(per_corner):
    if not per_corner:
        raise FlowError("no corner was timed")
    return {
        name: min(figures[name] for figures in per_corner.values())
        for name in ("setup_slack_ns", "hold_slack_ns")
    }


def last_count(text, pattern, what):
    counts = re.findall(pattern, text, re.MULTILINE)
    if not counts:
        raise FlowError(f"the route log has no {what} count")
    return int(counts[-1])


def parse_violations(route_log, drc_report, antenna_report):
    drc = last_count(route_log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "DRC")
    antenna = last_count(route_log, r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna")

    # Check the marker file against the router's own count
    markers = len(re.findall(r"^violation type:", drc_report, re.MULTILINE))
    if markers != drc:
        raise FlowError(f"the router counted {drc} DRC violations but its report lists {markers}")
    if antenna and not antenna_report.strip():
        raise FlowError(f"the router found {antenna} antenna violations but its report is empty")
    return drc + antenna


def run(command, log, env, cwd):
    print(f"flow: {' '.join(str(part) for part in command)}", flush=True)
    with open(log, "w") as out:
        process = subprocess.Popen(command, cwd=cwd, env=env, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            out.write(line)
            if line.startswith("Running ") or "Error" in line:
                print(f"flow:   {line.rstrip()}", flush=True)
        process.wait()
    if process.returncode != 0:
        raise FlowError(f"{command[0]} exited with {process.returncode}, see {log}")


def run_flow(work, cores):
    env = dict(os.environ)
    env.update({"TMPDIR": "/tmp", "WORK_HOME": str(work), "NUM_CORES": str(cores)})
    flow_home = Path(env.get("FLOW_HOME", "/opt/orfs/flow"))
    platform_dir = flow_home / "platforms" / PLATFORM

    # Start from an empty work area
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder / PLATFORM / DESIGN, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    # Run the stock flow from RTL to GDS
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
         f"WORK_HOME={work}", f"NUM_CORES={cores}"], work / "flow.log", env, work)

    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")

    # Time the routed design one corner at a time
    per_corner = {}
    for corner, (liberty, rc_scale) in CORNERS.items():
        report = reports / f"timing_{corner}.rpt"
        report.unlink(missing_ok=True)
        env.update({
            "WLVM_CORNER": corner,
            "WLVM_LIB": str(platform_dir / "lib" / liberty),
            "WLVM_ODB": str(results / "6_final.odb"),
            "WLVM_SDC": str(FLOW_DIR / "constraint.sdc"),
            "WLVM_RCX_RULES": str(platform_dir / "IHP_rcx_patterns.rules"),
            "WLVM_RC_SCALE": str(rc_scale),
            "WLVM_SPEF": str(results / f"6_final_{corner}.spef"),
            "WLVM_REPORT": str(report),
        })
        run(["openroad", "-no_init", "-threads", "1", "-exit", str(FLOW_DIR / "timing.tcl")],
            logs / f"timing_{corner}.log", env, PROJECT_DIR)
        text = read_report(report)
        per_corner[corner] = parse_timing(text, report.name) | parse_records(text, report.name)

    violations = parse_violations(read_report(logs / "5_2_route.log"),
                                  read_report(reports / "5_route_drc.rpt"),
                                  read_report(reports / "drt_antennas.log"))
    return per_corner, violations


def main():
    parser = argparse.ArgumentParser(description="wlvm_ctrl through the stock OpenROAD flow")
    default_work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if "SIGNOFF_DIR" in os.environ \
        else PROJECT_DIR / "build" / "flow"
    parser.add_argument("--work", type=Path, default=default_work, help="flow work area")
    parser.add_argument("--cores", type=int, default=2, choices=(1, 2), help="flow threads")
    args = parser.parse_args()

    start = time.monotonic()
    try:
        per_corner, violations = run_flow(args.work.resolve(), args.cores)
    except FlowError as error:
        print(f"flow: FAILED: {error}", file=sys.stderr)
        return 1
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    # Print the figures, then the records
    worst = worst_timing(per_corner)
    print(f"setup_slack_ns = {worst['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {worst['hold_slack_ns']:.4f}")
    print(f"violations = {violations}")
    for corner, figures in per_corner.items():
        print(f"setup_slack_{corner}_ns = {figures['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures['hold_slack_ns']:.4f}")
        print(f"electrical_violations_{corner} = {int(figures['electrical_violations'])}")
    layout = per_corner["slow"]
    print(f"die_area_um2 = {layout['die_area_um2']:.1f}")
    print(f"core_area_um2 = {layout['core_area_um2']:.1f}")
    print(f"cell_count = {int(layout['cell_count'])}")
    print(f"wall_time_s = {wall:.1f}")
    print(f"cpu_time_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
