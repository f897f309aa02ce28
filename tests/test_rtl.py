"""Controller logic tests"""

import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MUTANTS = ROOT / "tests" / "cases" / "rtl_mutants.json"
CLOSING = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)


def run(command, cwd=ROOT):
    print("running:", " ".join(str(part) for part in command), flush=True)
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    print(result.stdout, result.stderr, sep="\n", flush=True)
    return result


def closing_counts(text):
    found = CLOSING.findall(text)
    if len(found) != 1:
        raise ValueError(f"expected one closing line, found {len(found)}")
    return int(found[0][0]), int(found[0][1])


def apply_edits(text, edits):
    for old, new in edits:
        if text.count(old) != 1:
            raise ValueError(f"edit target occurs {text.count(old)} times: {old!r}")
        text = text.replace(old, new)
    return text


def test_cosim_builds():
    result = run(["make", "-f", "rtl/rtl.mk", "rtl"])
    assert result.returncode == 0
    assert (ROOT / "build" / "rtl" / "wlvm_cosim.vvp").is_file()


def test_bench_passes():
    result = run(["make", "-f", "rtl/rtl.mk", "rtl-test"])
    assert result.returncode == 0
    passed, failed = closing_counts(result.stdout)
    assert failed == 0
    assert passed >= 30


def test_controller_synthesises():
    script = "read_verilog -sv rtl/wlvm_ctrl.sv; synth -top wlvm_ctrl; stat"
    result = run(["yosys", "-p", script])
    assert result.returncode == 0
    assert "Found and reported 0 problems" in result.stdout
    assert not re.search(r"^Latch inferred", result.stdout, re.MULTILINE)
    assert re.search(r"\$_DFF", result.stdout)


def test_closing_line_parser():
    assert closing_counts("case a PASS\n35 passed, 0 failed\n") == (35, 0)
    assert closing_counts("x\n3 passed, 2 failed\n") == (3, 2)
    with pytest.raises(ValueError):
        closing_counts("case a PASS\n")
    with pytest.raises(ValueError):
        closing_counts("1 passed, 0 failed\n1 passed, 0 failed\n")


def test_edit_target_must_be_unique():
    assert apply_edits("a b c", [["b", "x"]]) == "a x c"
    with pytest.raises(ValueError):
        apply_edits("a b c", [["z", "x"]])
    with pytest.raises(ValueError):
        apply_edits("b b", [["b", "x"]])


@pytest.mark.parametrize("mutant", json.loads(MUTANTS.read_text()), ids=lambda m: m["name"])
def test_bench_catches_slip(mutant, tmp_path):
    rtl = ROOT / "rtl"
    source = apply_edits((rtl / "wlvm_ctrl.sv").read_text(), mutant["edits"])
    (tmp_path / "wlvm_ctrl.sv").write_text(source)
    shutil.copy(rtl / "wlvm_cosim.sv", tmp_path)
    shutil.copy(rtl / "tb_wlvm_ctrl.sv", tmp_path)

    build = run(["iverilog", "-g2012", "-s", "tb_wlvm_ctrl", "-o", "bench.vvp",
                 "wlvm_ctrl.sv", "wlvm_cosim.sv", "tb_wlvm_ctrl.sv"], cwd=tmp_path)
    assert build.returncode == 0

    result = run(["vvp", "-N", "bench.vvp"], cwd=tmp_path)
    assert result.returncode != 0
    passed, failed = closing_counts(result.stdout)
    assert failed > 0


def cosim_deck(vvp):
    """Four-word array model in XSPICE gates behind latches that close at the rising edge.

    Rows 1 to 3 are in scope and the words are told apart by row[0] and col, which the checkerboard
    allows. Writes are blocked below code 6, so the search must lock code 7.
    """
    inputs = ([f"r{b}" for b in range(7, -1, -1)] + ["dlo", "dlo", "dhi", "dhi"]
              + ["dlo", "dlo", "dlo", "dhi"] + ["dlo", "drst", "dclk"])
    outputs = (["err", "done", "c3", "c2", "c1", "c0", "acc", "wr"]
               + [f"w{b}" for b in range(7, -1, -1)] + ["col", "q3", "q2", "q1", "q0"])
    lines = [
        "d_cosim check of wlvm_cosim against a four-word array model",
        f'.model ctrl d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1e-12',
        ".model adc adc_bridge in_low=0.4 in_high=0.8 rise_delay=1e-10 fall_delay=1e-10",
        ".model dac dac_bridge out_low=0 out_high=1.2 t_rise=1e-10 t_fall=1e-10",
        ".model inv d_inverter rise_delay=1e-10 fall_delay=1e-10",
        ".model and2 d_and rise_delay=1e-10 fall_delay=1e-10",
        ".model or2 d_or rise_delay=1e-10 fall_delay=1e-10",
        ".model dff d_dff clk_delay=1e-10 set_delay=1e-10 reset_delay=1e-10",
        "Vclk clk 0 pulse(0 1.2 0 0.1n 0.1n 4.9n 10n)",
        "Vrst rst 0 pwl(0 0 1.005u 0 1.0051u 1.2)",
        "Vlo lo 0 0",
        "Vhi hi 0 1.2",
        "Aadc [clk rst lo hi] [dclk drst dlo dhi] adc",
        f"Actrl [{' '.join(inputs)}] [{' '.join(outputs)}] ctrl",
        "Aclkn dclk dclkn inv",
    ]

    # Port latches, closed at the rising edge
    for name in ["acc", "wr", "col", "q0"] + [f"w{b}" for b in range(8)]:
        lines.append(f"Al_{name} {name} dclk NULL NULL {name}_l NULL dff")

    # Word select and write enable, with writes blocked below code 6
    words = {"00": ("nq0", "ncol"), "01": ("nq0", "col_l"), "10": ("q0_l", "ncol"), "11": ("q0_l", "col_l")}
    lines += [
        "Aq0n q0_l nq0 inv",
        "Acoln col_l ncol inv",
        "Ac21 [c2 c1] c21 and2",
        "Aok [c3 c21] ok or2",
        "Aacwr [acc_l wr_l] accwr and2",
        "Awok [accwr ok] wok and2",
        "Awrn wr_l nwr inv",
        "Ard [acc_l nwr] rd and2",
        "Ardclk [dclkn rd] rdclk and2",
    ]
    for word, (row_sel, col_sel) in words.items():
        lines += [
            f"As{word} [{row_sel} {col_sel}] s{word} and2",
            f"Awe{word} [wok s{word}] we{word} and2",
            f"Awe{word}n we{word} nwe{word} inv",
        ]

    # Cells written at the falling edge, read data held from the falling edge of a read
    for b in range(8):
        for word in words:
            q = f"m{word}_{b}"
            lines += [
                f"Anew{word}_{b} [we{word} w{b}_l] new{word}_{b} and2",
                f"Aold{word}_{b} [nwe{word} {q}] old{word}_{b} and2",
                f"Ad{word}_{b} [new{word}_{b} old{word}_{b}] d{word}_{b} or2",
                f"Am{word}_{b} d{word}_{b} dclkn NULL NULL {q} NULL dff",
                f"Ap{word}_{b} [s{word} {q}] p{word}_{b} and2",
            ]
        lines += [
            f"Ao0_{b} [p00_{b} p01_{b}] o0_{b} or2",
            f"Ao1_{b} [p10_{b} p11_{b}] o1_{b} or2",
            f"Ao_{b} [o0_{b} o1_{b}] o_{b} or2",
            f"Ar{b} o_{b} rdclk NULL NULL r{b} NULL dff",
        ]

    lines += [
        "Adac [err done c3 c2 c1 c0 col q3 q2 q1 q0] [aerr adone ac3 ac2 ac1 ac0 acol aq3 aq2 aq1 aq0] dac",
        ".control",
        "set num_threads=1",
        "tran 1n 4.5u",
        "meas tran t_done when v(adone)=0.6 rise=1",
        "let cycles = (t_done - 1.0051u) / 10n",
    ]
    for name in ["c3", "c2", "c1", "c0", "err", "col", "q3", "q2", "q1", "q0"]:
        lines.append(f"meas tran v_{name} find v(a{name}) at=4.4u")
    lines += [
        "let code = (v_c3 * 8 + v_c2 * 4 + v_c1 * 2 + v_c0) / 1.2",
        "let row = (v_q3 * 8 + v_q2 * 4 + v_q1 * 2 + v_q0) / 1.2",
        "let calerr = v_err / 1.2",
        "let column = v_col / 1.2",
        "echo cycles = $&cycles",
        "echo code = $&code",
        "echo cal_err = $&calerr",
        "echo row = $&row",
        "echo col = $&column",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_figures(text, names):
    figures = {}
    for match in re.finditer(r"^(\w+) = (\S+)\s*$", text, re.MULTILINE):
        figures[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"missing figures: {missing}")
    return figures


def test_figure_reader():
    text = "cycles = 323.5\ncode = 7\ncal_err = 0\n"
    assert read_figures(text, ["cycles", "code", "cal_err"]) == {
        "cycles": 323.5, "code": 7.0, "cal_err": 0.0}
    with pytest.raises(ValueError):
        read_figures("cycles = 323.5\ncode = 7\n", ["cycles", "code", "cal_err"])
    with pytest.raises(ValueError):
        read_figures("cycles = fast\ncode = 7\ncal_err = 0\n", ["cycles", "code", "cal_err"])


def test_cosim_in_ngspice(tmp_path):
    assert run(["make", "-f", "rtl/rtl.mk", "rtl"]).returncode == 0
    deck = tmp_path / "cosim.sp"
    # ngspice lowercases the deck, so the built file is copied beside it under a lowercase name
    shutil.copy(ROOT / "build" / "rtl" / "wlvm_cosim.vvp", tmp_path / "wlvm_cosim.vvp")
    deck.write_text(cosim_deck("wlvm_cosim.vvp"))

    result = run(["ngspice", "-b", str(deck)], cwd=tmp_path)
    assert result.returncode == 0
    figures = read_figures(result.stdout, ["cycles", "code", "cal_err", "row", "col"])

    # Six words in scope: 2 + 4 + 3 * 6 + 4 * (40 + 4 * 6 + 1) + 40 = 324 edges after release.
    # Reset rises 0.49 cycle before the first edge, so cal_done at edge 324 reads as 323.5. Rows
    # 8 to 12 (the scope bits reversed) or 3 to 1 (the scope fields swapped) would give another count.
    assert 323.0 < figures["cycles"] < 324.0
    assert figures["code"] == pytest.approx(7.0, abs=0.01)
    assert figures["cal_err"] == pytest.approx(0.0, abs=0.01)

    # The last access read row 3, column 1
    assert figures["row"] == pytest.approx(3.0, abs=0.01)
    assert figures["col"] == pytest.approx(1.0, abs=0.01)
