"""Checks of layout/kit_rules.py on small layouts drawn here."""
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "kit_rules.py"

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


def draw(path, shapes):
    """Write one top cell holding (layer, left, bottom, right, top) rectangles in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, left, bottom, right, upper in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, upper))
    layout.write(str(path))
    return path


def run(*paths):
    result = subprocess.run([sys.executable, str(SCRIPT)] + [str(path) for path in paths],
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def line(result, rule):
    return next(text for text in result.stdout.splitlines() if f" {rule} " in text)


def tie(x, y):
    return [(ACTIV, x, y, x + 0.36, y + 0.36), (PSD, x - 0.1, y - 0.1, x + 0.46, y + 0.46),
            (CONT, x + 0.1, y + 0.1, x + 0.26, y + 0.26)]


# LU.b

def test_latchup_near_tie_passes(tmp_path):
    path = draw(tmp_path / "near.gds", [(ACTIV, 0, 0, 1, 1)] + tie(12, 0))
    result = run(path)
    assert result.returncode == 0
    farthest = float(re.search(r"farthest N\+ point (\S+) um", line(result, "LU.b")).group(1))
    print(f"farthest N+ point {farthest} um, the corner at (0, 1) lies 12.0 um from the tie's near corner")
    assert farthest == pytest.approx(12.0, abs=0.1)


def test_latchup_far_tie_fails(tmp_path):
    path = draw(tmp_path / "far.gds", [(ACTIV, 0, 0, 1, 1)] + tie(25, 0))
    result = run(path)
    assert result.returncode == 1
    assert line(result, "LU.b").endswith("FAIL")


def test_latchup_counts_every_part(tmp_path):
    print("a 30 um N+ strip that touches a tie at one end still has parts beyond 20 um")
    path = draw(tmp_path / "strip.gds", [(ACTIV, 0.5, 0, 30, 0.3)] + tie(0, 0))
    result = run(path)
    assert result.returncode == 1
    assert line(result, "LU.b").endswith("FAIL")


def test_latchup_ignores_nwell_and_untied_pplus(tmp_path):
    print("N+ inside NWell needs no tie; a P+ area without a contact is no tie")
    inside = [(ACTIV, 0, 0, 1, 1), (NWELL, -1, -1, 2, 2)]
    path = draw(tmp_path / "nwell.gds", inside)
    assert run(path).returncode == 0
    untied = [(ACTIV, 0, 0, 1, 1), (ACTIV, 3, 0, 3.36, 0.36), (PSD, 2.9, -0.1, 3.46, 0.46)]
    result = run(draw(tmp_path / "untied.gds", untied))
    assert result.returncode == 1
    assert "0 substrate ties" in line(result, "LU.b")


# wide-line spacing

@pytest.mark.parametrize("layer, rule, width, run_length, space, fails", [
    (METAL1, "M1.e", 0.40, 2.0, 0.20, True),
    (METAL1, "M1.e", 0.40, 2.0, 0.23, False),
    (METAL1, "M1.e", 0.40, 0.9, 0.20, False),
    (METAL1, "M1.e", 0.30, 2.0, 0.20, False),
    (METAL2, "Mn.e", 0.40, 2.0, 0.22, True),
    (METAL2, "Mn.e", 0.40, 2.0, 0.25, False),
    (METAL5, "Mn.e", 0.45, 3.0, 0.23, True),
    (METAL2, "Mn.e", 0.39, 2.0, 0.22, False),
    (METAL1, "M1.f", 11.0, 11.0, 0.50, True),
    (METAL1, "M1.f", 11.0, 11.0, 0.65, False),
    (METAL2, "Mn.f", 11.0, 9.0, 0.50, False),
    (TOPMETAL2, "TM2.bR", 6.0, 60.0, 4.0, True),
    (TOPMETAL2, "TM2.bR", 6.0, 60.0, 5.5, False),
    (TOPMETAL2, "TM2.bR", 6.0, 45.0, 4.0, False),
])
def test_wide_line_spacing(tmp_path, layer, rule, width, run_length, space, fails):
    print(f"{rule}: a {width} um line beside a 0.3 um one, {space} um apart over {run_length} um")
    shapes = [(layer, 0, 0, width, run_length), (layer, width + space, 0, width + space + 0.3, run_length)]
    result = run(draw(tmp_path / "pair.gds", shapes))
    text = line(result, rule)
    assert text.endswith("FAIL" if fails else "pass")
    assert result.returncode == (1 if fails else 0)
    if fails:
        closest = float(re.search(r"closest neighbour (\S+) um", text).group(1))
        assert closest == pytest.approx(space, abs=0.002)


# unusable input

def test_missing_layout_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "absent.gds is missing" in result.stderr


def test_unreadable_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a layout\n" * 10)
    result = run(path)
    assert result.returncode == 2
    assert "cannot be read as a layout" in result.stderr
