#!/usr/bin/env python3
"""WLVM model bench"""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import gen_clock  # noqa: E402
import wlvm_model as model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

FIT_LOW_V = 0.40
FIT_HIGH_V = 1.10
FIT_STEPS = 9             # 1.4 mV over 0.40 to 1.10 V for the nominal cell
PROBE_STEPS = 6           # 1.9 mV over +-60 mV around it for the probes
PROBE_HALF_WINDOW_V = 0.06
SWEEP_CELLS = 12          # rows 0 to 11; rows 12 to 15 hold their draws as the column's load
SWEEP_STEPS = 6           # 2.5 mV over the window for a 28 mV spread
SWEEP_SIGMAS = 4.0        # the sweep's window, +-4 sigma of the fitted spread
SWEEP_MIN_HALF_WINDOW_V = 0.04
PROBE_SHIFT_V = 0.03      # gate source of the sensitivity probes
DEVICE_COPIES = 200
SENSE_COPIES = 16
SENSE_STEPS = 10
DEVICE_STEP_V = 0.005
READ_LEVELS_V = (0.65, 0.80, 0.95)
MODEL_CELLS = 200000
FAIL_BITS = 65536
FAIL_INSTANCES = 100
PROBES = ((0, 0), (1, 0), (0, 1))   # (PG, PU) shift of rows 0 to 2

MOS = re.compile(r"\bsg13_lv_(nmos|pmos)\b")
NUMBER = r"[-+0-9.eE]+"


class BenchError(Exception):
    pass


# ---- netlist handling ----------------------------------------------------------------------

def subckt_lines(text, name):
    lines = text.splitlines()
    for start, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            for end in range(start, len(lines)):
                if lines[end].split()[:1] == [".ends"] or lines[end].lower().startswith(".ends"):
                    return lines[start:end + 1]
    raise BenchError(f"the netlist has no subcircuit {name}")


def nominal(line):
    """Turn a MOS instance's mismatch off, ahead of any inline comment."""
    code, sep, comment = line.partition(";")
    if line.lstrip()[:1] in ("x", "X") and MOS.search(code):
        return f"{code.rstrip()} mm_ok=0 {sep}{comment}".rstrip()
    return line


def nominal_netlist(text):
    return "\n".join(nominal(line) for line in text.splitlines()) + "\n"


def cell_devices(cell):
    """Pass gates and pull-ups of the bit cell by their connections: (line index, role, side)."""
    found = []
    for index, line in enumerate(cell):
        words = line.split(";")[0].split()
        if not words or words[0][0] not in "xX" or not MOS.search(line):
            continue
        drain, gate, source = words[1:4]
        kind = MOS.search(line).group(1)
        ends = {drain, source}
        side = "left" if "q" in ends else "right" if "qb" in ends else None
        if kind == "nmos" and gate == "wl" and side:
            found.append((index, "pg", side))
        elif kind == "pmos" and side:
            found.append((index, "pu", side))
    roles = sorted((role, side) for _, role, side in found)
    if roles != [("pg", "left"), ("pg", "right"), ("pu", "left"), ("pu", "right")]:
        raise BenchError(f"sram_cell: expected one pass gate and one pull-up a side, found {roles}")
    return found


def probe_cell(cell):
    """sram_cell with a source in series with each pass gate's and pull-up's gate, mismatch off."""
    lines = [nominal(line) for line in cell]
    header = lines[0].split()
    lines[0] = " ".join([".subckt", "sram_cell_probe"] + header[2:] + ["dpg=0", "dpu=0"])
    sources = []
    for index, role, side in cell_devices(cell):
        words = lines[index].split()
        gate = words[2]
        inner = f"g_{role}_{side}"
        words[2] = inner
        lines[index] = " ".join(words)
        if role == "pg":
            # V(wl) - dpg reaches the gate: the pass gate looks dpg higher in threshold
            sources.append(f"v{role}{side} {gate} {inner} dc {{dpg}}")
        else:
            # V(gate) + dpu reaches the gate: the pull-up looks dpu higher in |threshold|
            sources.append(f"v{role}{side} {inner} {gate} dc {{dpu}}")
    return "\n".join(lines[:-1] + sources + lines[-1:]) + "\n"


def device_sizes(cell, role):
    """Instance parameters of the left device of a role, as drawn."""
    for index, found_role, side in cell_devices(cell):
        if found_role == role and side == "left":
            words = cell[index].split(";")[0].split()
            return " ".join(w for w in words[5:] if "=" in w)
    raise BenchError(f"sram_cell has no {role}")


# ---- decks ---------------------------------------------------------------------------------

def fill(template, fields):
    text = template
    for name, value in fields.items():
        text = text.replace(f"@@{name}@@", str(value))
    left = re.findall(r"@@[A-Z_]+@@", text)
    if left:
        raise BenchError(f"unfilled fields {left}")
    return text


def write_deck(work, name, cells, rows, bounds, steps, vdd, read_levels, netlist, follow=False):
    cell_lines = []
    ics = []
    saves = []
    for row in range(16):
        cell_lines.append(cells[row](row))
        ics.append(f".ic v(xc{row}.q)={{vdd}} v(xc{row}.qb)=0")
        saves.append(f".save v(xc{row}.q)")
    settings = []
    for index, row in enumerate(rows):
        settings.append(f"let rows[{index}] = {row}")
        settings.append(f"let nstep[{index}] = {steps[index]}")
        for direction in (0, 1):
            low, high = bounds[index][direction]
            settings.append(f"let lo[{2 * index + direction}] = {low:.6f}")
            settings.append(f"let hi[{2 * index + direction}] = {high:.6f}")
    qread = [f"    let qall[{row}] = v(xc{row}.q)[last]" for row in range(16)]
    levels = [f"let levels[{j}] = {level}" for j, level in enumerate(read_levels)]
    clock = gen_clock.pwl_source("vclk", "clks", "{vdd}", period=20.0, first=20.0, edge=0.1, high=4.9,
                                 stop=100000.0)
    breaks = gen_clock.pwl_source("vbrk", "brk", "1", period=20.0, first=19.05, edge=0.01, high=12.99,
                                  stop=100000.0)
    text = fill((BENCHES / "model_write.sp").read_text(), {
        "HEADER": os.environ["SIGNOFF_HEADER"],
        "CLOCK": "\n".join(clock),
        "BREAKS": "\n".join(breaks),
        "NETLIST": netlist,
        "FOLLOW": int(follow),
        "CELLS": "\n".join(cell_lines),
        "IC": "\n".join(ics),
        "SAVES": "\n".join(saves),
        "VDD": vdd,
        "NCELL": len(rows),
        "SETTINGS": "\n".join(settings),
        "QREAD": "\n".join(qread),
        "NREAD": len(read_levels),
        "READLEVELS": "\n".join(levels),
    })
    path = work / f"{name}.sp"
    path.write_text(text)
    return path


def run_ngspice(work, deck):
    log = deck.with_suffix(".log")
    print(f"model: running {deck.name}", flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited {result.returncode}, see {log}")
    for bad in ("Error:", "error:", "Timestep too small", "timestep too small"):
        if bad in text:
            raise BenchError(f"{deck.name}: '{bad}' in {log}")
    for line in text.splitlines():
        if "Total analysis time" in line or "Total elapsed time" in line:
            print(f"model: {deck.name} {line.strip()}", flush=True)
    return text


# ---- log readers ---------------------------------------------------------------------------

def read_thresholds(text, count):
    """THR lines: index row lo0 hi0 lo1 hi1, the two directions' bisection brackets in volts."""
    found = {}
    for line in text.splitlines():
        if line.startswith("THR"):
            words = line.split()
            if len(words) != 7:
                raise BenchError(f"garbled line: {line}")
            index = int(float(words[1]))
            lo0, hi0, lo1, hi1 = (float(w) for w in words[3:7])
            found[index] = ((lo0, hi0), (lo1, hi1))
    if sorted(found) != list(range(count)):
        raise BenchError(f"expected thresholds of {count} cells, found {sorted(found)}")
    return [found[i] for i in range(count)]


def read_errors(text):
    if "STOPPED" in text:
        raise BenchError("the transient ended early or a restoring write failed")
    values = [line.split() for line in text.splitlines() if line.startswith("ERRORS")]
    if len(values) != 1 or len(values[0]) != 2:
        raise BenchError("no ERRORS line: the run did not finish")
    return int(float(values[0][1]))


def read_splits(text, levels):
    splits = {level: [] for level in levels}
    for line in text.splitlines():
        if line.startswith("SPLIT"):
            words = line.split()
            level, stored, ok, split = float(words[1]), int(float(words[2])), float(words[3]), float(words[4])
            if ok != 1:
                raise BenchError(f"no SAE edge in the read at {level} V")
            # a stored 1 leaves dl high, so its split is dl - dlb and a stored 0's is the negative
            signed = split if stored == 1 else -split
            key = min(levels, key=lambda x: abs(x - level))
            splits[key].append(signed)
    if any(len(v) != 2 for v in splits.values()):
        raise BenchError(f"expected two reads at each level, found {splits}")
    return [min(splits[level]) for level in levels]


def read_offsets(text, count):
    found = {}
    for line in text.splitlines():
        if line.startswith("OFFSET"):
            words = line.split()
            found[int(float(words[1]))] = (float(words[2]) + float(words[3])) / 2
    if sorted(found) != list(range(count)):
        raise BenchError(f"expected {count} offsets, found {len(found)}")
    offsets = np.array([found[k] for k in range(count)])
    if np.any(np.abs(offsets) > 0.055):
        raise BenchError("an offset sits at the end of the +-60 mV search")
    return offsets


def read_currents(text, prefix, count):
    found = {}
    for line in text.splitlines():
        match = re.match(rf"^{prefix}\s+(\S+)\s+({NUMBER})\s*$", line.strip())
        if match:
            found[match.group(1)] = abs(float(match.group(2)))
    needed = [str(k) for k in range(count)] + ["nom", "strong", "weak"]
    missing = [k for k in needed if k not in found]
    if missing:
        raise BenchError(f"{prefix}: no current for {missing[:5]}")
    return found


def equivalent_vt(currents, count, step):
    """Threshold shift that explains each copy's current at the nominal gm."""
    gm = (currents["strong"] - currents["weak"]) / (2 * step)
    if gm <= 0:
        raise BenchError("non-positive gm at the bias point")
    return np.array([-(currents[str(k)] - currents["nom"]) / gm for k in range(count)])


# ---- the steps -----------------------------------------------------------------------------

def fit_run(work, netlist_text, vdd):
    """Nominal writes of the five probe cells, and nominal reads of row 0."""
    cell = subckt_lines(netlist_text, "sram_cell")
    (work / "nominal.spice").write_text(nominal_netlist(netlist_text) + probe_cell(cell))

    def cell_at(row):
        if row < len(PROBES):
            pg, pu = PROBES[row]
            return (f"xc{row} bl0 blb0 wl{row} vdd 0 sram_cell_probe "
                    f"dpg={pg * PROBE_SHIFT_V} dpu={pu * PROBE_SHIFT_V}")
        return f"xc{row} bl0 blb0 wl{row} vdd 0 sram_cell"

    # the probes' windows are offsets, centred on the nominal cell's result by the deck
    rows = list(range(len(PROBES)))
    window = (-PROBE_HALF_WINDOW_V, PROBE_HALF_WINDOW_V)
    top = min(FIT_HIGH_V, vdd)
    bounds = [((FIT_LOW_V, top), (FIT_LOW_V, top))] + [(window, window)] * (len(rows) - 1)
    steps = [FIT_STEPS] + [PROBE_STEPS] * (len(rows) - 1)
    deck = write_deck(work, "model_fit", [cell_at] * 16, rows, bounds, steps, vdd, READ_LEVELS_V,
                      "nominal.spice", follow=True)
    text = run_ngspice(work, deck)
    if read_errors(text):
        raise BenchError("a restoring write at full rail failed in the fit run")
    brackets = read_thresholds(text, len(rows))
    for direction, (low, high) in enumerate(brackets[0]):
        if low <= FIT_LOW_V + 1e-6 or high >= top - 1e-6:
            raise BenchError(f"the nominal cell's direction {direction} is outside {FIT_LOW_V} to {top} V")
    thr = np.array([[(low + high) / 2 for low, high in pair] for pair in brackets])
    for index in range(1, len(rows)):
        for direction in (0, 1):
            low, high = brackets[index][direction]
            centre = thr[0][direction]
            if low <= centre - PROBE_HALF_WINDOW_V + 1e-6 or high >= centre + PROBE_HALF_WINDOW_V - 1e-6:
                raise BenchError(f"probe {index} direction {direction} is outside its window")
    thr0 = thr[0]
    s_pg = (thr[1] - thr[0]) / PROBE_SHIFT_V
    s_pu = (thr[2] - thr[0]) / PROBE_SHIFT_V
    splits = read_splits(text, READ_LEVELS_V)
    return thr0, s_pg, s_pu, splits


def device_run(work, netlist_text, vgate, vdd):
    cell = subckt_lines(netlist_text, "sram_cell")
    pg = device_sizes(cell, "pg")
    pu = device_sizes(cell, "pu")
    devices = []
    prints = []
    # copies of the drawn pass gate and pull-up, sized as the extracted cell's own devices
    for k in range(DEVICE_COPIES):
        devices.append(f"vmpg{k} mid dpg{k} dc 0")
        devices.append(f"xpg{k} dpg{k} gpg 0 0 sg13_lv_nmos {pg}")
        devices.append(f"vmpu{k} mid dpu{k} dc 0")
        devices.append(f"xpu{k} dpu{k} 0 vdd vdd sg13_lv_pmos {pu}")
        prints.append(f"echo PG {k} $&i(vmpg{k})")
        prints.append(f"echo PU {k} $&i(vmpu{k})")
    for name, gate_pg, gate_pu in (("nom", "gpg", "0"), ("strong", "gpgu", "gpud"), ("weak", "gpgd", "gpuu")):
        devices.append(f"vmpg{name} mid dpg{name} dc 0")
        devices.append(f"xpg{name} dpg{name} {gate_pg} 0 0 sg13_lv_nmos {pg} mm_ok=0")
        devices.append(f"vmpu{name} mid dpu{name} dc 0")
        devices.append(f"xpu{name} dpu{name} {gate_pu} vdd vdd sg13_lv_pmos {pu} mm_ok=0")
        prints.append(f"echo PG {name} $&i(vmpg{name})")
        prints.append(f"echo PU {name} $&i(vmpu{name})")
    text = fill((BENCHES / "model_device.sp").read_text(), {
        "HEADER": os.environ["SIGNOFF_HEADER"],
        "VGPG": f"{vgate:.6f}",
        "DGATE": DEVICE_STEP_V,
        "DEVICES": "\n".join(devices),
        "PRINTS": "\n".join(prints),
    })
    deck = work / "model_device.sp"
    deck.write_text(text)
    log = run_ngspice(work, deck)
    dvt_pg = equivalent_vt(read_currents(log, "PG", DEVICE_COPIES), DEVICE_COPIES, DEVICE_STEP_V)
    dvt_pu = equivalent_vt(read_currents(log, "PU", DEVICE_COPIES), DEVICE_COPIES, DEVICE_STEP_V)
    return float(np.std(dvt_pg, ddof=1)), float(np.std(dvt_pu, ddof=1))


def sense_run(work):
    copies = []
    alters = []
    decides = []
    for k in range(SENSE_COPIES):
        copies.append(f"""* copy {k}
.param dv{k}=0
vdl{k} dls{k} 0 {{vdd+min(dv{k},0)}}
vdlb{k} dlbs{k} 0 {{vdd-max(dv{k},0)}}
xprep{k} pre{k} prein vdd vdd sg13_lv_pmos w=1u l=0.13u      ; precharge gate driver, as the sense bench
xpren{k} pre{k} prein 0 0 sg13_lv_nmos w=0.5u l=0.13u        ; precharge gate driver
xsaep{k} sae{k} firein vdd vdd sg13_lv_pmos w=2u l=0.13u     ; sae edge near 50 ps
xsaen{k} sae{k} firein 0 0 sg13_lv_nmos w=1u l=0.13u         ; holds sae low before the edge
xpcl{k} dl{k} pre{k} vdd vdd sg13_lv_pmos w=1u l=0.13u       ; array-sized precharge
xpcr{k} dlb{k} pre{k} vdd vdd sg13_lv_pmos w=1u l=0.13u      ; array-sized precharge
xcl{k} dl{k} 0 cap_cmim w=5.1u l=5.1u                        ; 40 fF data-line load
xcr{k} dlb{k} 0 cap_cmim w=5.1u l=5.1u                       ; 40 fF data-line load
xrl{k} dls{k} dl{k} 0 rppd w=0.5u l=8u                       ; about 4.3 kOhm to the split source
xrr{k} dlbs{k} dlb{k} 0 rppd w=0.5u l=8u                     ; about 4.3 kOhm to the split source
xsa{k} dl{k} dlb{k} sae{k} q{k} qb{k} vdd 0 sense_amp
xlat{k} q{k} qb{k} sae{k} dout{k} vdd 0 out_latch""")
        alters.append(f"  let dvk = dv[{k}]\n  alterparam dv{k} = $&dvk")
        decides.append(f"  let qd[{k}] = v(q{k})[last] gt v(qb{k})[last]")
    text = fill((BENCHES / "model_sense.sp").read_text(), {
        "HEADER": os.environ["SIGNOFF_HEADER"],
        "NETLIST": os.environ["SIGNOFF_NETLIST"],
        "COPIES": "\n".join(copies),
        "NCOPY": SENSE_COPIES,
        "NSTEP": SENSE_STEPS,
        "ALTER": "\n".join(alters),
        "DECIDE": "\n".join(decides),
    })
    deck = work / "model_sense.sp"
    deck.write_text(text)
    offsets = read_offsets(run_ngspice(work, deck), SENSE_COPIES)
    return float(np.std(offsets, ddof=1)), offsets


def sweep_run(work, fit, vdd):
    """Direct sweep: every cell of column 0 with its own mismatch, both directions."""
    half = [max(SWEEP_SIGMAS * sigma, SWEEP_MIN_HALF_WINDOW_V) for sigma in model.direction_sigma(fit)]
    bounds = [tuple((max(t - h, 0.3), min(t + h, vdd)) for t, h in zip(fit.thr0_v, half))] * SWEEP_CELLS
    deck = write_deck(work, "model_sweep", [lambda row: f"xc{row} bl0 blb0 wl{row} vdd 0 sram_cell"] * 16,
                      list(range(SWEEP_CELLS)), bounds, [SWEEP_STEPS] * SWEEP_CELLS, vdd, (),
                      os.environ["SIGNOFF_NETLIST"])
    text = run_ngspice(work, deck)
    if read_errors(text):
        raise BenchError("a restoring write at full rail failed in the sweep")
    brackets = read_thresholds(text, SWEEP_CELLS)
    thr = np.zeros((SWEEP_CELLS, 2))
    for index, pair in enumerate(brackets):
        for direction, (low, high) in enumerate(pair):
            window = bounds[index][direction]
            if abs(low - window[0]) < 1e-6 or abs(high - window[1]) < 1e-6:
                raise BenchError(f"cell {index} direction {direction} is outside the sweep's window {window}")
            thr[index, direction] = (low + high) / 2
    return thr


# ---- main ----------------------------------------------------------------------------------

def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_SEED",
                 "SIGNOFF_CORNER", "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set: run this bench through signoff")
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    seed = int(os.environ["SIGNOFF_SEED"])
    os.environ.setdefault("PDK", "ihp-sg13g2")
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(spiceinit, work / ".spiceinit")
    netlist_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    # fit at nominal devices
    thr0, s_pg, s_pu, splits = fit_run(work, netlist_text, vdd)
    sigma_pg, sigma_pu = device_run(work, netlist_text, float(np.mean(thr0)), vdd)
    sigma_sa, offsets = sense_run(work)
    fit = model.Fit(
        corner=os.environ["SIGNOFF_CORNER"], vdd=vdd, temp=float(os.environ["SIGNOFF_TEMP"]),
        thr0_v=tuple(float(x) for x in thr0), s_pg=tuple(float(x) for x in s_pg),
        s_pu=tuple(float(x) for x in s_pu), sigma_pg_v=sigma_pg, sigma_pu_v=sigma_pu,
        sigma_sa_v=sigma_sa, split_level_v=READ_LEVELS_V, split_v=tuple(splits))
    model.check_fit(fit)
    model.save_fit(fit, work / "model_fit.json")

    # direct sweep with mismatch
    sweep = sweep_run(work, fit, vdd)
    with open(work / "model_sweep.txt", "w") as handle:
        handle.write("cell thr_write0_mv thr_write1_mv\n")
        for index, (t0, t1) in enumerate(sweep):
            handle.write(f"{index} {t0 * 1e3:.2f} {t1 * 1e3:.2f}\n")

    # model against the sweep
    rng = np.random.default_rng(seed)
    model_mean = model.mean_threshold(fit, MODEL_CELLS, rng)
    sweep_mean = float(sweep.max(axis=1).mean())
    fail_bits = model.expected_fail_bits(fit, FAIL_BITS, FAIL_INSTANCES, rng)

    print("model: figures from the model, fitted to this corner's nominal, single-device and sense runs")
    figures = {
        "thr0_write0_mv": thr0[0] * 1e3, "thr0_write1_mv": thr0[1] * 1e3,
        "s_pg_write0": s_pg[0], "s_pg_write1": s_pg[1],
        "s_pu_write0": s_pu[0], "s_pu_write1": s_pu[1],
        "sigma_pg_mv": sigma_pg * 1e3, "sigma_pu_mv": sigma_pu * 1e3, "sigma_sa_mv": sigma_sa * 1e3,
    }
    for level, split in zip(READ_LEVELS_V, splits):
        figures[f"split_{round(level * 1000)}mv_mv"] = split * 1e3
    figures.update({
        "model_mean_thr_mv": model_mean * 1e3,
        "sweep_mean_thr_mv": sweep_mean * 1e3,
        "sweep_weakest_thr_mv": float(sweep.max()) * 1e3,
        "thr_mean_error_mv": abs(model_mean - sweep_mean) * 1e3,
        "fail_bits_64k": fail_bits,
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, ValueError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
