#!/usr/bin/env python3
"""Array leakage figure"""
import os
import pathlib
import sys

import numpy as np

WINDOW = 10e-9


class LeakageError(Exception):
    pass


def read_wave(path):
    path = pathlib.Path(path)
    if not path.exists():
        raise LeakageError(f"{path.name} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 10:
        raise LeakageError(f"{path.name} is too short")
    names = lines[0].split()
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise LeakageError(f"{path.name} is garbled ({error})")
    if data.ndim != 2 or data.shape[1] != len(names):
        raise LeakageError(f"{path.name} has rows that do not match its names")
    return {name: data[:, index] for index, name in enumerate(names)}


def window_mean(time, current, window=WINDOW):
    """Mean of a current over the last window of the run, once the state has settled."""
    if time[-1] - time[0] < 2 * window:
        raise LeakageError("the run is shorter than twice the averaging window")
    inside = time >= time[-1] - window
    if inside.sum() < 3:
        raise LeakageError("the averaging window holds too few points")
    return np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def main(folder):
    wave = read_wave(pathlib.Path(folder) / "leakage_wave.txt")
    for name in ("time", "i(varray)", "i(vground)"):
        if name not in wave:
            raise LeakageError(f"{name} is not in the waveform")

    # take the figure from the array's supply; the ground return is printed beside it
    supply = -window_mean(wave["time"], wave["i(varray)"])
    ground = window_mean(wave["time"], wave["i(vground)"])
    print(f"leakage post: array supply {supply * 1e9:.2f} nA, ground return {ground * 1e9:.2f} nA")
    print(f"i_ground_ua = {ground * 1e6:.5f}")
    print(f"i_array_ua = {supply * 1e6:.5f}")

if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except LeakageError as error:
        print(f"leakage post: {error}", file=sys.stderr)
        sys.exit(1)
