#!/usr/bin/env python3
"""Read static noise margin from the butterfly that benches/rsnm.sp writes"""
import math
import os
import sys

import numpy as np

CURVES = "rsnm_curves.txt"
# the bench names its vectors q and qb; older butterflies name them v(q) and v(qb)
HEADERS = (["v-sweep", "q", "qb"], ["v-sweep", "v(q)", "v(qb)"])
MIN_ROWS = 50
ZERO_V = 1e-6


class CurveError(Exception):
    pass


def load_curves(path):
    # read the header and the numeric rows
    if not os.path.isfile(path):
        raise CurveError(f"{path} is missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] not in HEADERS:
        raise CurveError(f"{path} does not start with the columns {' '.join(HEADERS[0])}")
    try:
        data = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise CurveError(f"{path} holds a value that is not a number: {error}")
    if data.ndim != 2 or data.shape[1] != len(HEADERS[0]):
        raise CurveError(f"{path} has rows of the wrong length")
    if data.shape[0] < MIN_ROWS:
        raise CurveError(f"{path} has {data.shape[0]} rows, fewer than {MIN_ROWS}")
    if not np.all(np.isfinite(data)):
        raise CurveError(f"{path} holds a value that is not finite")
    sweep = data[:, 0]
    if np.any(np.diff(sweep) <= 0):
        raise CurveError(f"{path} has a sweep that does not rise")
    return sweep, data[:, 1], data[:, 2]


def rotated(x, y):
    # turn the plane by 45 degrees, so that a square's diagonal is vertical
    return (x - y) / math.sqrt(2), (x + y) / math.sqrt(2)


def lobes(sweep, out_left, out_right):
    """Return the sides of the largest squares in the q-high and q-low lobes (V).

    The left half maps qb (the sweep) to q and the right half maps q (the sweep) to qb.
    In the plane (x = qb, y = q) the left curve is y = f(x) and the right one x = g(y).
    """
    u_left, v_left = rotated(sweep, out_left)
    u_right, v_right = rotated(out_right, sweep)
    u_right, v_right = u_right[::-1], v_right[::-1]
    if np.any(np.diff(u_left) <= 0) or np.any(np.diff(u_right) <= 0):
        raise CurveError("a transfer curve is not monotonic")

    # compare both curves on one grid where both exist
    low = max(u_left[0], u_right[0])
    high = min(u_left[-1], u_right[-1])
    grid = np.union1d(u_left, u_right)
    grid = grid[(grid >= low) & (grid <= high)]
    if grid.size < MIN_ROWS:
        raise CurveError("the two transfer curves barely overlap")
    gap = np.interp(grid, u_right, v_right) - np.interp(grid, u_left, v_left)

    # split the gap into runs of one sign
    sign = np.where(gap > ZERO_V, 1, np.where(gap < -ZERO_V, -1, 0))
    runs = []
    for index, value in enumerate(sign):
        if value == 0:
            continue
        if runs and runs[-1][0] == value:
            runs[-1][1] = max(runs[-1][1], abs(gap[index]))
        else:
            runs.append([value, abs(gap[index])])

    # the metastable point is where a negative run gives way to a positive one
    best = None
    for first, second in zip(runs, runs[1:]):
        if first[0] < 0 < second[0]:
            pair = (first[1], second[1])
            if best is None or min(pair) > min(best):
                best = pair
    if best is None:
        # one lobe has closed, so no square fits in it
        if not runs:
            raise CurveError("the two transfer curves coincide")
        sign, largest = max(runs, key=lambda run: run[1])
        side = largest / math.sqrt(2)
        return (side, 0.0) if sign < 0 else (0.0, side)
    return best[0] / math.sqrt(2), best[1] / math.sqrt(2)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, CURVES)
    print(f"snm_post: reading {path}")
    try:
        sweep, out_left, out_right = load_curves(path)
        q_high, q_low = lobes(sweep, out_left, out_right)
    except CurveError as error:
        print(f"snm_post: {error}", file=sys.stderr)
        return 1
    if min(q_high, q_low) == 0.0:
        print("snm_post: one lobe is missing, the cell does not hold both states in read")
    print(f"lobe_q_high_mv = {q_high * 1e3:.2f}")
    print(f"lobe_q_low_mv = {q_low * 1e3:.2f}")
    print(f"rsnm_mv = {min(q_high, q_low) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
