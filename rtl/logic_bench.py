#!/usr/bin/env python3
"""Logic bench of the calibration controller"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
CASES = ROOT / "tests" / "cases"

BENCHES = {
    "tb_wlvm_maps": {
        "sources": ["wlvm_ctrl.sv", "wlvm_cosim.sv", "tb_wlvm_maps.sv"],
        "args": [f"+thresholds={CASES / 'maps_thresholds.hex'}", f"+expected={CASES / 'maps_expected.hex'}"],
        "figures": ["failures", "checks"],
        "printed": ["failures"],
    },
    "tb_wlvm_reset": {
        "sources": ["wlvm_ctrl.sv", "tb_wlvm_reset.sv"],
        "args": [],
        "figures": ["x_after_reset"],
        "printed": ["x_after_reset"],
    },
}

FIGURE_NAMES = sorted({name for bench in BENCHES.values() for name in bench["figures"]})


class BenchError(Exception):
    pass


def closing_figure(text, name):
    """The count on the one line 'name = N' of a bench's output."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if not lines:
        raise BenchError(f"no '{name} = N' line")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} '{name} =' lines")
    found = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not found:
        raise BenchError(f"garbled line: {lines[0]!r}")
    return int(found.group(1))


def read_figures(text, names):
    figures = {name: closing_figure(text, name) for name in names}
    if "checks" in figures and figures["checks"] == 0:
        raise BenchError("the bench made no checks")
    return figures


def run(command, cwd, log):
    print("running:", " ".join(str(part) for part in command), flush=True)
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write_text(output)
    return result.returncode, output


def run_bench(name, work):
    bench = BENCHES[name]
    image = work / f"{name}.vvp"
    sources = [str(RTL / source) for source in bench["sources"]]

    # Build and run
    status, output = run(["iverilog", "-g2012", "-Wall", "-s", name, "-o", str(image)] + sources,
                         work, work / f"{name}.build.log")
    if status != 0:
        print(output, end="")
        raise BenchError(f"{name} did not build (exit {status})")
    status, output = run(["vvp", "-N", str(image)] + bench["args"], work, work / f"{name}.log")

    # Echo the bench's own lines, leaving the figures to this script
    for line in output.splitlines():
        if not re.match(rf"\s*({'|'.join(FIGURE_NAMES)})\s*=", line):
            print(f"  {line}")
    if status != 0:
        raise BenchError(f"{name} stopped with exit {status}")
    return read_figures(output, bench["figures"])


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)

    figures = {}
    for name in BENCHES:
        try:
            figures[name] = run_bench(name, work)
        except (BenchError, OSError) as error:
            print(f"logic bench failed: {error}", flush=True)
            return 1
    print(f"tb_wlvm_maps made {figures['tb_wlvm_maps']['checks']} checks")

    for name, bench in BENCHES.items():
        for figure in bench["printed"]:
            print(f"{figure} = {figures[name][figure]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
