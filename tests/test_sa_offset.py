"""Checks of the bisection in benches/sa_offset.sp, run in ngspice without signoff."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "sa_offset.sp"
HEADER = ROOT / "tests" / "cases" / "sa_tt_header.sp"
CELLS = [ROOT / "cells" / "sense_amp.spice", ROOT / "cells" / "out_latch.spice"]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
FIGURE = re.compile(r"^offset_mv\s*=\s*(\S+)", re.MULTILINE)


def bench_body():
    lines = BENCH.read_text().splitlines()
    assert lines[0].startswith("*"), "the bench must begin with a title line"
    return lines[1:]


def plant(body, volts):
    # move the amplifier's dl pin behind a series source of known value
    out = []
    found = 0
    for line in body:
        if line.startswith("xsa dl "):
            out.append(f"vplant dl dlplant dc {volts}")
            line = "xsa dlplant " + line[len("xsa dl "):]
            found += 1
        out.append(line)
    assert found == 1, "the bench must hold exactly one 'xsa dl ...' instance"
    return out


def run_deck(body, folder):
    # compose the deck, run ngspice in batch mode and return its log
    deck = [HEADER.read_text().rstrip()]
    deck += [f".include {cell}" for cell in CELLS]
    deck += body
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")
    shutil.copy(PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    print(f"running ngspice on {folder / 'deck.sp'}")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=600)
    return result.returncode, result.stdout + result.stderr


def offset_mv(body, folder):
    code, log = run_deck(body, folder)
    found = FIGURE.findall(log)
    if code != 0 or len(found) != 1:
        raise RuntimeError(f"no offset from {folder} (exit {code}):\n{log[-2000:]}")
    return float(found[0])


@pytest.mark.parametrize("planted_mv", [10.0, -10.0])
def test_planted_offset_is_found(tmp_path, planted_mv):
    value = offset_mv(plant(bench_body(), planted_mv / 1000), tmp_path)
    print(f"planted {planted_mv} mV, found {value} mV")
    assert value == pytest.approx(planted_mv, abs=1.0)


def test_nominal_offset_is_near_zero(tmp_path):
    value = offset_mv(bench_body(), tmp_path)
    print(f"nominal devices, found {value} mV")
    assert abs(value) < 1.0


def test_truncated_deck_fails(tmp_path):
    body = bench_body()
    with pytest.raises(RuntimeError):
        offset_mv(body[: len(body) // 2], tmp_path)


def test_amplifier_that_never_fires_fails(tmp_path):
    # tie the amplifier's sae pin low, so no decision is ever made
    body = [re.sub(r"^(xsa dl dlb) sae ", r"\1 0 ", line) for line in bench_body()]
    assert body != bench_body()
    with pytest.raises(RuntimeError):
        offset_mv(body, tmp_path)
