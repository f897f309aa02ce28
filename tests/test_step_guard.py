"""The benches' step guard bounds the time step only while its enable is high"""
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def steps(deck):
    """(time, step) of every accepted point after the first, in seconds"""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed"
    run = subprocess.run([ngspice, "-b", deck.name], cwd=deck.parent, capture_output=True,
                         text=True, timeout=120, env={"PATH": "/usr/bin:/bin:/opt/eda/bin", "HOME": "/nonexistent"})
    rows = [line.split()[1:] for line in run.stdout.splitlines() if line.startswith("STEP ")]
    if not rows:
        raise ValueError("no accepted points in the output of " + deck.name)
    return [(float(t), float(h)) for t, h in rows]


def window(points, start, stop):
    return [h for t, h in points if start < t < stop]


def test_slow_fast_and_off():
    points = steps(CASES / "step_guard.sp")
    slow = window(points, 10.3e-9, 29e-9)
    fast = window(points, 40.3e-9, 49e-9)
    off = window(points, 55e-9, 70e-9)
    # from 0.2 ns after the enable: 1 GHz gives a tenth of its period, and half or twice the
    # frequency, or an enable that comes late, fails these bounds
    assert 60e-12 < max(slow) < 150e-12
    assert 60e-12 < sum(slow) / len(slow) < 120e-12
    # 5 GHz: about 20 ps
    assert 12e-12 < max(fast) < 35e-12
    # without an enable the guard adds nothing: the 5 ns maximum step is reached
    assert len(off) <= 4 and max(off) == pytest.approx(5e-9)


def test_missing_guard_fails(tmp_path):
    deck = tmp_path / "step_guard.sp"
    deck.write_text((CASES / "step_guard.sp").read_text().replace("../../benches/step_guard.spice",
                                                                  str(tmp_path / "missing.spice")))
    with pytest.raises(ValueError):
        steps(deck)
