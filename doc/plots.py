#!/usr/bin/env python3
# Datasheet plots
import argparse
import csv
import importlib.util
import json
import math
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
PLOTS = {
    "butterfly": "read_butterfly.png",
    "steps": "reg_steps.png",
    "search": "power_up_search.png",
    "model": "model_thresholds.png",
}
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
SWEEP_COLUMNS = ["cell", "thr_write0_mv", "thr_write1_mv"]
CODE_BITS = [f"v(code{bit})" for bit in range(4)]
CODE_BASE_V = 0.600
CODE_STEP_V = 0.025
MIN_ROWS = 20
MODEL_CELLS = 100000
MODEL_SEED = 1
RUG_LIMIT = 100
FIGURE_IN = (6.4, 4.0)
DPI = 100
VIEWS = {"schematic": "schematic", "layout": "extracted", "configured": "extracted where drawn"}


class PlotError(Exception):
    pass


def load_module(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


# Readers

def read_values(path):
    """Rows of spec/values.csv, each value a finite float."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    rows = []
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != VALUE_COLUMNS:
            raise PlotError(f"{path} does not start with the columns {','.join(VALUE_COLUMNS)}")
        for fields in reader:
            if not fields:
                continue
            if len(fields) != len(VALUE_COLUMNS):
                raise PlotError(f"{path} line {reader.line_num} has {len(fields)} fields, not 5")
            try:
                value = float(fields[2])
            except ValueError:
                raise PlotError(f"{path} line {reader.line_num}: {fields[2]!r} is not a number")
            if not math.isfinite(value):
                raise PlotError(f"{path} line {reader.line_num}: {fields[2]} is not finite")
            rows.append(dict(zip(VALUE_COLUMNS, fields), value=value))
    if not rows:
        raise PlotError(f"{path} holds no figure")
    return rows


def low_is_bad(value):
    return -value


def high_is_bad(value):
    return value


def worst(rows, name, badness):
    """The row of the named spec item whose figure is furthest the wrong way."""
    chosen = [row for row in rows if row["row"] == name]
    if not chosen:
        raise PlotError(f"values.csv has no {name} row")
    return max(chosen, key=lambda row: badness(row["value"]))


def corner_of(where):
    return where.split(",")[0].split()[0]


def run_folder(where):
    """Folder of one run: 'ss_cold temp=-20 sample 1' runs in ss_cold_temp_-20_sample_1."""
    return "_".join(where.split(",")[0].replace("=", " ").split())


def sample_number(folder):
    match = re.search(r"_sample_(\d+)$", folder.name)
    if not match:
        raise PlotError(f"{folder} is not the folder of a sample")
    return int(match.group(1))


def read_wave(path, columns):
    """Named columns of a wrdata file whose first line holds the vector names."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with open(path) as handle:
        header = handle.readline().split()
        missing = [name for name in columns if name not in header]
        if missing:
            raise PlotError(f"{path} has no column {', '.join(missing)}")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise PlotError(f"{path} holds a line that is not a row of numbers ({error})")
    if data.shape[1] != len(header):
        raise PlotError(f"{path} has {data.shape[1]} columns under {len(header)} names")
    if data.shape[0] < MIN_ROWS:
        raise PlotError(f"{path} has {data.shape[0]} rows, fewer than {MIN_ROWS}")
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise PlotError(f"{path}: its first column runs backwards")
    return {name: data[:, header.index(name)] for name in columns}


def read_vdd(path):
    """Supply of a run, from the .param line of its deck."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    match = re.search(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", path.read_text(), re.IGNORECASE | re.MULTILINE)
    if not match:
        raise PlotError(f"{path} sets no vdd")
    try:
        vdd = float(match.group(1))
    except ValueError:
        raise PlotError(f"{path}: vdd={match.group(1)} is not a number")
    if not 0.5 < vdd < 2.0:
        raise PlotError(f"{path}: vdd={vdd} V is out of range")
    return vdd


def decode_code(wave, vdd):
    """CODE at every point, each bit judged against half the supply."""
    code = np.zeros(len(wave[CODE_BITS[0]]), dtype=int)
    for bit, name in enumerate(CODE_BITS):
        code += (wave[name] > vdd / 2).astype(int) << bit
    return code


def code_level(code):
    return CODE_BASE_V + CODE_STEP_V * np.asarray(code)


def read_sweep(path):
    """Write threshold of every cell of the direct sweep (mV), the higher of its two."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != SWEEP_COLUMNS:
        raise PlotError(f"{path} does not start with the columns {' '.join(SWEEP_COLUMNS)}")
    thresholds = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != 3:
            raise PlotError(f"{path} row {number} has {len(words)} fields, not 3")
        try:
            pair = [float(word) for word in words[1:]]
        except ValueError:
            raise PlotError(f"{path} row {number} holds a threshold that is not a number")
        if not all(math.isfinite(value) for value in pair):
            raise PlotError(f"{path} row {number} holds a threshold that is not finite")
        thresholds.append(max(pair))
    if len(thresholds) < 2:
        raise PlotError(f"{path} holds {len(thresholds)} cells, too few for a mean")
    return np.array(thresholds)


def view_of(folder, row):
    """Schematic or extracted, from the cells that the run's deck included."""
    cells = pathlib.Path(folder) / "cells.spice"
    if not cells.is_file():
        return VIEWS.get(row["netlist"], row["netlist"])
    text = cells.read_text()
    extracted = re.findall(r"^\*\s*(\w+), extracted\b", text, re.MULTILINE)
    others = [name for name in re.findall(r"^\.subckt\s+(\w+)", text, re.MULTILINE | re.IGNORECASE)
              if name not in extracted]
    if not extracted:
        return "schematic"
    names = " and ".join(extracted)
    return f"extracted {names}" if not others else f"extracted {names}, schematic periphery"


def run_label(out_dir, given):
    if given:
        return given
    report = out_dir / "report.json"
    if not report.is_file():
        return f"signoff sim into {out_dir}"
    try:
        name = json.loads(report.read_text())["name"]
    except (ValueError, KeyError, TypeError):
        raise PlotError(f"{report} is garbled")
    return f"signoff run of {name}"


# Inputs of each plot

def gather_butterfly(out_dir, rows, run):
    snm = load_module("snm_post", ROOT / "benches" / "post" / "snm_post.py")

    # find the worst corner, then its worst sample
    row = worst(rows, "rsnm", low_is_bad)
    corner = corner_of(row["where"])
    folders = sorted((out_dir / "spec" / "rsnm").glob(f"{corner}_sample_*"), key=sample_number)
    if not folders:
        raise PlotError(f"{out_dir / 'spec' / 'rsnm'} holds no sample of {corner}")
    print(f"plots: reading {len(folders)} butterflies of {corner} in {folders[0].parent}")
    samples = []
    for folder in folders:
        path = folder / "rsnm_curves.txt"
        try:
            sweep, q, qb = snm.load_curves(str(path))
            q_high, q_low = snm.lobes(sweep, q, qb)
        except snm.CurveError as error:
            raise PlotError(str(error))
        samples.append(dict(folder=folder, sweep=sweep, q=q, qb=qb, q_high=q_high, q_low=q_low))
    pick = min(samples, key=lambda sample: min(sample["q_high"], sample["q_low"]))

    view = view_of(pick["folder"], row)
    number = sample_number(pick["folder"])
    caption = (f"Read butterfly of sample {number}, the lowest of {len(samples)} at {corner}, the "
               f"corner with the lowest read SNM ({row['value']:.1f} mV, mean - 3 sigma). "
               f"Word line at 0.975 V, {view}, {run}.")
    return dict(pick, rotated=snm.rotated, corner=corner, number=number, count=len(samples),
                corner_mv=row["value"], view=view, run=run, caption=caption)


def gather_steps(out_dir, rows, run):
    row = worst(rows, "reg_settling", high_is_bad)
    corner = corner_of(row["where"])
    folder = out_dir / "spec" / "reg_step" / run_folder(row["where"])
    print(f"plots: reading {folder / 'step_wave.txt'}")
    vdd = read_vdd(folder / "run.sp")
    wave = read_wave(folder / "step_wave.txt", ["time", "v(vddwl)"] + CODE_BITS)
    level = [other for other in rows if other["row"] == "reg_level" and corner_of(other["where"]) == corner]

    view = view_of(folder, row)
    caption = (f"VDD_WL through the code steps at {corner}, the corner with the slowest settling "
               f"({row['value']:.1f} ns), against the nominal level 0.600 + 0.025 k V. "
               f"{view.capitalize()} regulator, {run}.")
    return dict(time=wave["time"], vddwl=wave["v(vddwl)"], code=decode_code(wave, vdd), corner=corner,
                settle_ns=row["value"], level_mv=level[0]["value"] if level else None, view=view,
                run=run, caption=caption)


def gather_search(out_dir, rows, run):
    folder = out_dir / "spec" / "macro" / "tt"
    print(f"plots: reading {folder / 'macro_wave.txt'}")
    vdd = read_vdd(folder / "run.sp")
    columns = ["time", "v(vdd_wl)", "v(cal_done)", "v(cal_err)"] + CODE_BITS
    wave = read_wave(folder / "macro_wave.txt", columns)
    code = decode_code(wave, vdd)

    # find the lock
    done = np.nonzero(wave["v(cal_done)"] > vdd / 2)[0]
    if done.size == 0:
        raise PlotError(f"{folder / 'macro_wave.txt'}: CAL_DONE never rises")
    at = done[0]
    error = bool(wave["v(cal_err)"][at] > vdd / 2)

    row = worst(rows, "function_tt", high_is_bad)
    view = view_of(folder, row)
    caption = (f"Power-up search at tt without mismatch. CAL_DONE rises at {wave['time'][at] * 1e6:.2f} us "
               f"with code {int(code[at])}, followed by the user test. "
               f"{view.capitalize()}, {run}.")
    return dict(time=wave["time"], vddwl=wave["v(vdd_wl)"], code=code, t_done=wave["time"][at],
                code_done=int(code[at]), error=error, view=view, run=run, caption=caption)


def gather_model(out_dir, rows, run):
    model = load_module("wlvm_model", ROOT / "model" / "wlvm_model.py")

    # find the run whose mean is furthest from the sweep's
    row = worst(rows, "model_agreement", abs)
    folder = out_dir / "spec" / "model" / run_folder(row["where"])
    path = folder / "model_fit.json"
    print(f"plots: reading {path}")
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    try:
        fit = model.load_fit(path)
    except (ValueError, TypeError) as error:
        raise PlotError(f"{path} is garbled ({error})")
    sweep_mv = read_sweep(folder / "model_sweep.txt")
    drawn_mv = 1e3 * model.cell_thresholds(fit, MODEL_CELLS, np.random.default_rng(MODEL_SEED))

    view = view_of(folder, row)
    where = row["where"]
    caption = (f"Cell write thresholds at {where}: {MODEL_CELLS} cells drawn from the model's fit "
               f"(seed {MODEL_SEED}) against the {len(sweep_mv)} cells of the direct sweep "
               f"({view}), {run}.")
    return dict(drawn_mv=drawn_mv, sweep_mv=sweep_mv, where=where, error_mv=row["value"], view=view,
                run=run, caption=caption)


GATHER = {"butterfly": gather_butterfly, "steps": gather_steps, "search": gather_search,
          "model": gather_model}


# Drawing

def new_figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.titlesize": 9.5, "legend.fontsize": 8})
    figure, axes = plt.subplots(rows, 1, figsize=FIGURE_IN, dpi=DPI, sharex=True, squeeze=False)
    return figure, [axis[0] for axis in axes]


def save(figure, path):
    import matplotlib.pyplot as plt
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {path} ({path.stat().st_size / 1024:.0f} kB)")


def lobe_squares(sweep, q, qb, rotated):
    """Largest square in each lobe as corner lists (qb, q), for the picture only."""
    u_left, v_left = rotated(sweep, q)
    u_right, v_right = rotated(qb, sweep)
    u_right, v_right = u_right[::-1], v_right[::-1]
    grid = np.union1d(u_left, u_right)
    grid = grid[(grid >= max(u_left[0], u_right[0])) & (grid <= min(u_left[-1], u_right[-1]))]
    lower = np.interp(grid, u_left, v_left)
    upper = np.interp(grid, u_right, v_right)
    gap = upper - lower
    squares = []
    for sign in (-1, 1):
        if not np.any(sign * gap > 0):
            continue
        index = int(np.argmax(sign * gap))
        u, half = grid[index], gap[index] / 2
        middle = lower[index] + half
        corners_u = np.array([u, u + half, u, u - half, u])
        corners_v = np.array([lower[index], middle, upper[index], middle, lower[index]])
        squares.append(((corners_u + corners_v) / math.sqrt(2), (corners_v - corners_u) / math.sqrt(2)))
    return squares


def draw_butterfly(data, path):
    figure, (axis,) = new_figure()
    axis.plot(data["sweep"], data["q"], color="tab:blue", label="q, with qb forced")
    axis.plot(data["qb"], data["sweep"], color="tab:red", label="qb, with q forced")
    for xs, ys in lobe_squares(data["sweep"], data["q"], data["qb"], data["rotated"]):
        axis.plot(xs, ys, color="0.35", linewidth=0.8, linestyle="--")
    note = (f"largest squares\nq high: {data['q_high'] * 1e3:.1f} mV\nq low: {data['q_low'] * 1e3:.1f} mV\n\n"
            f"{data['corner']}, {data['count']} samples\nmean - 3 sigma: {data['corner_mv']:.1f} mV")
    axis.text(1.05, 0.98, note, transform=axis.transAxes, ha="left", va="top")
    axis.set_xlabel("V(qb) (V)")
    axis.set_ylabel("V(q) (V)")
    axis.set_aspect("equal")
    axis.grid(alpha=0.3)
    axis.legend(loc="lower left", bbox_to_anchor=(1.02, 0.0))
    axis.set_title(f"Read butterfly, {data['corner']} sample {data['number']}, {data['run']}")
    save(figure, path)


def draw_steps(data, path):
    figure, (axis,) = new_figure()
    time_us = data["time"] * 1e6
    axis.plot(time_us, code_level(data["code"]), color="0.5", linestyle="--", linewidth=0.9,
              label="0.600 + 0.025 CODE")
    axis.plot(time_us, data["vddwl"], color="tab:blue", linewidth=1.0, label="VDD_WL")
    codes = axis.secondary_yaxis("right", functions=(lambda v: (v - CODE_BASE_V) / CODE_STEP_V,
                                                     lambda k: CODE_BASE_V + CODE_STEP_V * k))
    codes.set_yticks([0, 3, 6, 9, 12, 15])
    codes.set_ylabel("CODE")
    note = f"settling to 5 mV: {data['settle_ns']:.1f} ns worst"
    if data["level_mv"] is not None:
        note += f"\nlevel error: {data['level_mv']:.1f} mV worst"
    axis.text(0.02, 0.03, note, transform=axis.transAxes, va="bottom")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VDD_WL (V)")
    axis.grid(alpha=0.3)
    axis.legend(loc="upper right")
    axis.set_title(f"VDD_WL code steps at {data['corner']}, {data['run']}")
    save(figure, path)


def draw_search(data, path):
    figure, (top, bottom) = new_figure(rows=2)
    time_us = data["time"] * 1e6
    done_us = data["t_done"] * 1e6
    top.plot(time_us, code_level(data["code"]), color="0.5", linestyle="--", linewidth=0.9,
             label="0.600 + 0.025 CODE")
    top.plot(time_us, data["vddwl"], color="tab:blue", linewidth=1.0, label="VDD_WL")
    top.set_ylabel("VDD_WL (V)")
    top.legend(loc="upper right")
    bottom.step(time_us, data["code"], where="post", color="tab:green")
    bottom.set_ylabel("CODE")
    bottom.set_ylim(-0.5, 15.5)
    bottom.set_yticks([0, 3, 6, 9, 12, 15])
    bottom.set_xlabel("time (us)")
    state = "CAL_ERR" if data["error"] else f"code {data['code_done']}"
    for axis in (top, bottom):
        axis.axvline(done_us, color="0.3", linestyle=":", linewidth=1.0)
        axis.grid(alpha=0.3)
    bottom.annotate(f"CAL_DONE, {state}", (done_us, data["code_done"]), xytext=(-8, 12),
                    textcoords="offset points", ha="right")
    top.set_title(f"Power-up search at tt, no mismatch, {data['run']}")
    save(figure, path)


def draw_model(data, path):
    figure, (axis,) = new_figure()
    drawn, sweep = data["drawn_mv"], data["sweep_mv"]
    low = min(drawn.min(), sweep.min())
    high = max(drawn.max(), sweep.max())
    bins = np.linspace(low, high, 60)
    axis.hist(drawn, bins=bins, density=True, color="tab:blue", alpha=0.5,
              label=f"model, {len(drawn)} cells")

    # show a small sweep as a rug, because a histogram of a few cells is all spikes
    if len(sweep) >= RUG_LIMIT:
        axis.hist(sweep, bins=bins, density=True, histtype="step", color="tab:red", linewidth=1.2,
                  label=f"direct sweep, {len(sweep)} cells")
    else:
        axis.plot(sweep, np.zeros_like(sweep), "|", color="tab:red", markersize=18, markeredgewidth=1.2,
                  clip_on=False, label=f"direct sweep, {len(sweep)} cells")
    axis.axvline(drawn.mean(), color="tab:blue", linestyle="--", label=f"model mean {drawn.mean():.1f} mV")
    axis.axvline(sweep.mean(), color="tab:red", linestyle="--", label=f"sweep mean {sweep.mean():.1f} mV")
    axis.set_xlabel("cell write threshold, higher of the two directions (mV)")
    axis.set_ylabel("density (1/mV)")
    axis.grid(alpha=0.3)
    axis.legend(loc="upper right")
    axis.set_title(f"Model against direct sweep at {data['where']}, {data['run']}")
    save(figure, path)


DRAW = {"butterfly": draw_butterfly, "steps": draw_steps, "search": draw_search, "model": draw_model}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from a signoff run's outputs.")
    parser.add_argument("out_dir", help="output folder of the run, as build/signoff/moswlvm")
    parser.add_argument("plots", nargs="*", help=f"plots to draw, of {', '.join(PLOTS)} (default: all)")
    parser.add_argument("--run", help="name of the run for titles and captions")
    parser.add_argument("--doc", default=str(DOC), help="folder for the PNGs")
    args = parser.parse_args(argv)
    names = args.plots or list(PLOTS)
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}")

    # read every input before drawing anything
    out_dir = pathlib.Path(args.out_dir)
    try:
        run = run_label(out_dir, args.run)
        rows = read_values(out_dir / "spec" / "values.csv")
        gathered = {name: GATHER[name](out_dir, rows, run) for name in names}
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        print("plots: nothing drawn", file=sys.stderr)
        return 1

    try:
        import matplotlib  # noqa: F401
    except ImportError:
        print("plots: matplotlib is missing (python3 -m pip install matplotlib)", file=sys.stderr)
        return 1

    # draw and print each caption
    doc = pathlib.Path(args.doc)
    for name in names:
        path = doc / PLOTS[name]
        DRAW[name](gathered[name], path)
        print(f"plots: caption of {path.name}: {gathered[name]['caption']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
