"""Checks of the parsing in doc/plots.py.

The waves in tests/cases/plots_*_wave.txt hold a known code staircase. Every code bit sits at
0.70 V when set and 0.45 V when clear, and the run deck sets vdd = 1.2 V, so only a threshold
between the two (half the supply) decodes them right. A threshold of the whole supply or of a
quarter of it, or of half the highest bit level, gives other codes.
"""
import importlib.util
import shutil
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def load_plots():
    spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules["plots"] = module
    spec.loader.exec_module(module)
    return module


plots = load_plots()
STEP_CODES = [0] * 10 + [3] * 10 + [12] * 10 + [15] * 10
SEARCH_CODES = [15, 7, 3, 5, 4, 6, 6]
SWEEP_MEAN_MV = 718.5625


def place(source, target):
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / source, target)


def make_run(folder, low_sample=2):
    """A run folder with every input of the four plots."""
    spec = folder / "spec"
    place("plots_values.csv", spec / "values.csv")
    place("snm_monostable.txt", spec / "rsnm" / "tt_sample_1" / "rsnm_curves.txt")
    place("snm_symmetric.txt", spec / "rsnm" / f"fs_hot_sample_{3 - low_sample}" / "rsnm_curves.txt")
    place("snm_low_lobe_small.txt", spec / "rsnm" / f"fs_hot_sample_{low_sample}" / "rsnm_curves.txt")
    place("plots_run.sp", spec / "reg_step" / "fs_hot" / "run.sp")
    place("plots_step_wave.txt", spec / "reg_step" / "fs_hot" / "step_wave.txt")
    place("plots_run.sp", spec / "macro" / "tt" / "run.sp")
    place("plots_macro_wave.txt", spec / "macro" / "tt" / "macro_wave.txt")
    place("plots_model_fit.json", spec / "model" / "tt_sample_2" / "model_fit.json")
    place("model_sweep_tt.txt", spec / "model" / "tt_sample_2" / "model_sweep.txt")
    return folder


def test_values_known_answer():
    rows = plots.read_values(CASES / "plots_values.csv")
    print(f"read {len(rows)} rows")
    assert len(rows) == 12
    access = next(row for row in rows if row["row"] == "read_access")
    assert access["value"] == pytest.approx(2.7068)
    assert access["unit"] == "ns"
    assert plots.run_folder(access["where"]) == "ss_cold_temp_-20_sample_1"
    assert plots.corner_of(rows[4]["where"]) == "fs_hot"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    rows = [dict(row="rsnm", where="tt, 3sigma of 30 samples", value=237.1),
            dict(row="rsnm", where="fs_hot, 3sigma of 30 samples", value=132.5),
            dict(row="reg_settling", where="tt", value=150.9),
            dict(row="reg_settling", where="fs_hot", value=262.3),
            dict(row="model_agreement", where="tt sample 1", value=4.0),
            dict(row="model_agreement", where="tt sample 2", value=-12.5)][::order]
    print(f"picking worst rows, order {order}")
    assert plots.worst(rows, "rsnm", plots.low_is_bad)["value"] == 132.5
    assert plots.worst(rows, "reg_settling", plots.high_is_bad)["where"] == "fs_hot"
    assert plots.worst(rows, "model_agreement", abs)["where"] == "tt sample 2"


def test_worst_needs_its_row():
    with pytest.raises(plots.PlotError, match="no cal_margin row"):
        plots.worst(plots.read_values(CASES / "plots_values.csv"), "cal_margin", plots.low_is_bad)


def test_wave_known_answer():
    wave = plots.read_wave(CASES / "plots_step_wave.txt", ["time", "v(vddwl)"] + plots.CODE_BITS)
    vdd = plots.read_vdd(CASES / "plots_run.sp")
    print(f"vdd {vdd} V, {len(wave['time'])} points")
    assert vdd == pytest.approx(1.2)
    assert wave["time"][-1] == pytest.approx(39e-9)
    assert list(plots.decode_code(wave, vdd)) == STEP_CODES
    assert np.allclose(wave["v(vddwl)"], 0.600 + 0.025 * np.array(STEP_CODES))


def test_columns_are_taken_by_name():
    names = ["time", "v(vddwl)"] + plots.CODE_BITS
    straight = plots.read_wave(CASES / "plots_step_wave.txt", names)
    swapped = plots.read_wave(CASES / "plots_step_wave_swapped.txt", names)
    for name in names:
        assert np.array_equal(straight[name], swapped[name])
    assert list(plots.decode_code(swapped, 1.2)) == STEP_CODES


@pytest.mark.parametrize("vdd", [2.4 / 2, 0.6 * 2])
def test_threshold_is_half_the_supply(vdd):
    wave = {name: np.array([0.70, 0.45]) for name in plots.CODE_BITS}
    assert list(plots.decode_code(wave, vdd)) == [15, 0]
    assert list(plots.decode_code(wave, 2 * vdd)) == [0, 0]
    assert list(plots.decode_code(wave, vdd / 2)) == [15, 15]


def test_search_wave_known_answer(tmp_path):
    data = plots.gather_search(make_run(tmp_path), plots.read_values(CASES / "plots_values.csv"), "test run")
    starts = data["code"][::5]
    print(f"codes {list(starts)}, CAL_DONE at {data['t_done']} s")
    assert list(starts) == SEARCH_CODES
    assert data["t_done"] == pytest.approx(300e-9)
    assert data["code_done"] == 6
    assert not data["error"]


@pytest.mark.parametrize("low_sample", [1, 2])
def test_butterfly_takes_worst_sample_of_worst_corner(tmp_path, low_sample):
    rows = plots.read_values(CASES / "plots_values.csv")
    data = plots.gather_butterfly(make_run(tmp_path, low_sample), rows, "test run")
    print(f"picked {data['corner']} sample {data['number']}")
    assert data["corner"] == "fs_hot"
    assert data["number"] == low_sample
    assert data["count"] == 2
    # the low-lobe case has sides of 336.4 and 236.4 mV (tests/test_snm_post.py)
    assert min(data["q_high"], data["q_low"]) * 1e3 == pytest.approx(236.36, abs=0.5)
    assert max(data["q_high"], data["q_low"]) * 1e3 == pytest.approx(336.36, abs=0.5)


def test_steps_at_slowest_corner(tmp_path):
    data = plots.gather_steps(make_run(tmp_path), plots.read_values(CASES / "plots_values.csv"), "test run")
    assert data["corner"] == "fs_hot"
    assert data["settle_ns"] == pytest.approx(262.3)
    assert data["level_mv"] == pytest.approx(12.28)
    assert list(data["code"]) == STEP_CODES


def test_model_sweep_known_answer(tmp_path):
    thresholds = plots.read_sweep(CASES / "model_sweep_tt.txt")
    assert len(thresholds) == 8
    assert thresholds.mean() == pytest.approx(SWEEP_MEAN_MV)
    data = plots.gather_model(make_run(tmp_path), plots.read_values(CASES / "plots_values.csv"), "test run")
    print(f"model mean {data['drawn_mv'].mean():.1f} mV, sweep mean {data['sweep_mv'].mean():.1f} mV")
    assert data["where"] == "tt sample 2"
    assert len(data["drawn_mv"]) == plots.MODEL_CELLS
    # the fit's harder direction is 712 mV with 12 and 8 mV sigmas, so the mean of the higher is above it
    assert 712 < data["drawn_mv"].mean() < 725


@pytest.mark.parametrize("reader, case, message", [
    ("values", "plots_absent.csv", "missing"),
    ("values", "plots_values_garbled.csv", "not a number"),
    ("wave", "plots_absent.txt", "missing"),
    ("wave", "plots_wave_garbled.txt", "not a row of numbers"),
    ("wave", "plots_macro_wave.txt", "no column v\\(vddwl\\)"),
    ("vdd", "plots_step_wave.txt", "sets no vdd"),
    ("sweep", "model_sweep_garbled.txt", "2 fields"),
    ("sweep", "plots_step_wave.txt", "does not start"),
])
def test_bad_input_fails(reader, case, message):
    read = {"values": plots.read_values,
            "wave": lambda path: plots.read_wave(path, ["time", "v(vddwl)"] + plots.CODE_BITS),
            "vdd": plots.read_vdd,
            "sweep": plots.read_sweep}[reader]
    print(f"reading {case} as {reader}")
    with pytest.raises(plots.PlotError, match=message):
        read(CASES / case)


def test_garbled_fit_fails(tmp_path):
    run = make_run(tmp_path)
    (run / "spec" / "model" / "tt_sample_2" / "model_fit.json").write_text('{"corner": "tt"}\n')
    with pytest.raises(plots.PlotError, match="garbled"):
        plots.gather_model(run, plots.read_values(CASES / "plots_values.csv"), "test run")


@pytest.mark.parametrize("gone", ["reg_step/fs_hot/step_wave.txt", "macro/tt/run.sp",
                                  "rsnm/fs_hot_sample_2/rsnm_curves.txt",
                                  "model/tt_sample_2/model_sweep.txt"])
def test_missing_input_draws_nothing(tmp_path, gone):
    run = make_run(tmp_path / "run")
    doc = tmp_path / "doc"
    doc.mkdir()
    (run / "spec" / gone).unlink()
    print(f"running without {gone}")
    assert plots.main([str(run), "--doc", str(doc)]) == 1
    assert list(doc.iterdir()) == []


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_draws_every_plot(tmp_path):
    import matplotlib  # noqa: F401  CI installs it, so a missing module fails here
    doc = tmp_path / "doc"
    doc.mkdir()
    assert plots.main([str(make_run(tmp_path / "run")), "--doc", str(doc), "--run", "test run"]) == 0
    for name in plots.PLOTS.values():
        path = doc / name
        print(f"{name}: {png_size(path)}, {path.stat().st_size} bytes")
        assert png_size(path) == (640, 400)
        assert path.stat().st_size < 100 * 1024
