import pytest

from conftest import load_post, run_ngspice

post = load_post("macro_post")


def direction_threshold(output, tag):
    levels = []
    for line in output.splitlines():
        fields = line.split()
        if fields and fields[0] == tag:
            levels.append((float(fields[1]), int(float(fields[2]))))
    assert levels, f"no {tag} lines"
    threshold = None
    for level, failed in sorted(levels, reverse=True):
        if failed:
            break
        threshold = level
    return threshold


@pytest.mark.parametrize("vasym", [0.05, -0.05])
def test_sweep_finds_the_higher_direction(tmp_path, vasym):
    print(f"sweep of one cell with {vasym * 1e3:+.0f} mV on one pass gate")
    code, output = run_ngspice("sweep_asym.sp", tmp_path, cells=["sram_cell"], params={"vasym": vasym})
    assert code == 0, output[-2000:]
    log = post.parse_log(output)
    thresholds, again = post.sweep_thresholds(log["levels"])
    down = direction_threshold(output, "DIR10")
    up = direction_threshold(output, "DIR01")
    print(f"sweep {thresholds[0]:.4f} V, 1 to 0 {down:.4f} V, 0 to 1 {up:.4f} V")
    assert abs(down - up) > 0.015, "the series source did not make the cell asymmetric"
    assert thresholds[0] == pytest.approx(max(down, up), abs=0.0026)
    assert again == 0
