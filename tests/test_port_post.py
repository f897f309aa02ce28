import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, load_post

post = load_post("port_post")

VDD = 1.2
CYCLE = 10e-9
FIRST = 20e-9
PS = 1e-12
OFFSETS = [(-100 + 20 * step) * PS for step in range(11)]
LATCHED = {"addr0": "col_i", "addr1": "row0_i", "addr2": "row1_i", "addr3": "row2_i", "addr4": "row3_i",
           "din0": "wd0_i", "we": "wr_i", "en": "acc_i"}


def ramp(points, at, start, stop, width=50 * PS):
    """Add a linear edge from start to stop centred on at."""
    points += [(at - width / 2, start), (at + width / 2, stop)]


def synthetic(cuts=None, en_delay=100 * PS, wlen_at=400 * PS, bump_first=False):
    """Waveforms of sweep A (ADDR, DIN and WE with EN high), two idle cycles, then sweep B (EN).

    Each sweep runs over OFFSETS, rising across even edges and falling across odd ones. cuts gives
    each pin's (setup cut, hold cut) for rising and falling inputs: an input that moves at or before
    the setup cut is latched 100 ps later (en_delay for EN), one at or after the hold cut is kept out,
    and one in between bumps the latch output by 30 % of the supply. Every cycle of sweep A is an
    access, and in sweep B only the cycles in which EN rises."""
    cuts = cuts or {}
    count = 2 * len(OFFSETS)
    edges = [FIRST + index * CYCLE for index in range(2 * count + 2)]
    end = edges[-1] + CYCLE
    waves = {name: [(0.0, 0.0)] for name in ["clk", "clk_b", "wlen", "we_p"]}
    waves["open"] = [(0.0, VDD)]
    waves["cal_done_l"] = [(0.0, VDD)]
    for name in ("dout0", "xc0.q", "xc1.q"):
        waves[name] = [(0.0, 0.0)]
    for pin, latched in LATCHED.items():
        level = VDD if pin == "en" else 0.0
        waves[pin] = [(0.0, level)]
        waves[latched] = [(0.0, level)]

    for index, edge in enumerate(edges):
        ramp(waves["clk"], edge, 0.0, VDD, 100 * PS)
        ramp(waves["clk"], edge + 5e-9, VDD, 0.0, 100 * PS)
        ramp(waves["clk_b"], edge + 100 * PS, 0.0, VDD)
        ramp(waves["clk_b"], edge + 5.1e-9, VDD, 0.0)
        if index in (count, count + 1):
            continue
        sweep = "A" if index < count else "B"
        step = index if sweep == "A" else index - count - 2
        offset = OFFSETS[step // 2]
        rising = step % 2 == 0
        old, new = (0.0, VDD) if rising else (VDD, 0.0)
        if sweep == "B" and step == 0:
            ramp(waves["en"], edge - 5e-9, VDD, 0.0)
            ramp(waves["acc_i"], edge - 4.9e-9, VDD, 0.0)
        if sweep == "A" or rising:
            ramp(waves["open"], edge + 200 * PS, VDD, 0.0)
            ramp(waves["open"], edge + 5.8e-9, 0.0, VDD)
            ramp(waves["wlen"], edge + wlen_at, 0.0, VDD)
            ramp(waves["wlen"], edge + 5.3e-9, VDD, 0.0)
            ramp(waves["we_p"], edge + 600 * PS, 0.0, VDD)
            ramp(waves["we_p"], edge + 5.55e-9, VDD, 0.0)
        for pin, latched in LATCHED.items():
            if (pin == "en") != (sweep == "B"):
                continue
            setup_cut, hold_cut = cuts.get(pin, {}).get(rising, (-40 * PS, 40 * PS))
            ramp(waves[pin], edge + offset, old, new, 100 * PS)
            delay = en_delay if pin == "en" else 100 * PS
            if offset <= setup_cut + 0.1 * PS:
                ramp(waves[latched], edge + offset + delay, old, new)
            elif offset >= hold_cut - 0.1 * PS:
                ramp(waves[latched], edge + 5.9e-9, old, new)
            else:
                bump = old + 0.3 * (new - old)
                ramp(waves[latched], edge + offset + 100 * PS, old, bump)
                ramp(waves[latched], edge + offset + 300 * PS, bump, old)
                ramp(waves[latched], edge + 5.9e-9, old, new)
        if bump_first and index == 0:
            waves["col_i"] = [(0.0, 0.0)]
            ramp(waves["col_i"], edge + 100 * PS, 0.0, 0.4 * VDD)
            ramp(waves["col_i"], edge + 300 * PS, 0.4 * VDD, 0.0)
            ramp(waves["col_i"], edge + 5.9e-9, 0.0, VDD)

    grid = set(np.arange(0.0, end, 0.5e-9))
    for points in waves.values():
        grid.update(time for time, _ in points)
    time = np.array(sorted(value for value in grid if 0.0 <= value <= end))
    wave = {"time": time}
    for name, points in waves.items():
        points.append((end, points[-1][1]))
        times, values = zip(*points)
        wave[f"v({name})"] = np.interp(time, times, values)
    return wave, edges


def write_run(folder, wave, expect=None, port_line=None):
    names = list(wave)
    rows = np.column_stack([wave[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    (folder / "port_wave.txt").write_text("\n".join(lines) + "\n")
    end = wave["time"][-1]
    expect = expect if expect is not None else [f"EXPECT v(cal_done_l) 1e-9 {end - 1e-9:.6e} 1"]
    port_line = port_line if port_line is not None else f"PORT {VDD} {end:.6e}"
    (folder / "run.log").write_text("\n".join(["ngspice banner", port_line] + expect) + "\n")


def run(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches/post/port_post.py")],
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name.strip()] = float(value)
    return found


def test_setup_hold_known_answer():
    print("setup passes up to -30 ps and hold from +40 ps: 30 ps of setup, 40 ps of hold")
    tests = [(offset, offset <= -30 * PS, offset >= 40 * PS) for offset in np.arange(-100, 101, 10) * PS]
    setup, hold = post.setup_hold(tests)
    assert setup == pytest.approx(30 * PS)
    assert hold == pytest.approx(40 * PS)


def test_setup_hold_takes_the_contiguous_run():
    print("a stray pass inside the window does not move the boundary")
    tests = [(offset, offset <= -30 * PS or offset == 0.0, offset >= 40 * PS or offset == -10 * PS)
             for offset in np.arange(-100, 101, 10) * PS]
    setup, hold = post.setup_hold(tests)
    assert setup == pytest.approx(30 * PS)
    assert hold == pytest.approx(40 * PS)


def test_setup_hold_fails_outside_the_sweep():
    offsets = np.arange(-100, 101, 10) * PS
    with pytest.raises(post.PortError, match="setup window"):
        post.setup_hold([(offset, offset <= -120 * PS, offset >= 40 * PS) for offset in offsets])
    with pytest.raises(post.PortError, match="hold window"):
        post.setup_hold([(offset, offset <= -30 * PS, offset >= 120 * PS) for offset in offsets])
    with pytest.raises(post.PortError, match="sweep tests"):
        post.setup_hold([(0.0, True, True)] * 3)


def test_main_known_answer(tmp_path):
    print("cuts of -40 and +40 ps everywhere give 40 ps of setup and 40 ps of hold, 200 ps to close")
    wave, _ = synthetic()
    write_run(tmp_path, wave)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["function_errors"] == 0
    assert found["t_close_ps"] == pytest.approx(200.0, abs=0.2)
    assert found["reopen_margin_ps"] == pytest.approx(250.0, abs=0.2)
    for group in ("addr", "din", "we", "en"):
        assert found[f"setup_{group}_ns"] == pytest.approx(0.040, abs=1e-3)
        assert found[f"hold_{group}_ns"] == pytest.approx(0.040, abs=1e-3)
    assert found["t_setup_ns"] == pytest.approx(0.040, abs=1e-3)
    assert found["t_hold_ns"] == pytest.approx(0.040, abs=1e-3)


@pytest.mark.parametrize("order", ["rising worse", "falling worse"])
def test_main_takes_the_worse_direction_and_pin(tmp_path, order):
    print(f"{order}: setup 80 ps in one direction and 40 in the other, hold 60 and 20, addr3 worse than addr0")
    worse, better = ((-80 * PS, 60 * PS), (-40 * PS, 20 * PS))
    first, second = (worse, better) if order == "rising worse" else (better, worse)
    cuts = {pin: {True: first, False: second} for pin in LATCHED}
    cuts["addr3"] = {True: (-100 * PS, 80 * PS), False: (-40 * PS, 20 * PS)}
    if order == "falling worse":
        cuts["addr3"] = {True: (-40 * PS, 20 * PS), False: (-100 * PS, 80 * PS)}
    wave, _ = synthetic(cuts)
    write_run(tmp_path, wave)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["setup_din_ns"] == pytest.approx(0.080, abs=1e-3)
    assert found["hold_din_ns"] == pytest.approx(0.060, abs=1e-3)
    assert found["setup_addr_ns"] == pytest.approx(0.100, abs=1e-3)
    assert found["hold_addr_ns"] == pytest.approx(0.080, abs=1e-3)
    assert found["t_setup_ns"] == pytest.approx(0.100, abs=1e-3)


def test_en_is_judged_against_the_clock(tmp_path):
    print("EN latched 150 ps after the pin must move 60 ps before the edge, clk_b rising 100 ps after it")
    wave, _ = synthetic(en_delay=150 * PS)
    write_run(tmp_path, wave)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["setup_en_ns"] == pytest.approx(0.060, abs=1e-3)
    assert found["setup_we_ns"] == pytest.approx(0.040, abs=1e-3)


def test_interlock_before_the_word_line_enable(tmp_path):
    print("WLEN 100 ps after the edge leaves latched inputs until 50 ps, so the setup grows to 60 ps")
    wave, _ = synthetic(wlen_at=100 * PS)
    write_run(tmp_path, wave)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["setup_addr_ns"] == pytest.approx(0.060, abs=1e-3)
    assert found["setup_en_ns"] == pytest.approx(0.040, abs=1e-3)


def test_function_errors_are_counted(tmp_path):
    print("a window in which cal_done_l is expected low while it is high counts one error")
    wave, _ = synthetic()
    end = wave["time"][-1]
    write_run(tmp_path, wave, expect=[f"EXPECT v(cal_done_l) 1e-9 {end - 1e-9:.6e} 1",
                                      "EXPECT v(cal_done_l) 2e-9 3e-9 0"])
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["function_errors"] == 1


def test_sweep_that_starts_inside_the_window_fails(tmp_path):
    wave, _ = synthetic(bump_first=True)
    write_run(tmp_path, wave)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "setup window" in result.stderr


def test_missing_files_fail(tmp_path):
    wave, _ = synthetic()
    assert run(tmp_path).returncode != 0
    write_run(tmp_path, wave)
    (tmp_path / "port_wave.txt").unlink()
    result = run(tmp_path)
    assert result.returncode != 0
    assert "port_wave.txt is missing" in result.stderr


def test_missing_vector_fails(tmp_path):
    wave, _ = synthetic()
    del wave["v(open)"]
    write_run(tmp_path, wave)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "v(open)" in result.stderr


def test_garbled_inputs_fail(tmp_path):
    wave, _ = synthetic()
    write_run(tmp_path, wave, port_line="PORT 1.2")
    assert run(tmp_path).returncode != 0
    write_run(tmp_path, wave, expect=["EXPECT v(dout0) 1e-9 2e-9 high"])
    assert run(tmp_path).returncode != 0
    write_run(tmp_path, wave, port_line="banner only")
    assert run(tmp_path).returncode != 0
    write_run(tmp_path, wave)
    text = (tmp_path / "port_wave.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "port_wave.txt").write_text("\n".join(text) + "\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "garbled" in result.stderr
