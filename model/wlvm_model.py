"""WLVM write-threshold model"""

import json
import math
from dataclasses import dataclass, fields

import numpy as np

CODE_BASE_V = 0.600
CODE_STEP_V = 0.025
CODES = 16


@dataclass(frozen=True)
class Fit:
    corner: str
    vdd: float
    temp: float
    thr0_v: tuple        # nominal threshold, write 0 and write 1 into q
    s_pg: tuple          # d thr / d Vt of the pass gate on the falling side
    s_pu: tuple          # d thr / d |Vt| of the pull-up that holds the falling side
    sigma_pg_v: float
    sigma_pu_v: float
    sigma_sa_v: float
    split_level_v: tuple  # rail levels of the nominal reads
    split_v: tuple        # data-line split at SAE at those levels


PAIRS = ("thr0_v", "s_pg", "s_pu")
SIGMAS = ("sigma_pg_v", "sigma_pu_v", "sigma_sa_v")


def load_fit(path):
    """Read a fit file, refusing anything missing, extra or not a finite number."""
    with open(path) as handle:
        raw = json.load(handle)
    if not isinstance(raw, dict):
        raise ValueError(f"{path}: not a table of parameters")
    names = {field.name for field in fields(Fit)}
    if set(raw) != names:
        raise ValueError(f"{path}: missing {sorted(names - set(raw))}, unknown {sorted(set(raw) - names)}")

    values = {}
    for name in names:
        value = raw[name]
        if name == "corner":
            if not isinstance(value, str) or not value:
                raise ValueError(f"{path}: corner must be a name")
            values[name] = value
            continue
        numbers = value if isinstance(value, list) else [value]
        for number in numbers:
            if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
                raise ValueError(f"{path}: {name} is not a finite number: {value!r}")
        values[name] = tuple(float(n) for n in numbers) if isinstance(value, list) else float(value)

    fit = Fit(**values)
    check_fit(fit)
    return fit


def check_fit(fit):
    for name in PAIRS:
        if len(getattr(fit, name)) != 2:
            raise ValueError(f"{name} needs one value a write direction")
    for name in SIGMAS:
        if getattr(fit, name) < 0:
            raise ValueError(f"{name} is negative")
    if len(fit.split_level_v) < 2 or len(fit.split_level_v) != len(fit.split_v):
        raise ValueError("split_level_v and split_v need two or more matching points")
    if list(fit.split_level_v) != sorted(fit.split_level_v):
        raise ValueError("split_level_v must rise")


def save_fit(fit, path):
    raw = {field.name: getattr(fit, field.name) for field in fields(Fit)}
    raw = {name: list(value) if isinstance(value, tuple) else value for name, value in raw.items()}
    with open(path, "w") as handle:
        json.dump(raw, handle, indent=1)


def code_level(code):
    return CODE_BASE_V + CODE_STEP_V * np.asarray(code)


def direction_thresholds(fit, n, rng):
    """thr = thr0 + s_PG dVt_PG + s_PU dVt_PU for each direction, one row a cell."""
    dvt_pg = rng.normal(0.0, fit.sigma_pg_v, size=(n, 2))
    dvt_pu = rng.normal(0.0, fit.sigma_pu_v, size=(n, 2))
    thr0 = np.asarray(fit.thr0_v)
    return thr0 + np.asarray(fit.s_pg) * dvt_pg + np.asarray(fit.s_pu) * dvt_pu


def cell_thresholds(fit, n, rng):
    """A cell writes once the rail clears its harder direction."""
    return direction_thresholds(fit, n, rng).max(axis=1)


def lock_code(weakest_v):
    """Search result for the weakest threshold in scope: (code, cal_err)."""
    passing = np.ceil((np.asarray(weakest_v) - CODE_BASE_V) / CODE_STEP_V - 1e-9)
    passing = np.maximum(passing, 0).astype(int)
    error = passing >= CODES - 1
    code = np.where(passing == 0, 0, np.minimum(passing + 1, CODES - 1))
    return code, error


def locked_levels(fit, bits, instances, rng):
    """Locked rail level of each instance, the code above the weakest of its bits."""
    weakest = np.array([cell_thresholds(fit, bits, rng).max() for _ in range(instances)])
    code, _ = lock_code(weakest)
    return code_level(code)


def normal_tail(x):
    return 0.5 * math.erfc(x / math.sqrt(2.0))


def direction_sigma(fit):
    return [math.hypot(fit.s_pg[d] * fit.sigma_pg_v, fit.s_pu[d] * fit.sigma_pu_v) for d in (0, 1)]


def write_fail_probability(fit, level_v):
    """Chance that a fresh cell fails to write in either direction at the level."""
    sigma = direction_sigma(fit)
    passes = 1.0
    for d in (0, 1):
        if sigma[d] == 0:
            passes *= 1.0 if level_v >= fit.thr0_v[d] else 0.0
        else:
            passes *= 1.0 - normal_tail((level_v - fit.thr0_v[d]) / sigma[d])
    return 1.0 - passes


def split_at(fit, level_v):
    return float(np.interp(level_v, fit.split_level_v, fit.split_v))


def read_fail_probability(fit, level_v):
    """Chance that the sense offset opposes the read split and exceeds it."""
    split = split_at(fit, level_v)
    if fit.sigma_sa_v == 0:
        return 0.0 if split > 0 else 1.0
    return normal_tail(split / fit.sigma_sa_v)


def expected_fail_bits(fit, bits, instances, rng):
    """Failing bits of an instance at its own locked level, averaged over instances."""
    levels = locked_levels(fit, bits, instances, rng)
    per_bit = [write_fail_probability(fit, level) + read_fail_probability(fit, level) for level in levels]
    return bits * float(np.mean(per_bit))


def mean_threshold(fit, n, rng):
    return float(cell_thresholds(fit, n, rng).mean())
