#!/usr/bin/env python3
"""Phase margin and DC loop gain of the VDD_WL regulator from the reg_loop AC runs."""
import math
import os
import sys

import numpy as np

CODES = range(16)
MIN_POINTS = 20


class LoopDataError(Exception):
    pass


def read_ac_file(path):
    """Return frequency, return node and injected node phasors from one wrdata file."""
    if not os.path.isfile(path):
        raise LoopDataError(f"{path}: missing")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise LoopDataError(f"{path}: unreadable ({error})") from error
    if data.shape[1] != 5:
        raise LoopDataError(f"{path}: expected 5 columns, found {data.shape[1]}")
    if data.shape[0] < MIN_POINTS:
        raise LoopDataError(f"{path}: only {data.shape[0]} points")
    if not np.all(np.isfinite(data)):
        raise LoopDataError(f"{path}: holds nan or inf")
    freq = data[:, 0]
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise LoopDataError(f"{path}: frequencies are not positive and rising")
    returned = data[:, 1] + 1j * data[:, 2]
    injected = data[:, 3] + 1j * data[:, 4]
    if np.any(np.abs(injected) == 0):
        raise LoopDataError(f"{path}: injected node is zero")
    return freq, returned, injected


def return_ratio(returned, injected):
    """Loop gain T = -v(return)/v(injected), positive at DC for negative feedback."""
    return -returned / injected


def phase_margin(freq, loop):
    """Worst phase margin over every unity-gain crossing, and the frequency of that crossing."""
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 90:
        raise LoopDataError("return ratio is negative at the lowest frequency, so the loop feeds back positively")
    magnitude_db = 20 * np.log10(np.abs(loop))
    log_freq = np.log10(freq)
    crossings = []
    for i in range(len(freq) - 1):
        if magnitude_db[i] >= 0 > magnitude_db[i + 1]:
            share = magnitude_db[i] / (magnitude_db[i] - magnitude_db[i + 1])
            crossing_phase = phase[i] + share * (phase[i + 1] - phase[i])
            crossing_freq = 10 ** (log_freq[i] + share * (log_freq[i + 1] - log_freq[i]))
            crossings.append((180.0 + crossing_phase, crossing_freq))
    if not crossings:
        raise LoopDataError("no unity-gain crossing within the swept band")
    return min(crossings)


def dc_gain_db(loop):
    return 20 * math.log10(abs(loop[0]))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"loop_post: reading {len(CODES)} AC runs in {folder}")
    margins, gains = [], []
    for code in CODES:
        freq, returned, injected = read_ac_file(os.path.join(folder, f"loop_code{code}.txt"))
        loop = return_ratio(returned, injected)
        margin, crossing = phase_margin(freq, loop)
        gain = dc_gain_db(loop)
        margins.append(margin)
        gains.append(gain)
        print(f"pm_code{code}_deg = {margin:.2f}")
        print(f"gain_code{code}_db = {gain:.2f}")
        print(f"f_unity_code{code}_mhz = {crossing / 1e6:.3f}")
    print(f"pm_deg = {min(margins):.2f}")
    print(f"gain_db = {min(gains):.2f}")


if __name__ == "__main__":
    try:
        main()
    except LoopDataError as error:
        print(f"loop_post: {error}", file=sys.stderr)
        sys.exit(1)
