"""Tests of the VDD_WL regulator post scripts on signals with known answers."""
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "post"))

import loop_post  # noqa: E402
import start_post  # noqa: E402
import step_post  # noqa: E402

VDD = 1.2


def run_post(script, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "post" / script)],
                            capture_output=True, text=True, env=env, cwd=ROOT)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return result.returncode, figures


# ---- loop_post -----------------------------------------------------------------------------

def write_loop(path, freq, loop):
    """Store a return ratio as the deck does: v(gate) = 1 and v(fb) = -T."""
    returned = -loop
    with open(path, "w") as handle:
        handle.write(" frequency real(v(xreg.fb)) imag(v(xreg.fb)) real(v(xreg.gate)) imag(v(xreg.gate))\n")
        for f, r in zip(freq, returned):
            handle.write(f" {f:.10e} {r.real:.10e} {r.imag:.10e} 1.0 0.0\n")


def poles(freq, gain, *corners):
    s = 2j * np.pi * freq
    loop = gain * np.ones_like(s)
    for corner in corners:
        loop = loop / (1 + s / (2 * np.pi * corner))
    return loop


FREQ = np.logspace(2, 9, 281)


def test_two_pole_margin_matches_hand_value():
    print("loop_post: two poles at 1 kHz and 1 MHz, DC gain 1000")
    # By hand: |T| = 1 at 786.2 kHz, so the margin is 180 - atan(786.2) - atan(0.7862) = 51.90 deg.
    margin, crossing = loop_post.phase_margin(FREQ, poles(FREQ, 1000.0, 1e3, 1e6))
    assert margin == pytest.approx(51.90, abs=0.2)
    assert crossing == pytest.approx(786.2e3, rel=0.01)
    # the lowest point is 100 Hz, a tenth of the first pole
    assert loop_post.dc_gain_db(poles(FREQ, 1000.0, 1e3, 1e6)) == pytest.approx(60.0 - 10 * math.log10(1.01), abs=0.01)


def test_sign_is_taken_from_the_deck_convention(tmp_path):
    print("loop_post: the return node carries -T, so the margin stays 51.9 deg and not 231.9 or -128.1")
    path = tmp_path / "loop_code0.txt"
    write_loop(path, FREQ, poles(FREQ, 1000.0, 1e3, 1e6))
    freq, returned, injected = loop_post.read_ac_file(str(path))
    margin, _ = loop_post.phase_margin(freq, loop_post.return_ratio(returned, injected))
    assert margin == pytest.approx(51.90, abs=0.2)


def test_positive_feedback_is_refused():
    print("loop_post: a loop that is negative at DC must fail")
    with pytest.raises(loop_post.LoopDataError):
        loop_post.phase_margin(FREQ, -poles(FREQ, 1000.0, 1e3, 1e6))


def test_phase_beyond_minus_180_gives_negative_margin():
    print("loop_post: three poles cross unity past -180 deg, so the margin is negative")
    loop = poles(FREQ, 1000.0, 1e3, 1e5, 1e5)
    dense = np.logspace(2, 9, 200001)
    dense_loop = poles(dense, 1000.0, 1e3, 1e5, 1e5)
    index = np.argmax(np.abs(dense_loop) < 1)
    expected = 180 + np.degrees(np.unwrap(np.angle(dense_loop)))[index]
    margin, _ = loop_post.phase_margin(FREQ, loop)
    assert expected < 0
    assert margin == pytest.approx(expected, abs=0.5)


def two_crossings(first_margin, second_margin):
    """|T| falls through 0 dB near 10 kHz, rises again, and falls through near 1 MHz."""
    log_f = np.log10(FREQ)
    magnitude_db = np.interp(log_f, [2, 3.5, 4.5, 5.2, 5.5, 6.5, 9], [40, 10, -10, -2, 10, -10, -80])
    phase = np.where(log_f < 4.8, first_margin - 180.0, second_margin - 180.0)
    return 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second", [(80.0, 35.0), (35.0, 80.0)])
def test_two_crossings_take_the_worst(first, second):
    print(f"loop_post: crossings with {first} and {second} deg, the worst is 35")
    loop = two_crossings(first, second)
    # the phase must start near zero for the DC check, so pin the lowest points
    loop[:4] = np.abs(loop[:4])
    margin, _ = loop_post.phase_margin(FREQ, loop)
    assert margin == pytest.approx(35.0, abs=0.1)


def test_worst_code_is_reported(tmp_path):
    print("loop_post: sixteen codes, code 9 has the least margin and code 3 the least gain")
    for code in range(16):
        gain = 300.0 if code == 3 else 1000.0
        second = 0.3e6 if code == 9 else 1e6
        write_loop(tmp_path / f"loop_code{code}.txt", FREQ, poles(FREQ, gain, 1e3, second))
    status, figures = run_post("loop_post.py", tmp_path)
    assert status == 0
    expected_9 = loop_post.phase_margin(FREQ, poles(FREQ, 1000.0, 1e3, 0.3e6))[0]
    assert figures["pm_deg"] == pytest.approx(expected_9, abs=0.01)
    assert figures["pm_code9_deg"] == pytest.approx(expected_9, abs=0.01)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(300.0 / math.sqrt(1.01)), abs=0.01)


@pytest.mark.parametrize("case", ["reg_loop_short.txt", "reg_loop_garbled.txt", "absent.txt"])
def test_bad_loop_file_fails(case):
    print(f"loop_post: {case} must be refused")
    with pytest.raises(loop_post.LoopDataError):
        loop_post.read_ac_file(str(CASES / case))


def test_missing_code_exits_nonzero(tmp_path):
    print("loop_post: a run with code 15 missing must exit non-zero")
    for code in range(15):
        write_loop(tmp_path / f"loop_code{code}.txt", FREQ, poles(FREQ, 1000.0, 1e3, 1e6))
    status, figures = run_post("loop_post.py", tmp_path)
    assert status != 0
    assert "pm_deg" not in figures


# ---- step_post -----------------------------------------------------------------------------

def code_bits(codes):
    return np.array([[VDD * ((c >> b) & 1) for b in range(4)] for c in codes])


def staircase(plan, step=0.1e-9, hold=1e-6):
    """Waveform for plan = [(code, level, shape)] or [(code, level, shape, hold)].

    shape(t) is the error after the edge as a fraction of the step."""
    times, values, codes = [], [], []
    previous = plan[0][1]
    start = 0.0
    for index, entry in enumerate(plan):
        code, level, shape = entry[:3]
        length = entry[3] if len(entry) > 3 else hold
        t = np.arange(0, length - step / 2, step)
        error = shape(t) * (previous - level) if index else np.zeros_like(t)
        times.append(start + t)
        values.append(level + error)
        codes.extend([code] * len(t))
        previous = level
        start += length
    return np.concatenate(times), np.concatenate(values), np.array(codes)


def exponential(tau):
    return lambda t: np.exp(-t / tau)


def test_exponential_settling_has_the_known_time():
    print("step_post: 25 mV step with a 50 ns time constant, 80.5 ns to 5 mV and 195.6 ns to 0.5 mV")
    time, value, codes = staircase([(0, 0.600, None), (1, 0.625, exponential(50e-9))])
    levels, steps = step_post.analyse(time, value, codes)
    assert steps[0]["coarse"] == pytest.approx(50e-9 * math.log(5), rel=0.01)
    assert steps[0]["tenth"] == pytest.approx(50e-9 * math.log(10), rel=0.01)
    assert steps[0]["fine"] == pytest.approx(50e-9 * math.log(50), rel=0.01)
    assert levels[1] == pytest.approx(0.625, abs=1e-6)


def ringing(t):
    """Relative error 0.4 (10 mV of 25 mV), then 0.08 inside, 0.32 outside, then settled."""
    return np.select([t < 50e-9, t < 100e-9, t < 150e-9], [0.4, 0.08, 0.32], 0.0)


def test_ringing_step_counts_the_last_entry():
    print("step_post: a step that enters the 5 mV band at 50 ns, leaves and enters again at 150 ns")
    time, value, codes = staircase([(0, 0.600, None), (1, 0.625, ringing)])
    _, steps = step_post.analyse(time, value, codes)
    assert steps[0]["coarse"] == pytest.approx(150e-9, abs=0.5e-9)


@pytest.mark.parametrize("first, second", [(50e-9, 100e-9), (100e-9, 50e-9)])
def test_slowest_step_is_picked_in_either_order(first, second):
    print(f"step_post: steps with {first * 1e9:.0f} ns and {second * 1e9:.0f} ns time constants")
    time, value, codes = staircase([(0, 0.600, None), (1, 0.625, exponential(first)),
                                    (0, 0.600, exponential(second))])
    _, steps = step_post.analyse(time, value, codes)
    assert max(s["coarse"] for s in steps) == pytest.approx(100e-9 * math.log(5), rel=0.01)
    assert max(s["tenth"] for s in steps) == pytest.approx(100e-9 * math.log(10), rel=0.01)


@pytest.mark.parametrize("short_first", [True, False])
def test_short_hold_is_settled_against_the_longest_hold(short_first):
    print("step_post: 0 to 15 with a 100 ns time constant, held 600 ns once and 3 us once")
    # By hand: 375 mV settles to 5 mV in 100 ln(75) = 431.7 ns. Against the short hold's own end,
    # still 0.93 mV low, the band sits 1 mV low and the rail would enter it at about 413 ns.
    creep = exponential(100e-9)
    short = [(15, 0.975, creep, 0.6e-6), (0, 0.600, exponential(20e-9), 1e-6)]
    long = [(15, 0.975, creep, 3e-6), (0, 0.600, exponential(20e-9), 1e-6)]
    plan = [(0, 0.600, None, 1e-6)] + (short + long if short_first else long + short)
    time, value, codes = staircase(plan, step=0.5e-9)
    levels, steps = step_post.analyse(time, value, codes)
    up = [s for s in steps if s["to"] == 15]
    assert levels[15] == pytest.approx(0.975, abs=1e-6)
    assert [s["coarse"] for s in up] == pytest.approx([431.7e-9, 431.7e-9], abs=1e-9)
    assert max(s["coarse"] for s in steps) == pytest.approx(431.7e-9, abs=1e-9)


def test_holds_of_equal_length_are_averaged():
    print("step_post: code 1 held twice for 500 ns, ending 1 mV high and 1 mV low, gives 625 mV")
    flat = lambda t: 0.0 * t
    plan = [(0, 0.600, None), (1, 0.626, flat), (2, 0.650, flat), (1, 0.624, flat), (0, 0.600, flat)]
    time, value, codes = staircase(plan, step=1e-9, hold=0.5e-6)
    levels, _ = step_post.analyse(time, value, codes)
    assert levels[1] == pytest.approx(0.625, abs=1e-6)


def write_step_wave(path, time, value, codes):
    bits = code_bits(codes)
    with open(path, "w") as handle:
        handle.write(" time v(vddwl) v(code0) v(code1) v(code2) v(code3)\n")
        for t, v, b in zip(time, value, bits):
            handle.write(f" {t:.10e} {v:.10e} {b[0]:.4e} {b[1]:.4e} {b[2]:.4e} {b[3]:.4e}\n")


def test_levels_and_step_errors(tmp_path):
    print("step_post: level 7 is 2 mV high and level 12 is 3 mV low, so the worst step is off by 3 mV")
    offsets = {7: 2e-3, 12: -3e-3}
    plan = [(k, 0.600 + 0.025 * k + offsets.get(k, 0.0), exponential(20e-9)) for k in range(16)]
    time, value, codes = staircase(plan, step=1e-9, hold=0.5e-6)
    write_step_wave(tmp_path / "step_wave.txt", time, value, codes)
    status, figures = run_post("step_post.py", tmp_path)
    assert status == 0
    assert figures["level_7_mv"] == pytest.approx(777.0, abs=0.01)
    assert figures["step_6_mv"] == pytest.approx(27.0, abs=0.01)
    assert figures["step_11_mv"] == pytest.approx(22.0, abs=0.01)
    assert figures["step_error_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["step_min_mv"] == pytest.approx(22.0, abs=0.01)
    assert figures["step_max_mv"] == pytest.approx(28.0, abs=0.01)
    assert figures["level_error_mv"] == pytest.approx(3.0, abs=0.01)
    # the largest step is 12 to 13 (28 mV), 20 ns ln(28/5) = 34.5 ns to 5 mV
    assert figures["t_settle_ns"] == pytest.approx(20 * math.log(28 / 5), abs=0.2)
    assert figures["t_settle_tenth_ns"] == pytest.approx(20 * math.log(28 / 2.5), abs=0.2)


@pytest.mark.parametrize("low, high", [(3, 11), (11, 3)])
def test_smallest_and_largest_step_in_either_order(tmp_path, low, high):
    print(f"step_post: level {low} is 8 mV low and level {high} is 6 mV high")
    offsets = {low: -8e-3, high: 6e-3}
    plan = [(k, 0.600 + 0.025 * k + offsets.get(k, 0.0), exponential(20e-9)) for k in range(16)]
    time, value, codes = staircase(plan, step=1e-9, hold=0.5e-6)
    write_step_wave(tmp_path / "step_wave.txt", time, value, codes)
    status, figures = run_post("step_post.py", tmp_path)
    assert status == 0
    # the low level shortens the step into it to 17 mV and lengthens the step out of it to 33 mV
    assert figures["step_min_mv"] == pytest.approx(17.0, abs=0.01)
    assert figures["step_max_mv"] == pytest.approx(33.0, abs=0.01)
    assert figures["step_error_mv"] == pytest.approx(8.0, abs=0.01)


def test_step_missing_code_exits_nonzero(tmp_path):
    print("step_post: a run that never holds code 15 must exit non-zero")
    plan = [(k, 0.600 + 0.025 * k, exponential(20e-9)) for k in range(15)]
    time, value, codes = staircase(plan, step=1e-9, hold=0.5e-6)
    write_step_wave(tmp_path / "step_wave.txt", time, value, codes)
    status, figures = run_post("step_post.py", tmp_path)
    assert status != 0
    assert "t_settle_ns" not in figures


@pytest.mark.parametrize("case", ["reg_step_garbled.txt", "absent.txt"])
def test_bad_step_file_fails(case):
    print(f"step_post: {case} must be refused")
    with pytest.raises(step_post.StepDataError):
        step_post.read_wave(str(CASES / case))


def test_unsettled_step_exits_nonzero(tmp_path):
    print("step_post: a 1 us time constant is not within 5 mV by the next edge")
    plan = [(k, 0.600 + 0.025 * k, exponential(20e-9)) for k in range(16)]
    plan[5] = (5, 0.725, exponential(1e-6))
    time, value, codes = staircase(plan, step=1e-9, hold=0.5e-6)
    write_step_wave(tmp_path / "step_wave.txt", time, value, codes)
    status, _ = run_post("step_post.py", tmp_path)
    assert status != 0


# ---- start_post ----------------------------------------------------------------------------

def start_wave(path, vddwl_shape, bias_on=True):
    time = np.arange(0, 2.3e-6, 0.5e-9)
    supply = np.clip((time - 100e-9) / 200e-9, 0, 1) * VDD
    after = np.clip(time - 300e-9, 0, None)
    vddwl = np.where(time > 300e-9, vddwl_shape(after), 0.0)
    scale = supply / VDD if bias_on else 0 * supply
    nbias = 0.47 * scale
    pbias = supply - 0.47 * scale
    with open(path, "w") as handle:
        handle.write(" time v(vddwl) v(supply) v(xreg.nbias) v(xreg.pbias)\n")
        for row in zip(time, vddwl, supply, nbias, pbias):
            handle.write(" " + " ".join(f"{x:.10e}" for x in row) + "\n")


def test_start_exponential_has_the_known_time(tmp_path):
    print("start_post: 0.975 V reached with a 40 ns time constant, 5 mV after 40 ln(195) = 210.9 ns")
    start_wave(tmp_path / "start_wave.txt", lambda t: 0.975 * (1 - np.exp(-t / 40e-9)))
    status, figures = run_post("start_post.py", tmp_path)
    assert status == 0
    assert figures["t_start_ns"] == pytest.approx(40 * math.log(195), abs=1.0)
    assert figures["start_level_mv"] == pytest.approx(975.0, abs=0.1)


def test_start_overshoot_counts_the_last_entry(tmp_path):
    print("start_post: overshoot that re-enters the band at 500 ns after the ramp")
    shape = lambda t: 0.975 + np.select([t < 100e-9, t < 300e-9, t < 500e-9], [-0.3, 0.002, 0.010], 0.0)
    start_wave(tmp_path / "start_wave.txt", shape)
    status, figures = run_post("start_post.py", tmp_path)
    assert status == 0
    assert figures["t_start_ns"] == pytest.approx(500.0, abs=1.0)


def test_start_dead_bias_fails(tmp_path):
    print("start_post: a bias that stays at zero current must fail")
    start_wave(tmp_path / "start_wave.txt", lambda t: 0.975 * (1 - np.exp(-t / 40e-9)), bias_on=False)
    status, figures = run_post("start_post.py", tmp_path)
    assert status != 0


@pytest.mark.parametrize("case", ["reg_start_short.txt", "absent.txt"])
def test_bad_start_file_fails(case):
    print(f"start_post: {case} must be refused")
    with pytest.raises(start_post.StartDataError):
        start_post.read_wave(str(CASES / case))
