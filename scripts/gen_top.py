#!/usr/bin/env python3
"""Top cell netlist"""
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
DELAYS = ROOT / "flow" / "clock_to_output.txt"

INPUTS = (["clk", "rst_n"] + [f"addr{i}" for i in range(5)] + [f"din{i}" for i in range(8)]
          + ["we", "en", "ext_wl"] + [f"scope_lo{i}" for i in range(4)] + [f"scope_hi{i}" for i in range(4)])

# controller vectors, MSB first as d_cosim maps them
TO_CONTROLLER = ([f"dout{i}" for i in range(7, -1, -1)] + [f"scope_hi{i}_b" for i in range(3, -1, -1)]
                 + [f"scope_lo{i}_b" for i in range(3, -1, -1)] + ["ext_wl_b", "rst_n_b", "clk_b"])
FROM_CONTROLLER = (["cal_err", "cal_done"] + [f"code{i}" for i in range(3, -1, -1)] + ["acc", "wr"]
                   + [f"wd{i}" for i in range(7, -1, -1)] + ["col"] + [f"row{i}" for i in range(3, -1, -1)])
PINS_OUT = ("cal_err", "cal_done", "code3", "code2", "code1", "code0")

# each access input, its user pin (ADDR[4:1] row, ADDR[0] column, DIN data, WE, EN)
PORT = ({f"row{i}": f"addr{i + 1}" for i in range(4)} | {"col": "addr0"}
        | {f"wd{i}": f"din{i}" for i in range(8)} | {"wr": "we", "acc": "en"})

# the flow's names of the controller outputs
FLOW_NAMES = ({f"row{i}": f"row[{i}]" for i in range(4)} | {"col": "col"}
              | {f"wd{i}": f"wdata[{i}]" for i in range(8)} | {"wr": "wr", "acc": "acc"}
              | {f"code{i}": f"code[{i}]" for i in range(4)} | {"cal_done": "cal_done", "cal_err": "cal_err"})

# The bridge ramps over 100 ps, so its output crosses half the supply 50 ps after the event.
BRIDGE_HALF_EDGE_NS = 0.05

# The d_cosim model line in the macro bench carries this much of every output's delay. With 1 ps
# there, Icarus reported time reversals whenever ngspice rejected a step just after a clock edge.
COSIM_DELAY_NS = 0.4

# periphery wire estimates in fF
# The 16 port latches and 15 muxes sit along the macro's input edge, about the span of sae.
WIRES = {"wlen": 12, "pre_n": 8, "sae": 15, "we_p": 15, "col_i": 10,
         "open": 20, "open_n": 20, "clk_n": 10, "cal_done_l": 20, "cal_done_l_n": 20}
DATA_LINE_WIRE_FF = 3


class DelayError(Exception):
    pass


def read_delays(path=DELAYS):
    """Clock-to-output of every controller output in ns, from lines 'name delay_ns'."""
    if not path.exists():
        raise DelayError(f"{path} is missing")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 2 or not re.fullmatch(r"[a-z_]+(\[\d+\])?", fields[0]):
            raise DelayError(f"{path.name} line {number} is garbled: {line.strip()!r}")
        try:
            delay = float(fields[1])
        except ValueError:
            raise DelayError(f"{path.name} line {number} is garbled: {line.strip()!r}")
        if not BRIDGE_HALF_EDGE_NS + COSIM_DELAY_NS < delay < 10.0:
            raise DelayError(f"{path.name} line {number} gives {delay} ns, outside 0.45 to 10 ns")
        if fields[0] in found:
            raise DelayError(f"{path.name} line {number} repeats {fields[0]}")
        found[fields[0]] = delay
    unknown = sorted(set(found) - set(FLOW_NAMES.values()))
    if unknown:
        raise DelayError(f"{path.name} names outputs that the controller does not have: {unknown}")
    missing = [flow for flow in FLOW_NAMES.values() if flow not in found]
    if missing:
        raise DelayError(f"{path.name} lacks {missing}")
    return {name: found[flow] for name, flow in FLOW_NAMES.items()}


def bus(name, high, low=0):
    return [f"{name}{i}" for i in range(high, low - 1, -1)]


def top(cell, array, decoder, delays):
    """One top cell around the given array and decoder views."""
    ports = (["vdd", "vss", "vref", "clk", "rst_n"] + bus("addr", 4) + bus("din", 7) + ["we", "en"] + bus("dout", 7)
             + ["cal_done", "cal_err"] + bus("code", 3) + ["ext_wl", "vdd_wl"] + bus("scope_lo", 3) + bus("scope_hi", 3))
    lines = [f".subckt {cell} {' '.join(ports)}", ""]
    add = lines.append
    inputs, outputs = len(TO_CONTROLLER), len(FROM_CONTROLLER)

    add("* input buffers")
    for name in INPUTS:
        add(f"xib_{name} {name} {name}_b vdd vss io_buf")

    add("")
    add("* bridges into the controller")
    add("aadc [" + " ".join(TO_CONTROLLER) + "]")
    add("+ [" + " ".join(bus("di", inputs - 1)) + "] moswlvm_adc")
    add(".model moswlvm_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p")

    add("")
    add("* controller, its model line is in the deck because it names the built file")
    add("actrl [" + " ".join(bus("di", inputs - 1)) + "]")
    add("+ [" + " ".join(bus("do", outputs - 1)) + "] wlvm_ctrl")

    add("")
    add("* routed clock-to-output of each controller output, from flow/clock_to_output.txt")
    add("* Each delay is the routed figure less the d_cosim model's 0.4 ns and the bridge's half edge,")
    add("* so the bridge output crosses half the supply at the routed figure.")
    for index, name in enumerate(FROM_CONTROLLER):
        bit = outputs - 1 - index
        delay = delays[name] - COSIM_DELAY_NS - BRIDGE_HALF_EDGE_NS
        add(f"adly_{name} do{bit} dq{bit} moswlvm_dly_{name}")
        add(f".model moswlvm_dly_{name} d_buffer rise_delay={delay:.3f}n fall_delay={delay:.3f}n")

    add("")
    add("* bridges out of the controller")
    add("adac [" + " ".join(bus("dq", outputs - 1)) + "]")
    add("+ [" + " ".join(f"{name}_c" for name in FROM_CONTROLLER) + "] moswlvm_dac")
    add(".model moswlvm_dac dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p")

    add("")
    add("* output buffers, to the pins or to the search side of the input muxes")
    for name in FROM_CONTROLLER:
        add(f"xob_{name} {name}_c {name if name in PINS_OUT else name + '_s'} vdd vss io_buf")

    add("")
    add("* mux select, CAL_DONE latched like the port")
    add("* CAL_DONE rises in an idle cycle, where the data latches are open, so the select moves while no")
    add("* access runs and acc's latch takes the new side at the next rising edge.")
    add("xpl_cal_done cal_done cal_done_l open open_n vdd vss port_latch")
    add("xseln cal_done_l_n cal_done_l vss vss sg13_lv_nmos w=0.90u l=0.13u   ; 15 muxes' select gates and 20 fF of wire, about 40 fF")
    add("xselp cal_done_l_n cal_done_l vdd vdd sg13_lv_pmos w=1.80u l=0.13u   ; twice the NMOS")

    add("")
    add("* input muxes and port latches, user side while cal_done_l is high")
    add("* acc closes at every rising edge, the others only for an access (timing block)")
    for name in sorted(PORT, key=lambda key: FROM_CONTROLLER.index(key)):
        enable = "clk_n clk_b" if name == "acc" else "open open_n"
        add(f"xmx_{name} {name}_s {PORT[name]}_b cal_done_l cal_done_l_n {name}_m vdd vss in_mux")
        add(f"xpl_{name} {name}_m {name}_i {enable} vdd vss port_latch")

    add("")
    add("* regulator")
    add("xreg vdd_wl vref code3 code2 code1 code0 ext_wl_b vdd vss vddwl_reg")

    add("")
    add("* timing and row path")
    add("xtiming clk_b acc_i wr_i pre_n wlen we_p sae open open_n clk_n vdd_wl vdd vss timing")
    if decoder == "row_decoder":
        add("xdec row3_i row2_i row1_i row0_i wlen " + " ".join(f"wlb{r}" for r in range(16)) + " vdd vss row_decoder")
        for row in range(16):
            add(f"xwld{row} wlb{row} wl{row} vdd_wl vss wl_driver")
    else:
        add("xdec row3_i row2_i row1_i row0_i wlen wlb15 vdd vss row_decoder_crit")
        add("* the other rows' drivers held off, so their word lines stay low and their leakage stays on VDD_WL")
        for row in range(15):
            add(f"xwld{row} vdd wl{row} vdd_wl vss wl_driver")
        add("xwld15 wlb15 wl15 vdd_wl vss wl_driver")

    add("")
    add("* array and column path")
    add("xarray " + " ".join(f"bl{c} blb{c}" for c in range(16)) + " " + " ".join(f"wl{r}" for r in range(16))
        + f" pre_n vdd vss {array}")
    for bit in range(8):
        add(f"xmux{bit} bl{2 * bit} blb{2 * bit} bl{2 * bit + 1} blb{2 * bit + 1} col_i dl{bit} dlb{bit} vdd vss colmux2")
        add(f"xwd{bit} dl{bit} dlb{bit} wd{bit}_i we_p vdd vss write_driver")
        add(f"xsa{bit} dl{bit} dlb{bit} sae saq{bit} saqb{bit} vdd vss sense_amp")
        add(f"xol{bit} saq{bit} saqb{bit} sae rd{bit} vdd vss out_latch")
        add(f"xdo{bit} rd{bit} dout{bit} vdd vss io_buf")

    add("")
    add("* estimated wire loads of the periphery")
    for net, farad in WIRES.items():
        add(f"xcw_{net} {net} vss cparasitic c={farad}f")
    for bit in range(8):
        add(f"xcw_dl{bit} dl{bit} vss cparasitic c={DATA_LINE_WIRE_FF}f")
        add(f"xcw_dlb{bit} dlb{bit} vss cparasitic c={DATA_LINE_WIRE_FF}f")
    add(f".ends {cell}")
    return lines


def main():
    assert len(TO_CONTROLLER) == 19 and len(FROM_CONTROLLER) == 21
    try:
        delays = read_delays()
    except DelayError as error:
        sys.exit(f"gen_top: {error}")
    print(f"gen_top: clock-to-output {min(delays.values()):.3f} to {max(delays.values()):.3f} ns")
    lines = ["* moswlvm", "* Generated by scripts/gen_top.py, do not edit.",
             "* moswlvm_crit is the same top cell around the critical row and column view of the array, with",
             "* one real final gate in the row decoder.", ""]
    lines += top("moswlvm", "sram_array", "row_decoder", delays) + [""]
    lines += top("moswlvm_crit", "sram_crit", "row_decoder_crit", delays)
    path = ROOT / "cells" / "moswlvm.spice"
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path.name}")


if __name__ == "__main__":
    main()
