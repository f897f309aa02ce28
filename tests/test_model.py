"""WLVM model tests"""

import json
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import model_bench  # noqa: E402
import wlvm_model as model  # noqa: E402

CASES = ROOT / "tests" / "cases"


def base_fit(**changes):
    fit = model.Fit(corner="tt", vdd=1.2, temp=27.0, thr0_v=(0.70, 0.70), s_pg=(1.0, 1.0),
                    s_pu=(-0.3, -0.3), sigma_pg_v=0.028, sigma_pu_v=0.010, sigma_sa_v=0.005,
                    split_level_v=(0.65, 0.80, 0.95), split_v=(0.088, 0.126, 0.169))
    return replace(fit, **changes)


# ---- equations -----------------------------------------------------------------------------

def test_zero_sigma_gives_thr0_exactly():
    print("zero sigma: every cell at the higher thr0")
    fit = base_fit(thr0_v=(0.712, 0.705), sigma_pg_v=0.0, sigma_pu_v=0.0)
    thresholds = model.cell_thresholds(fit, 1000, np.random.default_rng(1))
    assert np.all(thresholds == 0.712)


def test_doubling_sigma_doubles_spread():
    print("spread of one direction, sigma and twice sigma")
    narrow = base_fit(sigma_pu_v=0.0)
    wide = base_fit(sigma_pg_v=2 * narrow.sigma_pg_v, sigma_pu_v=0.0)
    one = model.direction_thresholds(narrow, 200000, np.random.default_rng(3))[:, 0]
    two = model.direction_thresholds(wide, 200000, np.random.default_rng(3))[:, 0]
    assert np.std(one) == pytest.approx(0.028, rel=0.02)
    assert np.std(two) / np.std(one) == pytest.approx(2.0, rel=1e-9)


def test_pull_up_sensitivity_sign_and_size():
    print("a weaker pull-up lowers the threshold by s_PU per volt")
    fit = base_fit(sigma_pg_v=0.0, sigma_pu_v=0.010)
    rng = np.random.default_rng(5)
    thresholds = model.direction_thresholds(fit, 200000, rng)
    assert np.std(thresholds[:, 1]) == pytest.approx(0.003, rel=0.02)


@pytest.mark.parametrize("thr0", [(0.70, 0.75), (0.75, 0.70)])
def test_higher_direction_taken_in_both_orders(thr0):
    print(f"thr0 {thr0}: the cell threshold is 0.75 V")
    fit = base_fit(thr0_v=thr0, sigma_pg_v=0.0, sigma_pu_v=0.0)
    assert model.mean_threshold(fit, 10, np.random.default_rng(1)) == pytest.approx(0.75, abs=1e-12)


def test_max_of_two_directions_lifts_the_mean():
    print("two equal directions: mean of the higher one is thr0 + sigma / sqrt(pi)")
    fit = base_fit(sigma_pu_v=0.0)
    mean = model.mean_threshold(fit, 400000, np.random.default_rng(7))
    assert mean == pytest.approx(0.70 + 0.028 / np.sqrt(np.pi), abs=0.0005)


def test_weakest_of_n_rises_with_n():
    print("locked level over 200 instances of 16, 256 and 65536 bits")
    fit = base_fit()
    means = [np.mean(model.locked_levels(fit, bits, 200, np.random.default_rng(11)))
             for bits in (16, 256, 65536)]
    print("means", means)
    assert means[0] < means[1] < means[2]


@pytest.mark.parametrize("weakest, code, error", [
    (0.55, 0, False), (0.600, 0, False), (0.601, 2, False), (0.625, 2, False), (0.626, 3, False),
    (0.95, 15, False), (0.951, 15, True), (1.2, 15, True)])
def test_lock_code_follows_the_search(weakest, code, error):
    print(f"weakest {weakest} V locks code {code}, CAL_ERR {error}")
    got, err = model.lock_code(weakest)
    assert int(got) == code and bool(err) == error


def test_write_fail_probability_known_values():
    print("one direction at thr0 + 1 sigma fails 15.9 %, two directions about 29.2 %")
    fit = base_fit(s_pu=(0.0, 0.0), thr0_v=(0.70, 0.50))
    assert model.write_fail_probability(fit, 0.728) == pytest.approx(0.158655, rel=1e-4)
    both = base_fit(s_pu=(0.0, 0.0))
    assert model.write_fail_probability(both, 0.728) == pytest.approx(1 - 0.841345 ** 2, rel=1e-4)


def test_read_fail_probability_uses_the_split_at_the_level():
    print("split 0.107 mV at 0.725 V against a 50 mV sigma")
    fit = base_fit(sigma_sa_v=0.0535)
    assert model.split_at(fit, 0.725) == pytest.approx(0.107, rel=1e-6)
    assert model.read_fail_probability(fit, 0.725) == pytest.approx(0.02275, rel=1e-3)


def test_expected_fail_bits_scale():
    print("64 kbit at the lock: small but not zero for a 3 mV spread of offsets")
    fit = base_fit()
    bits = model.expected_fail_bits(fit, 65536, 20, np.random.default_rng(13))
    assert 0 < bits < 1


# ---- fit files -----------------------------------------------------------------------------

def test_fit_round_trip(tmp_path):
    print("save and load a fit")
    fit = base_fit()
    path = tmp_path / "fit.json"
    model.save_fit(fit, path)
    assert model.load_fit(path) == fit


def test_missing_fit_file_fails(tmp_path):
    print("a fit file that is not there")
    with pytest.raises(OSError):
        model.load_fit(tmp_path / "none.json")


@pytest.mark.parametrize("edit", [
    lambda raw: raw.pop("sigma_pg_v"),
    lambda raw: raw.update(s_pg="fast"),
    lambda raw: raw.update(thr0_v=[0.7]),
    lambda raw: raw.update(sigma_pu_v=-0.01),
    lambda raw: raw.update(split_level_v=[0.95, 0.65, 0.80]),
    lambda raw: raw.update(extra=1),
])
def test_garbled_fit_fails(tmp_path, edit):
    print("a fit file with a missing, wrong or extra entry")
    raw = json.loads((CASES / "model_fit_tt.json").read_text())
    edit(raw)
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(raw))
    with pytest.raises(ValueError):
        model.load_fit(path)


def test_truncated_fit_fails(tmp_path):
    print("a fit file cut short")
    text = (CASES / "model_fit_tt.json").read_text()
    path = tmp_path / "fit.json"
    path.write_text(text[: len(text) // 2])
    with pytest.raises(ValueError):
        model.load_fit(path)


# ---- the bench's readers -------------------------------------------------------------------

CELL = """.subckt sram_cell bl blb wl vdd vss
X0 q qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u
X1 vdd q qb vdd sg13_lv_pmos w=0.15u l=0.3u
X2 qb wl blb vss sg13_lv_nmos w=0.15u l=0.13u
X3 q qb vss vss sg13_lv_nmos w=0.3u l=0.13u
X4 vss q qb vss sg13_lv_nmos w=0.3u l=0.13u
X5 q wl bl vss sg13_lv_nmos w=0.15u l=0.13u
Cw0 bl blb 1e-16
.ends sram_cell
"""


def test_probe_cell_puts_sources_on_the_right_gates():
    print("probe cell: pass gates see wl - dpg, pull-ups see their gate + dpu")
    probe = model_bench.probe_cell(model_bench.subckt_lines(CELL, "sram_cell"))
    assert "vpgleft wl g_pg_left dc {dpg}" in probe
    assert "vpgright wl g_pg_right dc {dpg}" in probe
    assert "vpuleft g_pu_left qb dc {dpu}" in probe
    assert "vpuright g_pu_right q dc {dpu}" in probe
    assert "X5 q g_pg_left bl vss" in probe and "X0 q g_pu_left vdd vdd" in probe
    assert probe.count("mm_ok=0") == 6


def test_probe_cell_refuses_a_cell_without_a_pull_up():
    print("a cell with one pull-up missing")
    broken = CELL.replace("X1 vdd q qb vdd sg13_lv_pmos w=0.15u l=0.3u\n", "")
    with pytest.raises(model_bench.BenchError):
        model_bench.probe_cell(model_bench.subckt_lines(broken, "sram_cell"))


def test_nominal_keeps_inline_comments():
    print("mm_ok=0 goes ahead of a comment")
    line = "xn wl wlb vss vss sg13_lv_nmos w=1.00u l=0.13u   ; pulls the word line low"
    assert model_bench.nominal(line).startswith("xn wl wlb vss vss sg13_lv_nmos w=1.00u l=0.13u mm_ok=0 ;")
    assert model_bench.nominal("xcw wlen vss cparasitic c=12f") == "xcw wlen vss cparasitic c=12f"


def test_thresholds_read_in_order():
    print("THR lines out of order come back by index")
    text = "THR 1 1 0.70 0.71 0.72 0.73\nTHR 0 0 0.60 0.61 0.62 0.63\n"
    assert model_bench.read_thresholds(text, 2) == [((0.60, 0.61), (0.62, 0.63)), ((0.70, 0.71), (0.72, 0.73))]


@pytest.mark.parametrize("text", ["THR 0 0 0.60 0.61 0.62 0.63\n", "THR 0 0 0.60 0.61\nTHR 1 1 0.7 0.7 0.7 0.7\n", ""])
def test_missing_or_garbled_thresholds_fail(text):
    print("one cell missing, a short line, nothing")
    with pytest.raises((model_bench.BenchError, ValueError)):
        model_bench.read_thresholds(text, 2)


def test_splits_take_the_smaller_signed_split():
    print("stored 0 reads dl below dlb; the smaller of the two reads counts")
    text = ("SPLIT 0.65 0 1 -0.080\nSPLIT 0.65 1 1 0.090\n"
            "SPLIT 0.8 1 1 0.120\nSPLIT 0.8 0 1 -0.130\n")
    assert model_bench.read_splits(text, (0.65, 0.80)) == [pytest.approx(0.080), pytest.approx(0.120)]


def test_split_of_the_wrong_sign_counts_as_negative():
    print("a read that went the wrong way gives a negative split")
    text = "SPLIT 0.65 0 1 0.010\nSPLIT 0.65 1 1 0.090\nSPLIT 0.8 0 1 -0.1\nSPLIT 0.8 1 1 0.1\n"
    assert model_bench.read_splits(text, (0.65, 0.80))[0] == pytest.approx(-0.010)


def test_read_without_sae_fails():
    print("no SAE edge found")
    text = "SPLIT 0.65 0 0 -0.080\nSPLIT 0.65 1 1 0.090\n"
    with pytest.raises(model_bench.BenchError):
        model_bench.read_splits(text, (0.65,))


def test_equivalent_vt_known_answer():
    print("gm 100 uA/V: 1 uA less current is 10 mV more threshold")
    currents = {"0": 9e-6, "1": 11e-6, "nom": 10e-6, "strong": 10.5e-6, "weak": 9.5e-6}
    dvt = model_bench.equivalent_vt(currents, 2, 0.005)
    assert dvt == pytest.approx([0.010, -0.010])


def test_currents_missing_a_copy_fail():
    print("device log without copy 1")
    text = "PG 0 1e-5\nPG nom 1e-5\nPG strong 1.1e-5\nPG weak 0.9e-5\n"
    with pytest.raises(model_bench.BenchError):
        model_bench.read_currents(text, "PG", 2)


def test_offsets_at_the_search_end_fail():
    print("an offset pinned at the end of the search")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_offsets("OFFSET 0 0.059 0.06\nOFFSET 1 0.001 0.002\n", 2)
    offsets = model_bench.read_offsets("OFFSET 1 0.003 0.004\nOFFSET 0 -0.002 -0.001\n", 2)
    assert offsets == pytest.approx([-0.0015, 0.0035])


def test_errors_line_needed():
    print("a run that did not reach its last line")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_errors("THR 0 0 1 1 1 1\n")
    assert model_bench.read_errors("ERRORS 2\n") == 2
