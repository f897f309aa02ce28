import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, load_post

post = load_post("leakage_post")


def test_window_takes_the_settled_end():
    print("mean over the last 10 ns of a current that settles from 1 uA to 200 nA")
    time = np.linspace(0, 40e-9, 4001)
    current = 200e-9 + 800e-9 * np.exp(-time / 1e-9)
    assert post.window_mean(time, current) == pytest.approx(200e-9, rel=1e-3)


def test_window_known_step():
    time = np.linspace(0, 40e-9, 4001)
    current = np.where(time < 35e-9, 1e-6, 3e-6)
    assert post.window_mean(time, current) == pytest.approx(2e-6, rel=2e-2)


def test_window_too_short_fails():
    time = np.linspace(0, 15e-9, 100)
    with pytest.raises(post.LeakageError):
        post.window_mean(time, np.ones_like(time))


def write_wave(path, rows):
    path.write_text("time i(vcell) i(vpre)\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


def run(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches/post/leakage_post.py")],
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)


def test_main_sums_cells_and_bit_lines(tmp_path):
    print("cells 300 nA and bit lines 100 nA give 0.4 uA")
    rows = [(t, -300e-9, -100e-9) for t in np.linspace(0, 40e-9, 401)]
    write_wave(tmp_path / "leakage_wave.txt", rows)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "i_array_ua = 0.40000" in result.stdout


def test_main_fails_on_missing_and_garbled(tmp_path):
    assert run(tmp_path).returncode != 0
    (tmp_path / "leakage_wave.txt").write_text("time i(vcell) i(vpre)\n" + "0 1 2\n" * 20 + "0 x 2\n")
    assert run(tmp_path).returncode != 0
