"""Checks of benches/post/snm_post.py.

The butterflies in tests/cases/snm_*.txt were typed out on a 10 mV grid from piecewise-linear
inverters at VDD = 1 V whose output is 1 V up to VL, falls linearly to 0.1 V at VH, and stays at
0.1 V. The largest square in a lobe then has its lower-left corner at (0.1 V, VH of the other
inverter) and its upper-right corner on the sloped segment, so its side s solves
VH_other + s = 1 - 4.5 (0.1 + s - VL), which gives s = (0.55 + 4.5 VL - VH_other) / 5.5. VL is that
of the half whose output is high in the lobe.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "post" / "snm_post.py"
CASES = ROOT / "tests" / "cases"


def side_mv(vl, vh_other):
    return (0.55 + 4.5 * vl - vh_other) / 5.5 * 1000


def run_post(tmp_path, case):
    # place the case where the deck would have written its curves
    if case is not None:
        shutil.copy(CASES / case, tmp_path / "rsnm_curves.txt")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    print(f"running snm_post on {case}")
    result = subprocess.run([sys.executable, str(POST)], env=env, capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return result.returncode, {name: float(value) for name, value in figures.items()}


def test_hand_values():
    assert side_mv(0.4, 0.6) == pytest.approx(318.18, abs=0.01)
    assert side_mv(0.4, 0.5) == pytest.approx(336.36, abs=0.01)
    assert side_mv(0.3, 0.6) == pytest.approx(236.36, abs=0.01)


def test_symmetric_butterfly(tmp_path):
    code, figures = run_post(tmp_path, "snm_symmetric.txt")
    assert code == 0
    assert figures["rsnm_mv"] == pytest.approx(side_mv(0.4, 0.6), abs=0.5)
    assert figures["lobe_q_high_mv"] == pytest.approx(figures["lobe_q_low_mv"], abs=0.5)


@pytest.mark.parametrize("case, q_high, q_low", [
    ("snm_low_lobe_small.txt", side_mv(0.4, 0.5), side_mv(0.3, 0.6)),
    ("snm_high_lobe_small.txt", side_mv(0.3, 0.6), side_mv(0.4, 0.5)),
])
def test_smaller_lobe_is_taken(tmp_path, case, q_high, q_low):
    code, figures = run_post(tmp_path, case)
    assert code == 0
    assert figures["lobe_q_high_mv"] == pytest.approx(q_high, abs=0.5)
    assert figures["lobe_q_low_mv"] == pytest.approx(q_low, abs=0.5)
    assert figures["rsnm_mv"] == pytest.approx(min(q_high, q_low), abs=0.5)


def test_monostable_cell_scores_zero(tmp_path):
    code, figures = run_post(tmp_path, "snm_monostable.txt")
    assert code == 0
    assert figures["rsnm_mv"] == 0.0
    assert figures["lobe_q_high_mv"] > 300


@pytest.mark.parametrize("case", ["snm_truncated.txt", "snm_garbled.txt", None])
def test_bad_input_fails(tmp_path, case):
    code, figures = run_post(tmp_path, case)
    assert code != 0
    assert "rsnm_mv" not in figures


def test_swapped_columns_fail(tmp_path):
    text = (CASES / "snm_symmetric.txt").read_text().splitlines()
    text[0] = text[0].replace("v(q) ", "v(x) ")
    (tmp_path / "rsnm_curves.txt").write_text("\n".join(text) + "\n")
    code, figures = run_post(tmp_path, None)
    assert code != 0



def test_bench_header_reads_alike(tmp_path):
    # the bench writes q and qb as its column names
    text = (CASES / "snm_symmetric.txt").read_text().splitlines()
    text[0] = text[0].replace("v(qb)", "qb").replace("v(q)", "q")
    (tmp_path / "rsnm_curves.txt").write_text("\n".join(text) + "\n")
    code, figures = run_post(tmp_path, None)
    assert code == 0
    assert figures["rsnm_mv"] == pytest.approx(side_mv(0.4, 0.6), abs=0.5)
