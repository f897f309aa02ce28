#!/usr/bin/env python3
"""Settling time, settled levels and step sizes of VDD_WL from the reg_step transient."""
import os
import sys

import numpy as np

COARSE_BAND = 5e-3
TENTH_BAND = 2.5e-3
FINE_BAND = 0.5e-3
FINAL_WINDOW = 20e-9
EDGE_GROUP = 1e-9
CODES = range(16)


class StepDataError(Exception):
    pass


def read_wave(path):
    """Return time, VDD_WL and the four code bits (code0 first) from the wrdata file."""
    if not os.path.isfile(path):
        raise StepDataError(f"{path}: missing")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise StepDataError(f"{path}: unreadable ({error})") from error
    if data.shape[1] != 6:
        raise StepDataError(f"{path}: expected 6 columns, found {data.shape[1]}")
    if data.shape[0] < 100:
        raise StepDataError(f"{path}: only {data.shape[0]} points")
    if not np.all(np.isfinite(data)):
        raise StepDataError(f"{path}: holds nan or inf")
    if np.any(np.diff(data[:, 0]) < 0):
        raise StepDataError(f"{path}: time runs backwards")
    return data[:, 0], data[:, 1], data[:, 2:6]


def decode_codes(bits):
    """Code at every sample, each bit judged against half of the highest logic level."""
    threshold = 0.5 * np.max(bits)
    if threshold <= 0:
        raise StepDataError("code bits never go high")
    weights = np.array([1, 2, 4, 8])
    return ((bits > threshold) * weights).sum(axis=1)


def find_edges(time, codes):
    """Code changes as (time, new code). Changes closer than EDGE_GROUP form one edge."""
    changes = np.nonzero(np.diff(codes))[0] + 1
    edges = []
    for index in changes:
        if edges and time[index] - edges[-1][0] < EDGE_GROUP:
            edges[-1] = (edges[-1][0], int(codes[index]))
        else:
            edges.append((float(time[index]), int(codes[index])))
    return edges


def final_level(time, value, end):
    inside = (time >= end - FINAL_WINDOW) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise StepDataError(f"too few points before {end * 1e9:.1f} ns to take a final level")
    return float(np.mean(value[inside]))


def settle_time(time, value, start, end, band, final):
    """Time after start until value stays within band of final.

    Returns the time and a flag that is False when the value was still outside the
    band in the final window, where the time is then only a lower bound."""
    inside = (time >= start) & (time <= end)
    segment_time = time[inside]
    error = np.abs(value[inside] - final)
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        return 0.0, True
    last = outside[-1]
    if last + 1 >= len(segment_time):
        return end - start, False
    # interpolate the last entry into the band
    e0, e1 = error[last], error[last + 1]
    t0, t1 = segment_time[last], segment_time[last + 1]
    entry = t0 + (e0 - band) / (e0 - e1) * (t1 - t0) if e0 != e1 else t1
    settled = entry < end - FINAL_WINDOW
    return entry - start, settled


def settled_levels(time, value, segments):
    """Level of each code, from its longest hold.

    A full-scale step still creeps at the end of a short hold, so a step is settled against
    the level of the longest hold of its code. Holds within EDGE_GROUP of the longest are
    averaged, which takes the mean of the approach from above and from below."""
    longest = {}
    for start, end, code in segments:
        longest[code] = max(longest.get(code, 0.0), end - start)
    levels = {}
    for start, end, code in segments:
        if end - start >= longest[code] - EDGE_GROUP:
            levels.setdefault(code, []).append(final_level(time, value, end))
    return {code: float(np.mean(v)) for code, v in levels.items()}


def analyse(time, value, codes):
    edges = find_edges(time, codes)
    if not edges:
        raise StepDataError("no code edge found")
    boundaries = [(float(time[0]), int(codes[0]))] + edges
    segments = []
    for i, (start, code) in enumerate(boundaries):
        end = boundaries[i + 1][0] if i + 1 < len(boundaries) else float(time[-1])
        segments.append((start, end, code))
    levels = settled_levels(time, value, segments)
    steps = []
    for i in range(1, len(segments)):
        start, end, code = segments[i]
        final = levels[code]
        coarse, coarse_ok = settle_time(time, value, start, end, COARSE_BAND, final)
        tenth, tenth_ok = settle_time(time, value, start, end, TENTH_BAND, final)
        fine, fine_ok = settle_time(time, value, start, end, FINE_BAND, final)
        steps.append({"from": segments[i - 1][2], "to": code, "coarse": coarse, "coarse_ok": coarse_ok,
                      "tenth": tenth, "tenth_ok": tenth_ok, "fine": fine, "fine_ok": fine_ok})
    return levels, steps


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "step_wave.txt")
    print(f"step_post: reading {path}")
    time, value, bits = read_wave(path)
    levels, steps = analyse(time, value, decode_codes(bits))
    missing = [code for code in CODES if code not in levels]
    if missing:
        raise StepDataError(f"codes {missing} never held")
    unsettled = [s for s in steps if not s["coarse_ok"]]
    if unsettled:
        worst = unsettled[0]
        raise StepDataError(f"step {worst['from']} to {worst['to']} not within 5 mV by the next edge")
    print(f"step_post: {len(steps)} steps")

    coarse = max(steps, key=lambda s: s["coarse"])
    tenth = max(steps, key=lambda s: s["tenth"])
    fine = max(steps, key=lambda s: s["fine"])
    print(f"step_post: slowest to 5 mV is {coarse['from']} to {coarse['to']}, "
          f"to 0.5 mV is {fine['from']} to {fine['to']}")
    if not all(s["fine_ok"] for s in steps):
        print("step_post: a step was not within 0.5 mV by the next edge, "
              "so t_settle_fine_ns is a lower bound", file=sys.stderr)
    print(f"t_settle_ns = {coarse['coarse'] * 1e9:.1f}")

    # Settling to a tenth of a step sets the search's wait before each trial
    print(f"step_post: slowest to 2.5 mV is {tenth['from']} to {tenth['to']}")
    if not all(s["tenth_ok"] for s in steps):
        print("step_post: a step was not within 2.5 mV by the next edge, "
              "so t_settle_tenth_ns is a lower bound", file=sys.stderr)
    print(f"t_settle_tenth_ns = {tenth['tenth'] * 1e9:.1f}")
    print(f"t_settle_fine_ns = {fine['fine'] * 1e9:.1f}")

    for code in CODES:
        print(f"level_{code}_mv = {levels[code] * 1e3:.2f}")
    step_sizes = [(levels[code + 1] - levels[code]) * 1e3 for code in range(15)]
    for code, size in enumerate(step_sizes):
        print(f"step_{code}_mv = {size:.2f}")
    print(f"step_min_mv = {min(step_sizes):.2f}")
    print(f"step_max_mv = {max(step_sizes):.2f}")
    print(f"step_error_mv = {max(abs(size - 25) for size in step_sizes):.2f}")
    errors = [levels[code] * 1e3 - (600 + 25 * code) for code in CODES]
    print(f"level_error_mv = {max(abs(e) for e in errors):.2f}")


if __name__ == "__main__":
    try:
        main()
    except StepDataError as error:
        print(f"step_post: {error}", file=sys.stderr)
        sys.exit(1)
