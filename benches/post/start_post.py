#!/usr/bin/env python3
"""Start-up time of VDD_WL and of the regulator bias from the reg_start transient."""
import os
import sys

import numpy as np

BAND = 5e-3
BIAS_SHARE = 0.05
FINAL_WINDOW = 50e-9
RAMP_TOLERANCE = 1e-3


class StartDataError(Exception):
    pass


def read_wave(path):
    """Return time, VDD_WL, supply and the two bias nodes from the wrdata file."""
    if not os.path.isfile(path):
        raise StartDataError(f"{path}: missing")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise StartDataError(f"{path}: unreadable ({error})") from error
    if data.shape[1] != 5:
        raise StartDataError(f"{path}: expected 5 columns, found {data.shape[1]}")
    if data.shape[0] < 100:
        raise StartDataError(f"{path}: only {data.shape[0]} points")
    if not np.all(np.isfinite(data)):
        raise StartDataError(f"{path}: holds nan or inf")
    if np.any(np.diff(data[:, 0]) < 0):
        raise StartDataError(f"{path}: time runs backwards")
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3:5]


def ramp_end(time, supply):
    """First time the supply comes within RAMP_TOLERANCE of its final value."""
    final = np.mean(supply[time >= time[-1] - FINAL_WINDOW])
    if final <= 0.5:
        raise StartDataError(f"supply ends at {final:.3f} V, not ramped")
    if supply[0] > 0.1 * final:
        raise StartDataError("supply does not start from zero")
    return float(time[np.argmax(supply >= final - RAMP_TOLERANCE)])


def settle_after(time, value, start, band):
    """Time after start until value stays within band of its final level."""
    final_mask = time >= time[-1] - FINAL_WINDOW
    if np.count_nonzero(final_mask) < 2:
        raise StartDataError("too few points in the final window")
    final = float(np.mean(value[final_mask]))
    outside = np.nonzero(np.abs(value - final) > band)[0]
    if len(outside) == 0:
        return time[0] - start, final
    last = outside[-1]
    if last + 1 >= len(time) or time[last + 1] >= time[-1] - FINAL_WINDOW:
        raise StartDataError("never settles before the end of the run")
    # interpolate the last entry into the band
    e0 = abs(value[last] - final)
    e1 = abs(value[last + 1] - final)
    entry = time[last] + (e0 - band) / (e0 - e1) * (time[last + 1] - time[last]) if e0 != e1 else time[last + 1]
    return float(entry - start), final


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "start_wave.txt")
    print(f"start_post: reading {path}")
    time, vddwl, supply, bias = read_wave(path)
    end = ramp_end(time, supply)
    print(f"start_post: ramp ends at {end * 1e9:.1f} ns")

    t_start, level = settle_after(time, vddwl, end, BAND)
    print(f"t_start_ns = {t_start * 1e9:.1f}")
    print(f"start_level_mv = {level * 1e3:.2f}")

    # show that both bias nodes leave zero and settle, so no zero-current state holds
    nbias, pbias = bias[:, 0], bias[:, 1]
    final_supply = float(np.mean(supply[time >= time[-1] - FINAL_WINDOW]))
    t_nbias, nbias_level = settle_after(time, nbias, end, BIAS_SHARE * final_supply)
    t_pbias, pbias_level = settle_after(time, pbias, end, BIAS_SHARE * final_supply)
    if nbias_level < 0.2 or final_supply - pbias_level < 0.2:
        raise StartDataError(f"bias stuck off (nbias {nbias_level:.3f} V, pbias {pbias_level:.3f} V)")
    print(f"t_bias_ns = {max(t_nbias, t_pbias) * 1e9:.1f}")
    print(f"nbias_mv = {nbias_level * 1e3:.1f}")
    print(f"pbias_drop_mv = {(final_supply - pbias_level) * 1e3:.1f}")


if __name__ == "__main__":
    try:
        main()
    except StartDataError as error:
        print(f"start_post: {error}", file=sys.stderr)
        sys.exit(1)
