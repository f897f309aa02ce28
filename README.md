# moswlvm

moswlvm is a 16x16 6T SRAM macro on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -20 to 85 C) that
measures its own write margin at power-up and sets its word-line level from it. The last inverter of
every word-line driver runs from its own rail, VDD_WL, which an on-chip regulator sets to
0.600 + 0.025 k V for codes k = 0 to 15. After reset a successive-approximation search writes the
complement of a checkerboard at each trial level, reads it back at that level, and locks VDD_WL one
code above the lowest level at which every cell in scope writes in both directions. This is
Word-Line Voltage Margin (WLVM) calibration, after "An Affordable Experimental Technique for SRAM
Write Margin Characterization for Nanometer CMOS Technologies" (section on the WLVM decoder).

The macro buffers calibration data on an image-sensor chip, where bit-cell matching decides yield,
so every cell then writes at the lowest safe word-line level with read stability to spare.

## Block diagram

```
 CLK RST_N   EXT_WL SCOPE_LO/HI          ADDR DIN WE EN        VREF 0.30 V       VDD_WL pin
   |   |       |       |                    |   |  |  |            |                  ^
 +-v---v-------v-------v-----------+        |   |  |  |   +--------v------------------+---------+
 | wlvm_ctrl (SystemVerilog in     |        |   |  |  |   | vddwl_reg: ota5t drives a PMOS      |
 | d_cosim): search, code, compare |-- code ---------------->| pass, Miller Cc + Rz, 10 pF, 40 uA  |
 +--+------------------------------+        |   |  |  |   | bleed set by VREF over an rppd,     |
    | row, col, wdata, wr, acc    +---------v---v--v--v-+ | wl_ladder (16 rppd taps)            |
    +---------------------------->| in_mux (search until |  +-----------------+-------------------+
                                  | CAL_DONE), port_latch|                    | VDD_WL
                                  +----------+-----------+                    |
 +---------------+  timing: access from CLK and latched acc, latch enables,  |
 | row_decoder,  |  precharge, word-line enable, write pulse, SAE from a     |
 | wl_driver on  |  replica bit line                                          |
 | VDD_WL        |==> WL[15:0] <---------------------------------------------+
 +---------------+   +----------------------------------------------------------+
                     | sram_array 16x16 sram_cell, precharge per column pair     |
                     | colmux2 per I/O bit                                       |
                     +-----------+------------------------------+----------------+
                                 | 8 data-line pairs            | 8 data-line pairs
                       write_driver x8                sense_amp x8 -> out_latch -> DOUT[7:0]
```

## Results

Each figure names the run that made it and its view: the periphery and regulator are schematic, and
the bit cell, precharge and array are drawn and extracted wherever a bench holds them. Only
`signoff run` signs a figure off. `make bench BENCH=NAME CORNER=C` repeats one run.

Macro figures are from the clean-clone `.ci/run` of commit bb2fff0, whose `signoff run
signoff/moswlvm.toml` runs the 13 macro runs that the locked rows need, with the other benches, on 8
cores. The periphery and regulator are schematic, and the cell and precharge are extracted. The
bench holds a step guard (benches/step_guard.spice, doc/design_notes.md, Macro bench) that bounds
the time step while the clock is high in an access cycle, while the controller's outputs arrive in
an access cycle, and while a sense stage or a cell regenerates. 12 of the 13 runs finished, and
sf_cold 2 was ended in its sweep by the bench's wall-time limit of 50 minutes (now 100 minutes), so
its entries are marked "ended". A dash is a run that gives no figure. The
runs are listed in the order tt (no mismatch), tt 1, tt 2, ss_cold 1, ss_cold 2, ss_hot 1, ss_hot 2,
ff_hot 1, ff_hot 2, sf_cold 1, sf_cold 2, fs_hot 1, fs_hot 2.

| row | figure | limit | result | view |
|---|---|---|---|---|
| function_tt | macro.bit_errors | 0 | 0 | extracted cell, schematic periphery |
| analog_power | macro.p_analog_mw | <= 0.6 mW | 0.267 mW | same |
| function | macro.bit_errors | 0 | 0 in the eleven finished runs with mismatch (the row names ten, without ss_hot) | same |
| cal_margin | macro.wl_margin_mv | 10 to 55 mV | 34.5, 36.9, 32.1, 34.3, (39.8, 21.1), -, -, 26.4, ended, 27.3, 34.5 mV (unmet at ff_hot: the rail does not follow VREF; the row does not name ss_hot) | same |
| read_access | macro.t_read_ns | <= 3.5 ns | 2.07 and 1.96 ns at ss_cold, 2.09 and 2.02 ns at ss_hot (1.32 ns at tt) | same |
| sense_split (project) | macro.split_min_mv | >= 50.3 mV | 97.4, 90.0, 80.0, 105.1, 89.1, 85.6, 71.6, 101.7, 99.5, 101.4, ended, 86.2, 75.1 mV | same |
| input_interlock (project) | macro.interlock_margin_ps | >= 50 ps | 4083 to 4657 ps | same |
| wl_rise (project) | macro.wl_rise_lowest_ns | <= 1 ns | 0.110 to 0.301 ns | same |

In the finished runs the search outputs reached the port latches at least 8.24 ns before they
closed and held 1.04 ns after, the user port had at least 4.78 ns of setup and 4.92 ns of hold as
the bench drives it, and the latches reopened 140 to 372 ps after the later of WLEN and WE_P. Both
ff_hot sweeps ended after three levels, where the rail had followed VREF by 3.3 and 3.25 mV of the
7.5 mV asked. The host gave each process 55 to 63 % of a core during this CI, and a run with
mismatch took 1986 to 2927 s of CPU (search 1681 to 1973 s, user test 79 to 242 s, sweep 214 to
880 s) and the run without mismatch 1790 s, against the 600 s budgeted (signoff/pending,
macro_budget). The run without mismatch made 22,761 time points, against 20,365 in the clean-clone
CI of d7d3461, before the guard window on the controller's outputs.

The other rows, from the runs named beside them:

| row | figure | limit | result | corner | run | view |
|---|---|---|---|---|---|---|
| rsnm | rsnm.rsnm_mv, mean - 3 sigma | >= 120 mV | 132.5 mV worst (fs_hot) | tt, ss_cold, ff_hot, sf_cold, fs_hot | `signoff run signoff/sram_cell.toml` in the CI of 2b110b0 | extracted cell |
| array_leakage | leakage.i_array_ua | <= 1 uA | 0.349 uA | ff_hot | `signoff run signoff/sram_array.toml`, same CI | extracted array |
| reg_phase_margin | reg_loop.pm_deg, worst code | >= 50 deg | 57.6, 59.4, 61.0, 84.6, 61.5, 58.1 deg | tt, ss_cold, ss_hot, ff_hot, sf_cold, fs_hot | `signoff sim signoff/moswlvm.toml reg_loop reg_step reg_start` at the six corners, 0.45 pF and 55 kOhm compensation | schematic |
| reg_settling | reg_step.t_settle_ns, worst step | <= 300 ns | 147.3, 204.7, 263.2, 159.2, 130.5, 231.5 ns | same | same | schematic |
| reg_startup | reg_start.t_start_ns | <= 1000 ns | 154.8, 333.5, 359.6, 85.3, 126.6, 279.8 ns | same | same | schematic |
| reg_level (project) | reg_step.level_error_mv | <= 15 mV | 11.4, 12.4, 15.8, 74.2, 23.9, 12.1 mV (unmet at ss_hot, ff_hot, sf_cold) | same | same | schematic |
| sense_offset (stretch) | sa_offset.offset_mv, sigma | <= 8 mV | 5.05 mV | tt, 30 samples | `signoff run signoff/moswlvm.toml` in the CI of 2b110b0 | schematic |
| model_agreement | model.thr_mean_error_mv | <= 30 mV | 5.91, 1.31, 5.78, 2.11, 5.45, 0.77, 6.65, 0.13, 5.95, 1.99 mV (tt, ss_cold, ff_hot, sf_cold, fs_hot; samples 1 and 2) | 5 corners x 2 samples | same | model against the bench's own direct sweep (extracted cell, schematic periphery) |
| fail_bits_64k (stretch) | model.fail_bits_64k | <= 0.1 | 0.0037, 0.0010, 0.0013, 0.0033, 0.0048, 0.0027, 2.51, 0.49, 0.0035, 0.0034 (missed at sf_cold) | same | same | model |
| logic_bench | logic.failures | 0 | 0 of 5374 checks | none (Icarus) | same | logic |
| logic_reset | logic.x_after_reset | 0 | 0 | none (Icarus) | same | logic |
| logic_setup_slack | flow.setup_slack_ns | >= 0 ns | 2.950 ns | slow and fast Liberty, 5 % derate | same | routed controller, extracted RC |
| logic_hold_slack | flow.hold_slack_ns | >= 0 ns | 0.086 ns (fast) | same | same | same |
| logic_route | flow.violations | 0 | 0 | routed layout | same | same |

The `.ci/run` of bb2fff0 on a clean clone with an empty HOME passed its 279 tests and was still in
`signoff run signoff/moswlvm.toml` when this was written, 95 minutes after it started, with 12 of
its 13 macro runs finished, sf_cold sample 2 ended by the 50-minute limit and its model runs under
way, on a host that gave each process 55 to 63 % of a core. On a clean clone of 4df62af (the same circuits and
benches, with the macro bench's wall-time limit at 100 minutes) `make test` passed its 279 tests
and `signoff run` ended SIGNOFF PASS for sram_cell and sram_array; moswlvm was not run again. The `.ci/run` of bdbf1ee, before the regulator's
Miller capacitor went from 0.5 to 0.45 pF and before the guard window on the controller's outputs,
finished after 3121 s on 8 cores (52 minutes wall) and printed 366.6 CPU minutes: 276 tests passed,
sram_cell and sram_array ended SIGNOFF PASS, and moswlvm ended SIGNOFF OPEN (19 of 21 spec items
passed; cal_margin, with no figure at ff_hot, and reg_level on the pending list; both planted faults
caught). A model run took 13 to 14 minutes there (fit 209 to 254 s of CPU, direct sweep 542 to
625 s). The regulator rows of the table above are from `signoff sim` at the six corners on the
present regulator, and the CI of bb2fff0 gave the same figures at every corner that it had run.
The other rows are from the CI of 2b110b0, whose benches have not changed since; the CI of bdbf1ee
gave the same worst figure for each of them (report.json). reg_ext_current (project row, EXT_WL
high): 0.0005 to 0.323 uA over the five corners (CI of 2b110b0, schematic).

The controller's flow (flow/run_flow.py, the kit's stock OpenROAD flow with its slow and fast
Liberty, 100 MHz) places 458 cells on a 24,787 um2 die (14,747 um2 core) and routes them without a
violation. In the CI of 2b110b0 it took 86 s of wall time and 96 s of CPU on two threads.

The rows that are not met, and every part that is not built yet, are listed in signoff/pending with
their reasons. The crossings of the operating ranges are recorded in doc/crossings.md.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VREF | analog in | 0.30 V reference |
| CLK | in | 100 MHz nominal, 50 % duty |
| RST_N | in | power-on reset, low for at least 1 us after VDD is in range, while the regulator starts at code 15; the search starts when it rises |
| ADDR[4:0] | in | ADDR[4:1] row, ADDR[0] column of each pair |
| DIN[7:0], WE, EN | in | write data, write enable, access enable, latched in the periphery at the rising edge of CLK (setup and hold in doc/datasheet.md) |
| DOUT[7:0] | out | read data, valid in the cycle of the read and held until the next read |
| CAL_DONE, CAL_ERR, CODE[3:0] | out | search finished, search failed, locked code |
| EXT_WL | in | 1 turns the regulator, pass device and bleed off, so that VDD_WL comes from its pin and no search runs |
| VDD_WL | analog | the word-line rail, observed or forced |
| SCOPE_LO[3:0], SCOPE_HI[3:0] | in | rows that the search covers (0 and 15 cover the whole array) |

I/O bit b uses columns 2b and 2b+1. The search pattern is the checkerboard P(r,c) = (r+c) mod 2.

## Power-up search

While RST_N is low the code is 15 and the regulator starts. After RST_N rises the controller waits
N_START = 4 cycles, writes P to every word in scope at code 15 and reads it back, writing a failing
word once more before it raises CAL_ERR. Each trial at code c waits N_SETTLE = 40 cycles (the rail
settles to a tenth of a step in 333 ns at ss_hot, the slowest corner), then writes ~P, reads it,
writes P and reads it, all at code c. A binary search over the codes finds c*, the lowest passing code, in four
trials, with a fifth at code 15 only when all four failed. The lock is code 0 for c* = 0, c* + 1
otherwise, and code 15 with CAL_ERR when c* = 15 or nothing passed. The lock holds only near the
supply and temperature of the search, so repeat the search when either moves. CAL_DONE rises N_SETTLE cycles
after the lock, and the port then belongs to you from the next rising edge. Every access that the
controller issues passes the same latches as the port, so it runs one cycle after the controller's
edge, and its read data is compared at the edge after that. A search over one row takes 248 cycles
from RST_N.

## Running it

The project needs `signoff`, the sign-off command that is installed on this machine. It judges what
the project builds against the locked limits in signoff/moswlvm.limits.toml. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending. The project also needs ngspice 45 with d_cosim, Icarus Verilog, Yosys,
KLayout, Magic and Netgen (for the drawn core's checks) and the IHP SG13G2 kit under $PDK_ROOT.
scripts/setup.sh installs the Python packages that the scripts import (numpy, pytest, matplotlib
and, where python3 lacks it, klayout).

On a fresh machine, run the macro bench at the typical corner:

    bash scripts/setup.sh && make macro

and run the tests, which is what CI runs:

    bash scripts/setup.sh && make test

`make signoff` runs the whole sign-off of the macro, and `make bench BENCH=reg_step CORNER=ff_hot`
runs one bench at one corner. CI runs `signoff run` on each of the three configurations:
signoff/moswlvm.toml (the macro, kind models), signoff/sram_cell.toml and signoff/sram_array.toml
(the drawn cell and array, kind analog, with DRC, LVS and extraction).

`make flow` takes the controller through the kit's stock OpenROAD flow (flow/run_flow.py, the
same script as the flow bench), `make maps` draws the logic bench's threshold maps from the model's
committed tt fit (tests/cases/model_fit_tt.json, written by model/model_bench.py at tt, sample 1),
and `make plots OUT=build/signoff/moswlvm` draws the datasheet's plots from a sign-off run's outputs
(with matplotlib, which scripts/setup.sh installs because the tests draw every plot once).

`make layout` draws build/gds/sram_cell.gds, precharge.gds and sram_array.gds from the KLayout
scripts in layout/, and `make rules` measures LU.b and the wide-line spacing rules on them with
layout/kit_rules.py (part of `make test`). `make crossings` runs each block's shortest bench once at
the crossings of the operating ranges, outside CI (doc/crossings.md). scripts/gen_array.py,
scripts/gen_decoder.py and scripts/gen_top.py type out the array, row decoder and top-cell netlists
(`make netlists`). Their outputs are committed and say so. gen_top.py writes the top cell twice:
moswlvm around the drawn array, and moswlvm_crit around the critical row and column view that the
macro bench simulates. scripts/gen_clock.py writes the macro bench's clock with every corner of its
40 us into build/bench/clock.spice (`make clock`, part of `make all`), and the model bench writes its
own clock the same way.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one block a file, SPICE, with the reason for each size beside the device |
| layout/ | KLayout scripts that draw the cell, precharge and array, the kit-rule script and the plot script |
| rtl/ | the controller, its d_cosim wrapper, its directed testbench, the threshold-map bench, the reset test and the logic bench's script |
| model/ | the Python model (wlvm_model.py), its command bench (model_bench.py) and the map generator of the logic bench |
| flow/ | the controller through the kit's stock OpenROAD flow: script, configuration, constraints |
| benches/ | ngspice decks, the bench list shared by the configurations, and post/ for the figures that the project measures itself |
| signoff/ | the three configurations, the locked limits and the pending list |
| crossings/ | the corners of the crossings run, outside CI |
| tests/ | tests of the measurements and of the kit-rule script, inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | the datasheet and its plot script, design notes, the design review, the crossings record and the PNGs |
