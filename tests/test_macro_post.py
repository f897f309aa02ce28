import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, load_post

post = load_post("macro_post")
VDD = 1.2


def op(kind, word, data, dout, stage=0, time=0.0, rail=0.8):
    return {"stage": stage, "edge": 0, "kind": kind, "word": word, "data": data, "time": time,
            "rail": rail, "dout": [dout] * 8}


def user_test(read_values):
    """Alternating writes and reads of P and ~P, each read answered by read_values in turn."""
    sequence = [(1, 0, 1), (2, 0, 0), (1, 1, 0), (2, 1, 0), (1, 0, 0), (2, 0, 0), (1, 1, 1), (2, 1, 0)]
    ops = []
    answers = iter(read_values)
    previous_read = False
    for kind, word, data in sequence:
        ops.append(op(kind, word, data, next(answers) if previous_read else 0.0))
        previous_read = kind == 2
    ops.append(op(0, 0, 0, next(answers)))
    return ops


def test_bit_errors_clean_and_flipped():
    print("bit errors of a clean read-back and of one flipped word")
    good = [VDD, 0.0, 0.0, VDD]
    assert post.bit_errors(user_test(good), VDD) == 0
    assert post.bit_errors(user_test([VDD, VDD, 0.0, VDD]), VDD) == 8


def test_bit_errors_single_bit():
    ops = user_test([VDD, 0.0, 0.0, VDD])
    ops[2]["dout"][3] = 0.0
    assert post.bit_errors(ops, VDD) == 1


def test_bit_errors_missing_reads_and_no_calibration():
    print("missing reads count as wrong bits")
    ops = user_test([VDD, 0.0, 0.0, VDD])[:4]
    assert post.bit_errors(ops, VDD) == 8 * 3
    assert post.bit_errors(user_test([VDD, 0.0, 0.0, VDD]), VDD, calibrated=False) == 32


def synthetic_wave(access_times, period=10e-9):
    """A clock with one toggling sense output per cycle, delayed by the given access times."""
    time = np.arange(0, period * (len(access_times) + 2), 10e-12)
    clock = np.where((time % period) < period / 2, VDD, 0.0)
    wave = {"time": time, "v(clk)": clock}
    level = 0.0
    output = np.zeros_like(time)
    for cycle, access in enumerate(access_times, start=1):
        level = VDD - level
        output[time >= cycle * period + access] = level
    for bit in range(8):
        wave[f"v(xdut.rd{bit})"] = output.copy()
    return wave


def test_read_access_known_value():
    print("read access of 2.5 ns and 1.25 ns cycles")
    wave = synthetic_wave([2.5e-9])
    assert post.read_access(wave, [10e-9], VDD) == pytest.approx(2.5e-9, abs=20e-12)


def test_read_access_takes_worst_in_both_orders():
    for accesses in ([2.0e-9, 3.0e-9], [3.0e-9, 2.0e-9]):
        wave = synthetic_wave(accesses)
        assert post.read_access(wave, [10e-9, 20e-9], VDD) == pytest.approx(3.0e-9, abs=20e-12)


def test_read_access_from_rising_edge_only():
    print("a falling clock edge must not be taken as the start")
    wave = synthetic_wave([7.0e-9])
    assert post.read_access(wave, [10e-9], VDD) == pytest.approx(7.0e-9, abs=20e-12)


def test_read_access_without_toggle_fails():
    wave = synthetic_wave([2.0e-9])
    for bit in range(8):
        wave[f"v(xdut.rd{bit})"][:] = 0.0
    with pytest.raises(post.MacroError):
        post.read_access(wave, [10e-9], VDD)


def test_mean_power_known_value():
    time = np.linspace(0, 100e-9, 1001)
    wave = {"time": time, "i(vvdd)": np.full_like(time, -0.5e-3)}
    assert post.mean_power(wave, 10e-9, 90e-9, VDD) == pytest.approx(0.6e-3, rel=1e-6)
    wave["i(vvdd)"] = np.where(time < 50e-9, -1.0e-3, 0.0)
    assert post.mean_power(wave, 0, 100e-9, VDD) == pytest.approx(0.6e-3, rel=2e-2)


def level(rail, failing):
    return {"target": rail, "rail": rail, "fails": [1 if cell in failing else 0 for cell in range(16)]}


def test_sweep_threshold_is_lowest_level_with_all_above_passing():
    print("weakest threshold and a cell that passes again")
    levels = [level(0.750, []), level(0.725, [3]), level(0.7225, [3, 5]), level(0.720, [5]), level(0.7175, [5, 3])]
    thresholds, again = post.sweep_thresholds(levels)
    assert thresholds[3] == pytest.approx(0.750)
    assert thresholds[5] == pytest.approx(0.725)
    assert thresholds[0] == pytest.approx(0.7175)
    assert again == 1
    assert max(thresholds) == pytest.approx(0.750)


def test_sweep_order_of_levels_does_not_matter():
    levels = [level(0.7175, [5, 3]), level(0.750, []), level(0.720, [5]), level(0.725, [3]), level(0.7225, [3, 5])]
    thresholds, again = post.sweep_thresholds(levels)
    assert max(thresholds) == pytest.approx(0.750)
    assert again == 1


def test_weakest_threshold_needs_a_failing_level():
    print("a scan in which no cell failed has no threshold, except at code 0 alone")
    passing = [level(0.740, []), level(0.7375, []), level(0.735, [])]
    assert post.weakest_threshold(passing, post.sweep_thresholds(passing)[0], at_code0=False) is None
    with pytest.raises(post.MacroError):
        post.weakest_threshold([], [], at_code0=False)
    code0 = [level(0.601, [])]
    assert post.weakest_threshold(code0, post.sweep_thresholds(code0)[0], at_code0=True) == pytest.approx(0.601)
    found = [level(0.740, []), level(0.7375, [4])]
    assert post.weakest_threshold(found, post.sweep_thresholds(found)[0], at_code0=False) == pytest.approx(0.740)
    top = [level(0.740, [2]), level(0.7375, [2])]
    assert post.weakest_threshold(top, post.sweep_thresholds(top)[0], at_code0=False) == pytest.approx(0.765)


def test_margin_rule_below_code0():
    print("margin over the weakest threshold, and the rule below code 0")
    assert post.margin(0.750, 0.715, 0.600) == pytest.approx(0.035)
    assert post.margin(0.600, 0.550, 0.601) == pytest.approx(0.034)
    assert post.margin(0.625, 0.550, 0.601) == pytest.approx(0.059)


def test_parse_log_rejects_garbled_and_short():
    with pytest.raises(post.MacroError):
        post.parse_log("MACRO vdd 1.2\nCALDONE 1 5e-6\nOP 0 1 2 3\n")
    with pytest.raises(post.MacroError):
        post.parse_log("nothing here\n")
    with pytest.raises(post.MacroError):
        post.parse_log("MACRO vdd 1.2\nCALDONE 1 5e-6\nLEVEL 0 0.9 0.9 0 0\n")


def test_main_fails_on_missing_files(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches/post/macro_post.py")],
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert result.returncode != 0
    (tmp_path / "run.log").write_text("MACRO vdd 1.2\nCALDONE 1 5e-6\n")
    (tmp_path / "macro_wave.txt").write_text("time v(clk)\n0 0\nbad line\n")
    result = subprocess.run([sys.executable, str(ROOT / "benches/post/macro_post.py")],
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert result.returncode != 0


def test_margin_quantized_at_code0():
    print("a correct lock at code 0 whose threshold the scan places at the code-0 level")
    levels = [level(0.634, [])]
    thresholds, _ = post.sweep_thresholds(levels)
    weakest = max(thresholds)
    assert post.passes_at(levels, 0.634)
    assert post.margin(0.634, weakest, 0.634, below_code0=True) == pytest.approx(0.035)
    assert post.margin(0.634, weakest, 0.634) == pytest.approx(0.0)


def test_passes_at_needs_the_level():
    levels = [level(0.634, [7]), level(0.660, [])]
    assert not post.passes_at(levels, 0.634)
    assert post.passes_at(levels, 0.660)
    with pytest.raises(post.MacroError):
        post.passes_at(levels, 0.640)


def edge_wave(code=0):
    """One clock edge at 10 ns with a word line, SAE, data lines, enable and inputs around it."""
    time = np.linspace(0, 20e-9, 20001)
    wave = {"time": time}
    wave["v(clk)"] = np.where((time >= 10e-9) & (time < 15e-9), VDD, 0.0)
    wave["v(vdd_wl)"] = np.full_like(time, 0.6)
    for bit in range(4):
        wave[f"v(code{bit})"] = np.full_like(time, VDD if code >> bit & 1 else 0.0)
    rise = np.clip((time - 10.5e-9) / 0.4e-9, 0, 1)
    wave["v(xdut.wl15)"] = 0.6 * rise
    wave["v(xdut.sae)"] = np.where(time >= 12e-9, VDD, 0.0)
    for bit in range(8):
        droop = np.clip((time - 10.5e-9) / 2e-9, 0, None) * (0.040 + 0.010 * bit)
        wave[f"v(xdut.dl{bit})"] = VDD - droop
        wave[f"v(xdut.dlb{bit})"] = np.full_like(time, VDD)
    wave["v(xdut.wlen)"] = np.where(time >= 10.7e-9, VDD, 0.0)
    wave["v(xdut.col_i)"] = np.where(time >= 10.5e-9, VDD, 0.0)
    wave["v(xdut.wd0_i)"] = np.where(time >= 10.45e-9, VDD, 0.0)
    return wave


def test_sense_split_known_value():
    print("split at SAE: the smallest bit, 1.5 ns into a 2 ns ramp of 40 mV")
    splits = post.sense_splits(edge_wave(code=3), VDD)
    assert len(splits) == 1
    code, fire, split = splits[0]
    assert code == 3
    assert fire == pytest.approx(12e-9, abs=2e-12)
    assert split == pytest.approx(0.030, abs=0.5e-3)


def test_sense_split_without_sae_fails():
    wave = edge_wave()
    wave["v(xdut.sae)"][:] = 0.0
    with pytest.raises(post.MacroError):
        post.sense_splits(wave, VDD)


def test_word_line_rise_known_value():
    print("10 to 90 % of a 0.4 ns ramp is 0.32 ns, and 90 % is reached 0.86 ns after the edge")
    rises = post.word_line_rises(edge_wave(), VDD)
    assert len(rises) == 1
    code, rise, delay = rises[0]
    assert code == 0
    assert rise == pytest.approx(0.32e-9, abs=5e-12)
    assert delay == pytest.approx(0.86e-9, abs=5e-12)


def test_word_line_that_stalls_fails():
    wave = edge_wave()
    wave["v(xdut.wl15)"] = np.minimum(wave["v(xdut.wl15)"], 0.3)
    with pytest.raises(post.MacroError):
        post.word_line_rises(wave, VDD)


def test_interlock_takes_the_latest_input_in_both_orders():
    print("enable at 10.7 ns after column at 10.5 ns and data at 10.45 ns gives 200 ps")
    wave = edge_wave()
    assert post.interlock_margins(wave, [10e-9], VDD)[0] == pytest.approx(200e-12, abs=2e-12)
    wave["v(xdut.col_i)"], wave["v(xdut.wd0_i)"] = wave["v(xdut.wd0_i)"].copy(), wave["v(xdut.col_i)"].copy()
    assert post.interlock_margins(wave, [10e-9], VDD)[0] == pytest.approx(200e-12, abs=2e-12)


def test_interlock_negative_when_enable_leads():
    wave = edge_wave()
    wave["v(xdut.wlen)"] = np.where(wave["time"] >= 10.3e-9, VDD, 0.0)
    assert post.interlock_margins(wave, [10e-9], VDD)[0] == pytest.approx(-200e-12, abs=2e-12)
    wave["v(xdut.wlen)"][:] = 0.0
    with pytest.raises(post.MacroError):
        post.interlock_margins(wave, [10e-9], VDD)


def test_parse_log_reads_a_skipped_sweep():
    print("a run without mismatch ends after the user test")
    log = post.parse_log("MACRO vdd 1.2\nCALDONE 1 5e-6 6\nSWEEPSKIP no mismatch drawn\n")
    assert log["sweep_skipped"] is True
    assert post.parse_log("MACRO vdd 1.2\nCALDONE 1 5e-6 6\n")["sweep_skipped"] is False



def latch_wave():
    """Latches close 60 ps after the edge at 10 ns and reopen at 15.3 ns, after WLEN falls at 15.2 ns."""
    wave = edge_wave()
    time = wave["time"]
    wave["v(xdut.open)"] = np.where((time >= 10.06e-9) & (time < 15.3e-9), 0.0, VDD)
    wave["v(xdut.wlen)"] = np.where((time >= 10.7e-9) & (time < 15.2e-9), VDD, 0.0)
    wave["v(xdut.we_p)"] = np.where((time >= 10.8e-9) & (time < 15.1e-9), VDD, 0.0)
    for name in post.LATCHED:
        wave[f"v(xdut.{name}_m)"] = np.zeros_like(time)
    return wave


def test_latch_setup_and_hold_known_values():
    print("row0 settles 1 ns before the closing and col changes 2 ns after it")
    wave = latch_wave()
    time = wave["time"]
    wave["v(xdut.row0_m)"] = np.where(time >= 9.06e-9, VDD, 0.0)
    wave["v(xdut.col_m)"] = np.where(time >= 12.06e-9, VDD, 0.0)
    margins = post.latch_margins(wave, [10e-9], ["row0", "col", "wr"], VDD)
    assert margins["row0"][0] == pytest.approx(1e-9, abs=2e-12)
    assert margins["row0"][1] is None
    assert margins["col"][0] is None
    assert margins["col"][1] == pytest.approx(2e-9, abs=2e-12)
    assert margins["wr"] == (None, None)


@pytest.mark.parametrize("first, second", [(9.56e-9, 8.06e-9), (8.06e-9, 9.56e-9)])
def test_latch_setup_takes_the_worst_edge_in_both_orders(first, second):
    print("an input that settles 0.5 ns before one closing and 2 ns before the next")
    time = np.linspace(0, 30e-9, 30001)
    wave = {"time": time}
    wave["v(xdut.open)"] = np.where(((time >= 10.06e-9) & (time < 15.3e-9)) | ((time >= 20.06e-9) & (time < 25.3e-9)),
                                    0.0, VDD)
    wave["v(xdut.wd3_m)"] = np.where((time >= first) & (time < second + 10e-9), VDD, 0.0)
    setup, _ = post.latch_margins(wave, [10e-9, 20e-9], ["wd3"], VDD)["wd3"]
    assert setup == pytest.approx(0.5e-9, abs=2e-12)


def test_latch_that_never_closes_fails():
    wave = latch_wave()
    wave["v(xdut.open)"][:] = VDD
    with pytest.raises(post.MacroError):
        post.latch_margins(wave, [10e-9], post.LATCHED, VDD)


def test_reopen_after_the_later_of_enable_and_write_pulse():
    print("WLEN falls at 15.2 ns, WE_P at 15.1 ns and the latches reopen at 15.3 ns: 100 ps")
    wave = latch_wave()
    assert post.reopen_margins(wave, [10e-9], VDD)[0] == pytest.approx(100e-12, abs=2e-12)
    wave["v(xdut.wlen)"], wave["v(xdut.we_p)"] = wave["v(xdut.we_p)"].copy(), wave["v(xdut.wlen)"].copy()
    assert post.reopen_margins(wave, [10e-9], VDD)[0] == pytest.approx(100e-12, abs=2e-12)


def test_reopen_before_the_write_ends_is_negative():
    wave = latch_wave()
    time = wave["time"]
    wave["v(xdut.we_p)"] = np.where((time >= 10.8e-9) & (time < 15.5e-9), VDD, 0.0)
    assert post.reopen_margins(wave, [10e-9], VDD)[0] == pytest.approx(-200e-12, abs=2e-12)
    wave["v(xdut.open)"] = np.where(time >= 10.06e-9, 0.0, VDD)
    with pytest.raises(post.MacroError):
        post.reopen_margins(wave, [10e-9], VDD)


def test_interlock_sees_data_latched_in_the_low_phase():
    print("column select latched at 6 ns, before the edge at 10 ns, and enable at 10.7 ns")
    wave = edge_wave()
    time = wave["time"]
    wave["v(xdut.col_i)"] = np.where(time >= 6e-9, VDD, 0.0)
    wave["v(xdut.wd0_i)"] = np.zeros_like(time)
    assert post.interlock_margins(wave, [10e-9], VDD)[0] == pytest.approx(4.7e-9, abs=2e-12)


def test_phase_cpu_from_the_cumulative_times():
    print("search ends at 300 s, the user test at 330 s and the sweep at 480 s")
    log = post.parse_log("MACRO vdd 1.2\nCALDONE 1 3e-6 6\nPHASE search\nTotal analysis time (seconds) = 300\n"
                         "PHASE user\nTotal analysis time (seconds) = 330\nPHASE sweep\n"
                         "Total analysis time (seconds) = 480\n")
    assert post.phase_cpu(log["phases"]) == pytest.approx({"search": 300, "user": 30, "sweep": 150})
    assert log["cpu_s"] == 480


def test_phase_cpu_rejects_garbled_and_backwards():
    with pytest.raises(post.MacroError):
        post.parse_log("MACRO vdd 1.2\nCALDONE 1 3e-6 6\nPHASE lunch\n")
    with pytest.raises(post.MacroError):
        post.parse_log("MACRO vdd 1.2\nCALDONE 1 3e-6 6\nPHASE search\nTotal analysis time (seconds) = many\n")
    with pytest.raises(post.MacroError):
        post.phase_cpu({"search": 300.0, "user": 200.0})


def test_access_cycles_are_the_edges_with_an_enable():
    print("WLEN rises after the edge at 10 ns and not after the one at 0 ns")
    wave = edge_wave()
    assert post.access_cycles(wave, [0.0, 10e-9], VDD) == [10e-9]


def test_acc_latch_uses_its_own_enable():
    print("acc settles 2 ns before the clock complement falls at 10.03 ns")
    wave = latch_wave()
    time = wave["time"]
    wave["v(xdut.clk_n)"] = np.where((time >= 10.03e-9) & (time < 15.03e-9), 0.0, VDD)
    wave["v(xdut.acc_m)"] = np.where(time >= 8.03e-9, VDD, 0.0)
    setup, hold = post.latch_margins(wave, [10e-9], ["acc"], VDD, enable="v(xdut.clk_n)")["acc"]
    assert setup == pytest.approx(2e-9, abs=2e-12)
    assert hold is None


def test_parse_log_reads_a_stalled_sweep():
    print("a sweep whose rail does not follow VREF ends with the two rail moves, moved first")
    log = post.parse_log("MACRO vdd 1.32\nCALDONE 1 2.5e-6 3\nSWEEPSTALL 0.0033 0.0075\n")
    assert log["stall"] == (pytest.approx(0.0033), pytest.approx(0.0075))
    assert post.parse_log("MACRO vdd 1.2\nCALDONE 1 5e-6 6\n")["stall"] is None
    for garbled in ("SWEEPSTALL 0.0033", "SWEEPSTALL 0.0033 x", "SWEEPSTALL 0.0033 0.0075 1"):
        with pytest.raises(post.MacroError):
            post.parse_log("MACRO vdd 1.32\nCALDONE 1 2.5e-6 3\n" + garbled + "\n")
