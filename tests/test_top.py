import importlib.util
import re

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("gen_top", ROOT / "scripts" / "gen_top.py")
gen_top = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen_top)

NAMES = list(gen_top.FLOW_NAMES.values())


def write_delays(path, values):
    path.write_text("# routed delays\n" + "".join(f"{name} {value}\n" for name, value in values.items()))
    return path


def test_macro_bench_carries_the_cosim_share_of_the_delay():
    print("the d_cosim line of benches/macro.sp and gen_top.py agree on the shared delay")
    deck = (ROOT / "benches" / "macro.sp").read_text()
    found = re.findall(r"^\.model wlvm_ctrl d_cosim .*delay=([0-9.]+)n", deck, re.MULTILINE)
    assert found == [f"{gen_top.COSIM_DELAY_NS}"]


def test_delays_are_read_by_name(tmp_path):
    print("row[2] at 1.8 ns and col at 1.2 ns come back under the top cell's names")
    values = {name: 1.3 for name in NAMES} | {"row[2]": 1.8, "col": 1.2}
    delays = gen_top.read_delays(write_delays(tmp_path / "delays.txt", values))
    assert delays["row2"] == pytest.approx(1.8)
    assert delays["col"] == pytest.approx(1.2)
    assert delays["wd0"] == pytest.approx(1.3)


@pytest.mark.parametrize("change", ["missing", "garbled", "repeated", "unknown", "too_short"])
def test_bad_delay_files_stop_the_generator(tmp_path, change):
    print(f"a delay file with a {change} line is refused")
    values = {name: 1.3 for name in NAMES}
    path = write_delays(tmp_path / "delays.txt", values)
    text = path.read_text()
    if change == "missing":
        text = text.replace("col 1.3\n", "")
    elif change == "garbled":
        text = text.replace("col 1.3", "col one")
    elif change == "repeated":
        text += "col 1.4\n"
    elif change == "unknown":
        text += "tog 1.3\n"
    else:
        text = text.replace("col 1.3", "col 0.2")
    path.write_text(text)
    with pytest.raises(gen_top.DelayError):
        gen_top.read_delays(path)
    with pytest.raises(gen_top.DelayError):
        gen_top.read_delays(tmp_path / "absent.txt")
