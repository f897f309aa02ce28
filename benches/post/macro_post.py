#!/usr/bin/env python3
"""Macro bench figures"""
import os
import pathlib
import sys

import numpy as np

CYCLE = 10e-9
READS_EXPECTED = 4
BITS = 8
CELLS = 16
STAGE_USER = 0
KIND_WRITE, KIND_READ = 1, 2
RULE_BELOW_CODE0 = 0.035
PHASES = ("search", "user", "sweep")
DATA_LATCHED = ["row0", "row1", "row2", "row3", "col"] + [f"wd{bit}" for bit in range(8)] + ["wr"]
LATCHED = DATA_LATCHED + ["acc"]


class MacroError(Exception):
    pass


def parse_log(text):
    """Read the control section's event lines."""
    log = {"vdd": None, "caldone": None, "ops": [], "levels": [], "sweepend": None, "code0_level": None,
           "cpu_s": None, "sweep_skipped": False, "phases": {}, "stall": None}
    phase = None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if line.startswith("Total analysis time (seconds) ="):
            try:
                log["cpu_s"] = float(fields[-1])
            except ValueError:
                raise MacroError(f"line {number} is garbled: {line.strip()!r}")
            if phase is not None:
                log["phases"][phase] = log["cpu_s"]
                phase = None
            continue
        if fields and fields[0] == "PHASE":
            if len(fields) != 2 or fields[1] not in PHASES:
                raise MacroError(f"line {number} is garbled: {line.strip()!r}")
            phase = fields[1]
            continue
        if fields and fields[0] == "SWEEPSKIP":
            log["sweep_skipped"] = True
            continue
        if fields and fields[0] == "SWEEPSTALL":
            try:
                moved, asked = float(fields[1]), float(fields[2])
            except (ValueError, IndexError):
                raise MacroError(f"line {number} is garbled: {line.strip()!r}")
            if len(fields) != 3:
                raise MacroError(f"line {number} is garbled: {line.strip()!r}")
            log["stall"] = (moved, asked)
            continue
        if not fields or fields[0] not in ("MACRO", "CALDONE", "OP", "LEVEL", "SWEEPCODE0", "SWEEPEND"):
            continue
        try:
            if fields[0] == "MACRO":
                log["vdd"] = float(fields[2])
            elif fields[0] == "CALDONE":
                log["caldone"] = (int(float(fields[1])), float(fields[2]))
            elif fields[0] == "OP":
                values = [float(value) for value in fields[1:]]
                if len(values) != 15:
                    raise ValueError("OP needs 15 fields")
                log["ops"].append({"stage": int(values[0]), "edge": int(values[1]), "kind": int(values[2]),
                                   "word": int(values[3]), "data": int(values[4]), "time": values[5],
                                   "rail": values[6], "dout": values[7:15]})
            elif fields[0] == "LEVEL":
                values = [float(value) for value in fields[1:]]
                if len(values) != 3 + CELLS:
                    raise ValueError("LEVEL needs 19 fields")
                log["levels"].append({"target": values[1], "rail": values[2],
                                      "fails": [int(value) for value in values[3:]]})
            elif fields[0] == "SWEEPCODE0":
                log["code0_level"] = float(fields[1])
            else:
                log["sweepend"] = int(float(fields[1]))
        except (ValueError, IndexError) as error:
            raise MacroError(f"line {number} is garbled: {line.strip()!r} ({error})")
    if log["vdd"] is None or log["caldone"] is None:
        raise MacroError("the log has no MACRO or CALDONE line, so the deck did not run to its end")
    return log


def read_wave(path):
    """Read a wrdata file with vector names in its first line."""
    path = pathlib.Path(path)
    if not path.exists():
        raise MacroError(f"{path.name} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MacroError(f"{path.name} is too short")
    names = lines[0].split()
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MacroError(f"{path.name} is garbled ({error})")
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MacroError(f"{path.name} has rows that do not match its {len(names)} names")
    return {name: data[:, index] for index, name in enumerate(names)}


def bit_errors(ops, vdd, calibrated=True):
    """Count read bits that differ from what the user test wrote, missing reads counting as all wrong."""
    if not calibrated:
        return READS_EXPECTED * BITS
    user = [op for op in ops if op["stage"] == STAGE_USER]
    memory = {}
    errors = 0
    reads = 0
    for index, op in enumerate(user):
        if op["kind"] == KIND_WRITE:
            memory[op["word"]] = op["data"]
        elif op["kind"] == KIND_READ:
            if index + 1 >= len(user):
                continue
            expected = memory.get(op["word"])
            sampled = user[index + 1]["dout"]
            reads += 1
            errors += sum(1 for value in sampled if expected is None or (value > vdd / 2) != bool(expected))
    return errors + (READS_EXPECTED - min(reads, READS_EXPECTED)) * BITS


def crossing(time, signal, level, start, stop, rising=None):
    """First time in [start, stop] where the signal crosses level, by linear interpolation."""
    inside = np.where((time >= start) & (time <= stop))[0]
    for index in inside[:-1]:
        before, after = signal[index] - level, signal[index + 1] - level
        if before == 0 or before * after < 0:
            if rising is True and after < before:
                continue
            if rising is False and after > before:
                continue
            share = 0.0 if before == after else before / (before - after)
            return time[index] + share * (time[index + 1] - time[index])
    return None


def read_access(wave, read_times, vdd, bits=BITS):
    """Worst time from the clock's rising edge to a toggling sense output, over the given reads."""
    time = wave["time"]
    worst = None
    for edge in read_times:
        clock = crossing(time, wave["v(clk)"], vdd / 2, edge - 1e-9, edge + 0.2e-9, rising=True)
        if clock is None:
            raise MacroError(f"no rising clock edge near {edge * 1e9:.2f} ns")
        for bit in range(bits):
            signal = wave[f"v(xdut.rd{bit})"]
            before = np.interp(clock, time, signal) > vdd / 2
            after = np.interp(clock + CYCLE * 0.95, time, signal) > vdd / 2
            if before == after:
                continue
            output = crossing(time, signal, vdd / 2, clock, clock + CYCLE)
            access = output - clock
            worst = access if worst is None else max(worst, access)
    if worst is None:
        raise MacroError("no sense output toggled in the reads, so read access cannot be measured")
    return worst


def mean_power(wave, start, stop, vdd):
    """Mean supply power over a window, from the supply source's current."""
    time = wave["time"]
    inside = (time >= start) & (time <= stop)
    if stop <= start or inside.sum() < 10:
        raise MacroError("the power window holds too few points")
    current = -wave["i(vvdd)"][inside]
    energy = np.trapezoid(current, time[inside]) * vdd
    return energy / (time[inside][-1] - time[inside][0])


def code_levels(wave, vdd):
    """Rail level just before each word-line pulse, grouped by the code on the CODE pins."""
    time = wave["time"]
    clock = wave["v(clk)"]
    word_line = wave["v(xdut.wl15)"]
    levels = {}
    index = 1
    while index < len(time):
        if clock[index - 1] < vdd / 2 <= clock[index]:
            edge = time[index]
            rises = crossing(time, word_line, 0.1 * max(wave["v(vdd_wl)"][index], 0.3), edge, edge + 3e-9, rising=True)
            if rises is not None:
                code = sum((wave[f"v(code{bit})"][index] > vdd / 2) << bit for bit in range(4))
                levels.setdefault(code, []).append(np.interp(edge, time, wave["v(vdd_wl)"]))
        index += 1
    return {code: float(np.median(values)) for code, values in levels.items()}


def sweep_thresholds(levels):
    """Each cell's threshold: the lowest level from which every higher scanned level passes."""
    if not levels:
        raise MacroError("the sweep judged no level")
    ordered = sorted(levels, key=lambda level: -level["rail"])
    thresholds = []
    again = 0
    for cell in range(CELLS):
        passes = [level["fails"][cell] == 0 for level in ordered]
        threshold = None
        for level, passed in zip(ordered, passes):
            if not passed:
                break
            threshold = level["rail"]
        first_fail = passes.index(False) if False in passes else None
        if first_fail is not None and any(passes[first_fail:]):
            again += 1
        thresholds.append(threshold)
    return thresholds, again


def weakest_threshold(levels, thresholds, at_code0):
    """The weakest cell's threshold, or None where the scan never bracketed it.

    A cell that failed at the top of the scan counts one code step above it. A scan in which no
    cell failed at any level has found no threshold, unless it was the code-0 level alone, which
    the locked row's rule below code 0 then judges."""
    if not levels:
        raise MacroError("the sweep judged no level")
    if not any(sum(level["fails"]) for level in levels) and not at_code0:
        return None
    if any(threshold is None for threshold in thresholds):
        return max(level["rail"] for level in levels) + 0.025
    return max(thresholds)


def margin(v_lock, weakest, v_code0, below_code0=False):
    """Margin of the locked level over the weakest threshold, by the locked row's rule below code 0.

    below_code0 is set when every cell passed at the measured level of code 0, so the threshold
    lies below the lowest code even where the scan's quantization puts it at that level.
    """
    effective = v_code0 - RULE_BELOW_CODE0 if below_code0 or weakest < v_code0 else weakest
    return v_lock - effective


def passes_at(levels, rail):
    """True when every cell passed at the scanned level whose rail is the given one."""
    matches = [level for level in levels if abs(level["rail"] - rail) < 1e-6]
    if not matches:
        raise MacroError(f"no scanned level at {rail * 1e3:.2f} mV")
    return all(sum(level["fails"]) == 0 for level in matches)


def rising_edges(time, clock, vdd, start=0.0, stop=None):
    """Times of the clock's rising crossings of VDD/2 inside a window."""
    stop = time[-1] if stop is None else stop
    above = clock > vdd / 2
    indices = np.where(~above[:-1] & above[1:])[0]
    edges = []
    for index in indices:
        share = (vdd / 2 - clock[index]) / (clock[index + 1] - clock[index])
        edge = time[index] + share * (time[index + 1] - time[index])
        if start <= edge <= stop:
            edges.append(edge)
    return edges


def code_at(wave, when, vdd):
    return sum(int(np.interp(when, wave["time"], wave[f"v(code{bit})"]) > vdd / 2) << bit for bit in range(4))


def sense_splits(wave, vdd, bits=BITS):
    """Smallest data-line split over the bits at each rise of SAE, with the code at that time."""
    time = wave["time"]
    splits = []
    for fire in rising_edges(time, wave["v(xdut.sae)"], vdd):
        split = min(abs(np.interp(fire, time, wave[f"v(xdut.dl{bit})"])
                        - np.interp(fire, time, wave[f"v(xdut.dlb{bit})"])) for bit in range(bits))
        splits.append((code_at(wave, fire, vdd), fire, split))
    if not splits:
        raise MacroError("SAE never rose, so no split at SAE can be measured")
    return splits


def word_line_rises(wave, vdd):
    """10 to 90 % rise of wl15 and clock edge to 90 %, with the code, for every word-line pulse."""
    time = wave["time"]
    rises = []
    for edge in rising_edges(time, wave["v(clk)"], vdd):
        rail = np.interp(edge, time, wave["v(vdd_wl)"])
        window = (edge, edge + 0.6 * CYCLE)
        low = crossing(time, wave["v(xdut.wl15)"], 0.1 * rail, *window, rising=True)
        if low is None:
            continue
        high = crossing(time, wave["v(xdut.wl15)"], 0.9 * rail, low, window[1], rising=True)
        if high is None:
            raise MacroError(f"wl15 rose at {low * 1e9:.2f} ns but never reached 90 % of the rail")
        rises.append((code_at(wave, edge, vdd), high - low, high - edge))
    if not rises:
        raise MacroError("wl15 never rose")
    return rises


def phase_cpu(phases):
    """CPU seconds of each phase from the cumulative analysis time printed at its end."""
    spent = {}
    before = 0.0
    for name in PHASES:
        if name not in phases:
            continue
        if phases[name] < before:
            raise MacroError(f"the analysis time runs backwards at the end of the {name} phase")
        spent[name] = phases[name] - before
        before = phases[name]
    return spent


def crossings(time, signal, level, start, stop):
    """Every time in [start, stop] where the signal crosses level, by linear interpolation."""
    inside = np.where((time >= start) & (time <= stop))[0]
    if len(inside) < 2:
        return []
    segment = signal[inside] - level
    found = np.where((segment[:-1] == 0) | (segment[:-1] * segment[1:] < 0))[0]
    times = []
    for index in found:
        before, after = segment[index], segment[index + 1]
        share = 0.0 if before == after else before / (before - after)
        first = inside[index]
        times.append(time[first] + share * (time[first + 1] - time[first]))
    return times


def latch_margins(wave, edges, names, vdd, enable="v(xdut.open)"):
    """Setup and hold of each latched input around its latch's closing after each rising edge.

    A latch closes when its enable falls after the edge. Setup is the closing less the input's last
    change before it (back to a cycle before), hold the input's first change after it less the
    closing (up to the latch's next opening). Inputs that do not change give no figure.
    Returns {name: (worst setup, worst hold)} with None where no change was seen."""
    time = wave["time"]
    enable = wave[enable]
    worst = {name: [None, None] for name in names}
    for edge in edges:
        close = crossing(time, enable, vdd / 2, edge - 0.2e-9, edge + 0.5 * CYCLE, rising=False)
        if close is None:
            raise MacroError(f"the latches did not close after the edge at {edge * 1e9:.2f} ns")
        reopen = crossing(time, enable, vdd / 2, close, close + CYCLE, rising=True)
        reopen = close + CYCLE if reopen is None else reopen
        for name in names:
            signal = wave[f"v(xdut.{name}_m)"]
            before = crossings(time, signal, vdd / 2, close - CYCLE + 0.5e-9, close)
            after = crossings(time, signal, vdd / 2, close, reopen)
            if before:
                setup = close - before[-1]
                worst[name][0] = setup if worst[name][0] is None else min(worst[name][0], setup)
            if after:
                hold = after[0] - close
                worst[name][1] = hold if worst[name][1] is None else min(worst[name][1], hold)
    return {name: tuple(values) for name, values in worst.items()}


def access_cycles(wave, edges, vdd):
    """The rising edges after which the word-line enable rises within the high phase."""
    time = wave["time"]
    return [edge for edge in edges
            if crossing(time, wave["v(xdut.wlen)"], vdd / 2, edge, edge + 0.5 * CYCLE, rising=True) is not None]


def reopen_margins(wave, edges, vdd):
    """Time from the later fall of the word-line enable and the write pulse to the latches' reopening."""
    time = wave["time"]
    margins = []
    for edge in edges:
        window = (edge, edge + CYCLE)
        wlen = crossing(time, wave["v(xdut.wlen)"], vdd / 2, *window, rising=False)
        write = crossing(time, wave["v(xdut.we_p)"], vdd / 2, *window, rising=False)
        ended = [value for value in (wlen, write) if value is not None]
        if not ended:
            continue
        opened = crossing(time, wave["v(xdut.open)"], vdd / 2, edge + 0.1 * CYCLE, edge + CYCLE, rising=True)
        if opened is None:
            raise MacroError(f"the latches did not reopen after the access at {edge * 1e9:.2f} ns")
        margins.append(opened - max(ended))
    if not margins:
        raise MacroError("no access ended, so the latches' reopening cannot be judged")
    return margins


def interlock_margins(wave, edges, vdd):
    """Time from the last of column select and data to the word-line enable, in each access cycle.

    The latched column select and data change while the latches are open, in the low phase before
    the edge, so the window runs from the falling edge before it to the falling edge after it."""
    time = wave["time"]
    margins = []
    for edge in edges:
        window = (edge, edge + 0.6 * CYCLE)
        enable = crossing(time, wave["v(xdut.wlen)"], vdd / 2, *window, rising=True)
        if enable is None:
            raise MacroError(f"no word-line enable after the edge at {edge * 1e9:.2f} ns")
        moved = [crossings(time, wave[name], vdd / 2, edge - 0.5 * CYCLE, edge + 0.5 * CYCLE)
                 for name in ("v(xdut.col_i)", "v(xdut.wd0_i)")]
        arrivals = [times[-1] for times in moved if times]
        if arrivals:
            margins.append(enable - max(arrivals))
    if not margins:
        raise MacroError("neither column select nor data moved in the user test")
    return margins


def main(folder):
    folder = pathlib.Path(folder)
    log_path = folder / "run.log"
    if not log_path.exists():
        raise MacroError("run.log is missing")
    log = parse_log(log_path.read_text(errors="replace"))
    vdd = log["vdd"]
    calibrated = log["caldone"][0] == 1
    wave = read_wave(folder / "macro_wave.txt")
    print(f"macro post: vdd {vdd} V, calibrated {calibrated}, {len(log['ops'])} ops, {len(log['levels'])} sweep levels")

    # function
    print(f"bit_errors = {bit_errors(log['ops'], vdd, calibrated)}")
    end = wave["time"][-1]
    cal_err = int(wave["v(cal_err)"][-1] > vdd / 2)
    code = sum((wave[f"v(code{bit})"][-1] > vdd / 2) << bit for bit in range(4))
    print(f"cal_err = {cal_err}")
    print(f"code_locked = {code}")
    if not calibrated:
        return

    # read access and power over the user test
    user = [op for op in log["ops"] if op["stage"] == STAGE_USER]
    read_times = [op["time"] for op in user if op["kind"] == KIND_READ]
    print(f"t_read_ns = {read_access(wave, read_times, vdd) * 1e9:.4f}")
    start = user[0]["time"]
    stop = user[-1]["time"]
    if stop > end:
        raise MacroError("the waveform ends before the user test")
    print(f"p_analog_mw = {mean_power(wave, start, stop, vdd) * 1e3:.5f}")

    # sense split, word-line rise and input interlock
    splits = sense_splits(wave, vdd)
    lowest_read = min(code for code, _, _ in splits)
    print(f"code_lowest_read = {lowest_read}")
    print(f"split_lowest_mv = {min(split for code, _, split in splits if code == lowest_read) * 1e3:.2f}")
    print(f"split_min_mv = {min(split for _, _, split in splits) * 1e3:.2f}")
    rises = word_line_rises(wave, vdd)
    lowest_rise = min(code for code, _, _ in rises)
    at_lowest = [rise for rise in rises if rise[0] == lowest_rise]
    print(f"code_lowest_pulse = {lowest_rise}")
    print(f"wl_rise_lowest_ns = {max(rise for _, rise, _ in at_lowest) * 1e9:.4f}")
    print(f"t_wl90_lowest_ns = {max(delay for _, _, delay in at_lowest) * 1e9:.4f}")
    access_edges = [op["time"] - 0.02e-9 for op in user if op["kind"] in (KIND_WRITE, KIND_READ)]
    print(f"interlock_margin_ps = {min(interlock_margins(wave, access_edges, vdd)) * 1e12:.1f}")

    # setup and hold of the port latches, user path and every search output
    # The data latches close only for an access, acc's at every edge.
    search_edges = rising_edges(wave["time"], wave["v(clk)"], vdd, start=CYCLE, stop=log["caldone"][1])
    search_access = access_cycles(wave, search_edges, vdd)
    for path, edges, accesses in (("user", access_edges, access_edges), ("search", search_edges, search_access)):
        margins = latch_margins(wave, accesses, DATA_LATCHED, vdd)
        margins |= latch_margins(wave, edges, ["acc"], vdd, enable="v(xdut.clk_n)")
        for side, index in (("setup", 0), ("hold", 1)):
            seen = {name: values[index] for name, values in margins.items() if values[index] is not None}
            if not seen:
                raise MacroError(f"no latched input changed on the {path} path, so its {side} is unknown")
            if path == "search":
                for name, value in seen.items():
                    print(f"{side}_search_{name}_ps = {value * 1e12:.1f}")
            print(f"{side}_{path}_ps = {min(seen.values()) * 1e12:.1f}")
    reopen = reopen_margins(wave, search_access + access_edges, vdd)
    print(f"reopen_margin_ps = {min(reopen) * 1e12:.1f}")
    for name, seconds in phase_cpu(log["phases"]).items():
        print(f"cpu_{name}_s = {seconds:.1f}")

    # levels of the codes seen during the search, and the locked level
    levels = code_levels(wave, vdd)
    for visited in sorted(levels):
        print(f"v_code{visited}_mv = {levels[visited] * 1e3:.2f}")
    writes = [op["rail"] for op in user if op["kind"] == KIND_WRITE]
    v_lock = float(np.median(writes))
    print(f"v_lock_mv = {v_lock * 1e3:.2f}")
    if 0 in levels:
        v_code0 = levels[0]
        print("v_code0 measured during the search")
    else:
        lowest = min(levels)
        v_code0 = levels[lowest] - 0.025 * lowest
        print(f"v_code0 estimated from code {lowest} less nominal steps")
    print(f"v_code0_est_mv = {v_code0 * 1e3:.2f}")

    # direct sweep, run where mismatch is drawn
    if log["sweep_skipped"]:
        if log["levels"]:
            raise MacroError("the log says the sweep was skipped but holds sweep levels")
        print("macro post: no mismatch drawn, so the run has no direct sweep")
        if log["cpu_s"] is not None:
            print(f"cpu_s = {log['cpu_s']:.1f}")
        return
    thresholds, again = sweep_thresholds(log["levels"])
    weakest = weakest_threshold(log["levels"], thresholds, log["code0_level"] is not None)
    print(f"cells_pass_fail_pass = {again}")
    print(f"sweep_levels = {len(log['levels'])}")
    if log["cpu_s"] is not None:
        print(f"cpu_s = {log['cpu_s']:.1f}")
    if weakest is None:
        lowest = min(level["rail"] for level in log["levels"])
        print(f"macro post: no cell failed down to {lowest * 1e3:.2f} mV, so the sweep did not reach "
              "the weakest threshold and the run gives no wl_margin_mv")
        if log["stall"] is not None:
            moved, asked = log["stall"]
            print(f"macro post: the sweep ended where the rail had followed VREF by {moved * 1e3:.2f} mV "
                  f"against at least {asked * 1e3:.2f} mV")
        return
    if any(threshold is None for threshold in thresholds):
        print("a cell failed at the top of the sweep")
    print(f"thr_weakest_mv = {weakest * 1e3:.2f}")
    below = False
    if log["code0_level"] is not None:
        v_code0 = log["code0_level"]
        below = passes_at(log["levels"], v_code0)
        print(f"v_code0_sweep_mv = {v_code0 * 1e3:.2f}, every cell passes there: {below}")
    print(f"wl_margin_mv = {margin(v_lock, weakest, v_code0, below) * 1e3:.2f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MacroError as error:
        print(f"macro post: {error}", file=sys.stderr)
        sys.exit(1)
