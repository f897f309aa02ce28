"""Bench clock sources"""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import gen_clock  # noqa: E402


def test_first_cycles_of_the_macro_clock():
    points = gen_clock.corners(period=10.0, first=20.0, edge=0.1, high=4.9, stop=40.0)
    assert points == [(0.0, 0), (20.0, 0), (20.1, 1), (25.0, 1), (25.1, 0),
                      (30.0, 0), (30.1, 1), (35.0, 1), (35.1, 0)]


def test_corners_keep_their_place_to_the_end():
    points = gen_clock.corners(period=10.0, first=20.0, edge=0.1, high=4.9, stop=40000.0)
    rising = [time for time, level in points[1:] if level == 0][::2]
    assert len(rising) == 3998
    assert rising[-1] == pytest.approx(39990.0, abs=1e-9)
    assert all(abs(a - b - 10.0) < 1e-9 for a, b in zip(rising[1:], rising))


def test_source_lines():
    lines = gen_clock.pwl_source("vbrk", "brk", "1", period=20.0, first=19.05, edge=0.01, high=12.99, stop=40.0)
    assert lines == ["vbrk brk 0 pwl(", "+ 0.000n 0", "+ 19.050n 0", "+ 19.060n 1", "+ 32.050n 1",
                     "+ 32.060n 0", "+ )"]

