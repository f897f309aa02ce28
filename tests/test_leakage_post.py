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
    path.write_text("time i(varray) i(vground)\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


def run(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches/post/leakage_post.py")],
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)


def test_main_takes_the_supply(tmp_path):
    print("an array supply of 400 nA with 390 nA returned through ground gives 0.4 uA")
    rows = [(t, -400e-9, 390e-9) for t in np.linspace(0, 40e-9, 401)]
    write_wave(tmp_path / "leakage_wave.txt", rows)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "i_array_ua = 0.40000" in result.stdout
    assert "i_ground_ua = 0.39000" in result.stdout


def test_main_fails_on_missing_and_garbled(tmp_path):
    assert run(tmp_path).returncode != 0
    (tmp_path / "leakage_wave.txt").write_text("time i(varray) i(vground)\n" + "0 1 2\n" * 20 + "0 x 2\n")
    assert run(tmp_path).returncode != 0


def test_main_fails_on_a_missing_supply(tmp_path):
    print("a waveform from the old bench, with separate cell and precharge supplies, is refused")
    (tmp_path / "leakage_wave.txt").write_text(
        "time i(vcell) i(vpre)\n" + "\n".join(f"{t:.3e} -3e-07 -1e-07" for t in np.linspace(0, 40e-9, 401)) + "\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "i(varray)" in result.stderr
