#!/usr/bin/env python3
"""Port bench figures"""
import os
import pathlib
import sys

import numpy as np

CYCLE = 10e-9
TEST_WINDOW = 0.8e-9      # a pin that crosses this close to a rising edge is a sweep test
JUDGE_AT = 4e-9           # the latched value is read here, before the falling edge
SETTLE_BEFORE = 3e-9      # start of the window in which a latch output may still settle
INTERLOCK = 50e-12        # row, column, data and WE must settle this long before WLEN rises
TOLERANCE = 0.1           # share of the supply that a level may stray from its rail
MIN_TESTS = 5

# each port pin, its latch output and the event its setup is judged against
PINS = {"addr0": "col_i", "addr1": "row0_i", "addr2": "row1_i", "addr3": "row2_i", "addr4": "row3_i",
        "din0": "wd0_i", "we": "wr_i", "en": "acc_i"}
GROUPS = {"addr": ["addr0", "addr1", "addr2", "addr3", "addr4"], "din": ["din0"], "we": ["we"], "en": ["en"]}


class PortError(Exception):
    pass


def parse_log(text):
    """The supply, the run's end and the expected levels from the control section's lines."""
    log = {"vdd": None, "end": None, "expect": []}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] not in ("PORT", "EXPECT"):
            continue
        try:
            if fields[0] == "PORT":
                if len(fields) != 3:
                    raise ValueError("PORT needs 2 fields")
                log["vdd"], log["end"] = float(fields[1]), float(fields[2])
            else:
                if len(fields) != 5 or fields[4] not in ("0", "1"):
                    raise ValueError("EXPECT needs a vector, two times and a level of 0 or 1")
                log["expect"].append((fields[1], float(fields[2]), float(fields[3]), int(fields[4])))
        except ValueError as error:
            raise PortError(f"line {number} is garbled: {line.strip()!r} ({error})")
    if log["vdd"] is None:
        raise PortError("the log has no PORT line, so the deck did not run to its end")
    if not log["expect"]:
        raise PortError("the log has no EXPECT line")
    return log


def read_wave(path):
    """Read a wrdata file with vector names in its first line."""
    path = pathlib.Path(path)
    if not path.exists():
        raise PortError(f"{path.name} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 10:
        raise PortError(f"{path.name} is too short")
    names = lines[0].split()
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise PortError(f"{path.name} is garbled ({error})")
    if data.ndim != 2 or data.shape[1] != len(names):
        raise PortError(f"{path.name} has rows that do not match its names")
    if np.any(np.diff(data[:, 0]) < 0):
        raise PortError(f"{path.name} has time running backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def crossings(time, signal, level, start, stop, rising=None):
    """Every time in [start, stop] where the signal crosses level, by linear interpolation."""
    inside = np.where((time >= start) & (time <= stop))[0]
    if len(inside) < 2:
        return []
    segment = signal[inside] - level
    found = np.where(((segment[:-1] < 0) & (segment[1:] >= 0)) | ((segment[:-1] > 0) & (segment[1:] <= 0)))[0]
    times = []
    for index in found:
        before, after = segment[index], segment[index + 1]
        if rising is not None and (after > before) != rising:
            continue
        first = inside[index]
        share = before / (before - after)
        times.append(time[first] + share * (time[first + 1] - time[first]))
    return times


def value_at(time, signal, at):
    if not time[0] <= at <= time[-1]:
        raise PortError(f"{at * 1e9:.3f} ns lies outside the waveform")
    return float(np.interp(at, time, signal))


def window(time, signal, start, stop):
    """The signal's samples in [start, stop], with both ends interpolated."""
    if start < time[0] or stop > time[-1] or stop < start:
        raise PortError(f"the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the waveform")
    inside = signal[(time > start) & (time < stop)]
    return np.concatenate(([value_at(time, signal, start)], inside, [value_at(time, signal, stop)]))


def vector(wave, name):
    if name not in wave:
        raise PortError(f"{name} is not in the waveform")
    return wave[name]


def check_expected(wave, expect, vdd):
    """Count the windows in which a vector strays more than the tolerance from its expected rail."""
    time = wave["time"]
    errors = 0
    for name, start, stop, level in expect:
        samples = window(time, vector(wave, name), start, stop)
        worst = float(np.max(np.abs(samples - level * vdd)))
        if worst > TOLERANCE * vdd:
            errors += 1
            print(f"port post: {name} strays {worst * 1e3:.0f} mV from {level} between "
                  f"{start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return errors


def clock_edges(wave, vdd):
    time = wave["time"]
    edges = crossings(time, vector(wave, "v(clk)"), vdd / 2, time[0], time[-1], rising=True)
    if len(edges) < 2:
        raise PortError("the waveform holds fewer than two rising clock edges")
    return edges


def latch_timing(wave, edges, vdd):
    """Close delay from each rising CLK edge that starts an access, and reopening less the later fall
    of WLEN and WE_P in the same cycle. The data latches stay open through an idle cycle, and a
    cycle in which EN moves near the edge may start a partial access, so neither is judged.

    Returns (closing delays, reopening margins), one of each for every access."""
    time = wave["time"]
    enable = vector(wave, "v(open)")
    closes, margins = [], []
    for edge in edges:
        if edge + CYCLE > time[-1]:
            break
        if not crossings(time, vector(wave, "v(wlen)"), vdd / 2, edge, edge + 0.5 * CYCLE, rising=True):
            continue

        # skip an access that EN starts inside its own setup and hold window
        if crossings(time, vector(wave, "v(en)"), vdd / 2, edge - TEST_WINDOW, edge + TEST_WINDOW):
            continue
        close = crossings(time, enable, vdd / 2, edge - 0.2e-9, edge + 0.5 * CYCLE, rising=False)
        if not close:
            raise PortError(f"the latches did not close for the access at {edge * 1e9:.2f} ns")
        closes.append(close[0] - edge)
        ended = [times[-1] for times in
                 (crossings(time, vector(wave, name), vdd / 2, edge, edge + CYCLE, rising=False)
                  for name in ("v(wlen)", "v(we_p)")) if times]
        opened = crossings(time, enable, vdd / 2, close[0], edge + CYCLE, rising=True)
        if not opened:
            raise PortError(f"the latches did not reopen after the access at {edge * 1e9:.2f} ns")
        margins.append(opened[0] - max(ended))
    if not closes:
        raise PortError("no access in the waveform, so the latches' closing cannot be judged")
    return closes, margins


def sweep_tests(wave, edges, vdd):
    """One test for each pin that crosses half the supply within the test window of a rising edge.

    A test is (pin, rising, offset, setup passed, hold passed). Setup passes when the latch output
    holds the new level at the judging time and last crossed half the supply before its deadline:
    the rise of clk_b for EN, whose latched level gates the clock, and the rise of WLEN less the
    interlock for the others. Hold passes when the latch output stays within the tolerance of the
    old level from the edge to the judging time."""
    time = wave["time"]
    tests = []
    for edge in edges:
        if edge + JUDGE_AT > time[-1]:
            break
        for pin, latched in PINS.items():
            moves = crossings(time, vector(wave, f"v({pin})"), vdd / 2, edge - TEST_WINDOW, edge + TEST_WINDOW)
            if not moves:
                continue
            if len(moves) > 1:
                raise PortError(f"{pin} crosses {len(moves)} times near the edge at {edge * 1e9:.2f} ns")
            offset = moves[0] - edge
            rising = value_at(time, vector(wave, f"v({pin})"), edge - TEST_WINDOW) < vdd / 2
            new, old = (vdd, 0.0) if rising else (0.0, vdd)
            output = vector(wave, f"v({latched})")
            if pin == "en":
                deadline = crossings(time, vector(wave, "v(clk_b)"), vdd / 2, edge - 0.5e-9, edge + 1e-9, rising=True)
                if not deadline:
                    raise PortError(f"clk_b does not rise near the edge at {edge * 1e9:.2f} ns")
                deadline = deadline[0]
            else:
                enable = crossings(time, vector(wave, "v(wlen)"), vdd / 2, edge, edge + JUDGE_AT, rising=True)
                if not enable:
                    raise PortError(f"no word-line enable after the edge at {edge * 1e9:.2f} ns, where {pin} is swept")
                deadline = enable[0] - INTERLOCK
            settled = crossings(time, output, vdd / 2, edge - SETTLE_BEFORE, edge + JUDGE_AT)
            captured = abs(value_at(time, output, edge + JUDGE_AT) - new) < TOLERANCE * vdd
            setup = captured and (not settled or settled[-1] <= deadline)
            hold = float(np.max(np.abs(window(time, output, edge, edge + JUDGE_AT) - old))) < TOLERANCE * vdd
            tests.append((pin, rising, offset, setup, hold))
    return tests


def setup_hold(tests):
    """Setup and hold of one pin in one direction from its tests.

    Setup is the latest offset before which every test captured the new level, negated, so that it
    counts time before the edge. Hold is the earliest offset after which every test kept the old one."""
    if len(tests) < MIN_TESTS:
        raise PortError(f"only {len(tests)} sweep tests")
    ordered = sorted(tests, key=lambda test: test[0])
    if not ordered[0][1]:
        raise PortError(f"the sweep starts inside the setup window, at {ordered[0][0] * 1e12:.0f} ps")
    if not ordered[-1][2]:
        raise PortError(f"the sweep ends inside the hold window, at {ordered[-1][0] * 1e12:.0f} ps")
    latest = ordered[0][0]
    for offset, setup, _ in ordered:
        if not setup:
            break
        latest = offset
    earliest = ordered[-1][0]
    for offset, _, hold in reversed(ordered):
        if not hold:
            break
        earliest = offset
    return -latest, earliest


def pin_figures(tests):
    """Worst setup and hold of each pin over its two directions."""
    figures = {}
    for pin in PINS:
        worst = None
        for rising in (True, False):
            mine = [(offset, setup, hold) for name, up, offset, setup, hold in tests if name == pin and up == rising]
            try:
                setup, hold = setup_hold(mine)
            except PortError as error:
                raise PortError(f"{pin} {'rising' if rising else 'falling'}: {error}")
            worst = (setup, hold) if worst is None else (max(worst[0], setup), max(worst[1], hold))
        figures[pin] = worst
    return figures


def main(folder):
    folder = pathlib.Path(folder)
    log_path = folder / "run.log"
    if not log_path.exists():
        raise PortError("run.log is missing")
    log = parse_log(log_path.read_text(errors="replace"))
    vdd = log["vdd"]
    wave = read_wave(folder / "port_wave.txt")
    if abs(wave["time"][-1] - log["end"]) > 1e-5 * log["end"]:
        raise PortError("the waveform does not end where the run did")
    print(f"port post: vdd {vdd} V, {len(log['expect'])} expected levels, run of {log['end'] * 1e9:.1f} ns")

    # search write, user reads and writes
    print(f"function_errors = {check_expected(wave, log['expect'], vdd)}")

    # latch enable against the clock, the word-line enable and the write pulse
    edges = clock_edges(wave, vdd)
    closes, margins = latch_timing(wave, edges, vdd)
    print(f"t_close_ps = {max(closes) * 1e12:.1f}")
    print(f"reopen_margin_ps = {min(margins) * 1e12:.1f}")

    # setup and hold from the sweeps
    tests = sweep_tests(wave, edges, vdd)
    figures = pin_figures(tests)
    for pin, (setup, hold) in figures.items():
        print(f"port post: {pin} setup {setup * 1e12:.0f} ps, hold {hold * 1e12:.0f} ps")
    for group, pins in GROUPS.items():
        print(f"setup_{group}_ns = {max(figures[pin][0] for pin in pins) * 1e9:.3f}")
        print(f"hold_{group}_ns = {max(figures[pin][1] for pin in pins) * 1e9:.3f}")
    print(f"t_setup_ns = {max(setup for setup, _ in figures.values()) * 1e9:.3f}")
    print(f"t_hold_ns = {max(hold for _, hold in figures.values()) * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except PortError as error:
        print(f"port post: {error}", file=sys.stderr)
        sys.exit(1)
