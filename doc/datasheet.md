# moswlvm datasheet

moswlvm is a 16 x 16 six-transistor SRAM macro (256 bits as 32 words of 8 bits) on IHP SG13G2
sg13_lv devices. It is meant to buffer calibration data on an image-sensor chip, where the matching
of the bit cells decides the yield. At power-up the macro measures its own write margin and sets the
level of its word lines from it. This is Word-Line Voltage Margin (WLVM) calibration. The last
inverter of every word-line driver runs from its own rail, VDD_WL, which an on-chip regulator sets to
0.600 + 0.025 k V for codes k = 0 to 15. A search over the codes finds the lowest level at which every
cell in scope writes in both directions and locks VDD_WL one code above it. Every cell then writes at
the lowest safe word-line level, which keeps the read margin as large as the cells allow.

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

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VREF | analog in | 0.30 V reference, which sets the regulator's bias currents |
| CLK | in | 100 MHz, 50 % duty |
| RST_N | in | power-on reset, low for at least 1 us after VDD is in range, while the regulator starts at code 15. The search starts when it rises. |
| ADDR[4:0] | in | ADDR[4:1] selects the row and ADDR[0] the column of each pair |
| DIN[7:0], WE, EN | in | write data, write enable and access enable, latched at the rising edge of CLK |
| DOUT[7:0] | out | read data, valid in the cycle of the read and held until the next read |
| CAL_DONE, CAL_ERR, CODE[3:0] | out | search finished, search failed, locked code |
| EXT_WL | in | 1 turns the regulator, pass device and bleed off. VDD_WL then comes from its pin and no search runs. |
| VDD_WL | analog | the word-line rail, observed or forced |
| SCOPE_LO[3:0], SCOPE_HI[3:0] | in | first and last row that the search covers |

I/O bit b uses columns 2b and 2b+1. The search pattern is the checkerboard P(r,c) = (r+c) mod 2.

## Operating conditions

| quantity | range |
|---|---|
| supply VDD | 1.08 to 1.32 V |
| junction temperature | -20 to 85 C |
| clock | 100 MHz, 50 % duty |
| VREF | 0.30 V |
| VDD_WL, regulated | 0.600 to 0.975 V, 16 levels 25 mV apart |

Note that every regulator current is VREF over an rppd resistor, so the currents move in proportion
with VREF.

## Access timing

ADDR, DIN, WE and EN pass latches in the macro's periphery that are open while CLK is low and close
at its rising edge. An access starts from that edge when the latched EN is high, so no logic of the
controller sits in your access. Precharge is released and the decoder settles before the word line of the addressed row rises
to VDD_WL. In a write, the write driver pulls one bit line of each selected pair to ground while the
word line is high, and the word line falls after the falling clock edge. In a read, the sense
amplifiers fire (SAE) from a replica bit line once the bit-line split covers the sense budget, the word
line falls right after SAE, and the output latch holds DOUT. Precharge turns on again at the falling
edge. You can therefore take DOUT on the next rising edge. The ADDR, DIN and WE latches close only
for an access and reopen after the word line and the write pulse have ended, so you may change the
port at the falling edge even during a write. Between accesses they stay open, and ADDR then moves
the decoder, so hold the port steady to save power.

The port's setup and hold times are referred to the CLK pin (port bench, `signoff sim
signoff/moswlvm.toml port --corner C`, schematic periphery, one column; a negative setup means the
input may arrive after the edge). Driven from the falling edge, as the macro bench drives it, the
port had 4.78 ns of setup and 4.92 ns of hold in every finished macro run of the clean-clone CI
run of bb2fff0.

| corner | ADDR setup / hold | DIN, WE setup / hold | EN setup / hold |
|---|---|---|---|
| tt | -0.041 / 0.121 ns | -0.061 / 0.121 ns | 0.179 / -0.039 ns |
| ss_cold | -0.051 / 0.171 ns | -0.071 / 0.171 ns | 0.299 / -0.069 ns |
| ff_hot | -0.031 / 0.101 ns | -0.061 / 0.101 ns | 0.119 / -0.019 ns |
| sf_cold | -0.021 / 0.101 ns | -0.061 / 0.101 ns | 0.139 / -0.019 ns |
| fs_hot | -0.061 / 0.151 ns | -0.081 / 0.151 ns | 0.229 / -0.059 ns |

The access after the one in which CAL_DONE rises is the first that the port can make, because
CAL_DONE switches the input mux through a latch of the same kind.

The table gives the 50 % crossings after the rising clock edge for the user test at tt without
mismatch, with VDD_WL locked at code 6 (0.759 V). They were taken from the macro waveform of the
clean-clone CI run of bc7cc41, before the port latches, when an access started about 0.6 ns after
the edge, on the controller's tog output. They have not been measured again.

| event | read | write |
|---|---|---|
| word line rises | 1.32 ns | 1.28 ns |
| SAE rises | 1.73 ns | |
| DOUT valid | 1.90 to 1.92 ns | |
| word line falls | 2.07 ns | 5.52 ns |

With the port latches, read access (clock edge to sense output) is 1.32 ns at tt without mismatch
and 2.07 and 1.96 ns at ss_cold (1.08 V, -20 C, two mismatch samples) and 2.09 and 2.02 ns at
ss_hot (1.08 V, 85 C) against the specification's 3.5 ns, in the clean-clone CI run of bb2fff0.

## Power-up search

While RST_N is low the code is 15 (0.975 V) and the regulator starts, which takes at most 360 ns
(reg_start at ss_hot), well inside the 1 us that RST_N stays low. After RST_N rises the controller
waits N_START = 4 cycles, then writes P to every word in scope at code 15 and reads it back. A word
that fails is written once more, and a second failure raises CAL_ERR. Each trial at code c waits
N_SETTLE = 40 cycles for the rail to settle, then writes ~P, reads it, writes P and reads it, all at
code c. N_SETTLE covers the slowest settling to a tenth of a step, 333.2 ns at ss_hot (reg_step,
schematic). A binary search
finds c*, the lowest passing code, in four trials, with a fifth at code 15 only when all four failed.
The lock is code 0 for c* = 0 and c* + 1 otherwise. When c* = 15 or nothing passed, the code stays 15
and CAL_ERR is raised. CAL_DONE rises 40 cycles after the lock, and from then on the port is yours.

The search's accesses pass the same input latches as yours, so each runs in the cycle after the
controller's edge, and the controller compares a read's data at the edge after that. The search takes
210 + 38 R cycles for R rows in scope (248 cycles, or 2.48 us at 100 MHz, for one row, and 818 cycles
for the whole array). A fifth trial adds 41 + 8 R cycles and a retried word adds three. The port is
not connected until CAL_DONE, and the search overwrites every row in scope, so write your data after
CAL_DONE.

These values changed from the first design: N_START from 128 to 4 cycles, because RST_N is held low
for 1 us while the regulator starts, N_SETTLE from 60 to 40 cycles, because a tenth of a step (2.5 mV)
is what the margin window needs rather than 0.5 mV, and one check cycle after each word's first read
and after each trial, for the latency of the input latches.

The lock lies one to two steps (nominally 25 to 50 mV) above the weakest cell's write threshold, and
the specification asks for 10 to 55 mV.

The lock holds at the supply and temperature of the search. A cell's write threshold rises with VDD
and as the chip cools, by more than the lock's margin over the operating ranges. A lock made at a low
supply or a high temperature therefore fails to write some cells once the supply rises or the chip
cools across the range. To repeat the search after either moves, hold RST_N low again for at least
1 us, and write your data again after CAL_DONE, because the search overwrites the rows in scope.

![Power-up search](power_up_search.png)

*Power-up search at tt without mismatch. RST_N rises at 35 ns, the trials run at codes 7, 3, 5 and
4, and CAL_DONE rises at 4.69 us with code 6, followed by the user test. Extracted sram_cell and
precharge, schematic periphery, from the clean-clone CI run of bc7cc41.*

![VDD_WL code steps](reg_steps.png)

*VDD_WL through the regulator's code steps at ss_hot, the corner with the slowest settling (263.2 ns),
against the nominal level 0.600 + 0.025 k V. Schematic regulator, from `signoff sim
signoff/moswlvm.toml reg_step` at the six corners on commit d7d3461.*

## Limiting the search with SCOPE_LO and SCOPE_HI

The search covers the rows from SCOPE_LO to SCOPE_HI, and 0 and 15 cover the whole array. The pins are
sampled while the controller waits after reset, so they must be stable from the rise of RST_N for at
least 6 cycles. A scope with SCOPE_LO above SCOPE_HI wraps past row 15 to row 0. A narrow scope
shortens the search, but the lock then holds only for the rows in scope, and a weaker cell outside it
may fail to write at the locked level.

## Forcing the word-line rail with EXT_WL

Set EXT_WL high before you release RST_N if you want to drive VDD_WL yourself, for example to measure
the array at a chosen word-line level. The regulator, its pass device and its bleed are then off, no
search runs, and CAL_DONE rises three cycles after RST_N with CAL_ERR low. You must drive VDD_WL from
its pin for as long as EXT_WL is high, because nothing else holds the rail. The regulator then draws
only leakage (0.32 uA at most, at ff_hot). The feedback ladder (50 kOhm in all) stays across VDD_WL, so your source
must also supply VDD_WL / 50 kOhm. The read SNM is measured with the word line at 0.975 V,
and read stability falls as the word line rises, so keep a forced level at or below 0.975 V. With EXT_WL low you may observe VDD_WL on its pin, but the
pin must not load the rail.

## Drawn core

The bit cell and the array with its precharge row are drawn under the kit's logic rules and pass DRC
and LVS. signoff reports 12.38 um2 for the cell and 2071 um2 for the array.

![Bit cell](sram_cell.png)

*The drawn bit cell, from the layout script of the cell.*

![Array](sram_array.png)

*The drawn 16 x 16 array with its precharge row.*

![Read butterfly](read_butterfly.png)

*Read butterfly of sample 9, the lowest of 30 at fs_hot, the corner with the lowest read SNM (132.5 mV,
mean - 3 sigma). Word line at 0.975 V, extracted sram_cell, from the clean-clone CI run of bc7cc41.*

## Write-margin model

model/wlvm_model.py describes each cell by the write threshold of each direction,
thr = thr0 + s_PG dVt_PG + s_PU dVt_PU, where dVt_PG and dVt_PU are the threshold shifts of the pass
gate and pull-up on the side that falls, each drawn from N(0, sigma). A cell writes once VDD_WL
clears the higher of its two thresholds. The level locked in an N-bit instance is the code above the
weakest of N draws, and the expected count of failing bits adds, over the N bits, each cell's chance
of a failed write at that level and the chance that the sense offset (drawn from the sense
amplifier's sigma) opposes the read split at that level and exceeds it.

The model bench (model/model_bench.py) fits the parameters at every corner and sample from its own
runs of the macro's blocks. thr0, s_PG and s_PU come from nominal writes (mismatch off) through one
column pair of the write path: the timing block and row decoder driven as the controller drives them,
wl_driver on a 10 pF rail, colmux2, write_driver, sixteen cells on the column and the pair's second column as bit-line load, with a 30 mV source
in series with the gates of the probed devices. sigma_PG and sigma_PU come from 200 single devices of
the drawn cell's sizes at the write bias, and the sense sigma from sixteen sense amplifiers. The same
deck with mismatch on bisects both directions of twelve cells, and the model's mean threshold is
compared with theirs. At tt the fit gives thr0 = 720.6 mV, s_PG = 1.03, s_PU = -0.28, sigma_PG =
28 to 31 mV, sigma_PU = 14 mV and a sense sigma of 5.9 to 6.7 mV.

![Model against the direct sweep](model_thresholds.png)

*Cell write thresholds at ss_cold, sample 1: 100,000 cells drawn from the model's fit (seed 1) against the twelve cells of the model bench's direct sweep (extracted sram_cell, schematic periphery), model mean 778.2 mV against 763.2 mV, from `signoff sim signoff/moswlvm.toml model --corner ss_cold` on commit 9f2433b. The view is the model against its own schematic sweep.*

## Results

The macro rows below are from the finished runs of the clean-clone CI run of commit bb2fff0 (12 of
13, sf_cold sample 2 ended in its sweep by the bench's wall-time limit) and, where named, from that of bdbf1ee, which ended SIGNOFF OPEN on rows
that are listed as open, with sram_cell and sram_array at SIGNOFF PASS. The regulator rows are from
`signoff sim` at the six corners on the present regulator, and the others from the CI of bdbf1ee. A macro row is simulated on the macro view, which holds the
extracted bit cell and precharge and a schematic periphery. A row shown as unmet is listed in
signoff/pending with its reason.

| row | limit | worst figure | corner | view | run |
|---|---|---|---|---|---|
| function_tt | 0 bit errors | 0 | tt, no mismatch | macro view | moswlvm |
| function | 0 bit errors | 0 | every corner and sample but sf_cold sample 2 (bb2fff0); every run of bdbf1ee | macro view | moswlvm |
| cal_margin | 10 to 55 mV | unmet at ff_hot (no figure: the rail does not follow VREF); 26.4 to 36.9 mV at the other corners (bb2fff0) | 5 corners x 2 samples | macro view | moswlvm |
| read_access | <= 3.5 ns | 2.09 ns | ss_hot, sample 1 | macro view | moswlvm |
| analog_power | <= 0.6 mW | 0.267 mW | tt, no mismatch | macro view | moswlvm |
| rsnm | >= 120 mV, mean - 3 sigma | 132.5 mV | fs_hot, 30 samples | extracted cell | sram_cell |
| array_leakage | <= 1 uA | 0.349 uA | ff_hot | extracted array | sram_array |
| reg_phase_margin | >= 50 deg | 57.6 deg | tt | schematic | moswlvm |
| reg_settling | <= 300 ns | 263.2 ns | ss_hot | schematic | moswlvm |
| reg_startup | <= 1000 ns | 359.6 ns | ss_hot | schematic | moswlvm |
| model_agreement | <= 30 mV | 6.65 mV (sf_cold, sample 1) | 5 corners x 2 samples | model against its own direct sweep (extracted cell, schematic periphery) | moswlvm |
| logic_bench | 0 failures | 0 of 5374 checks | no corner | logic in Icarus | moswlvm |
| logic_reset | 0 unknown outputs | 0 | no corner | logic in Icarus | moswlvm |
| logic_setup_slack | >= 0 ns | 2.950 ns | slow and fast Liberty, 5 % derate | routed controller | moswlvm |
| logic_hold_slack | >= 0 ns | 0.086 ns | fast Liberty, 5 % derate | routed controller | moswlvm |
| logic_route | 0 violations | 0 | no corner | routed controller | moswlvm |
| sense_offset (stretch) | <= 8 mV, sigma | 5.05 mV | tt, 30 samples | schematic | moswlvm |
| fail_bits_64k (stretch) | <= 0.1 | unmet: 2.51 | sf_cold, sample 1 (0.49 in sample 2, 0.0010 to 0.0048 at the other corners) | model | moswlvm |
| reg_level (project) | <= 15 mV | unmet: 74.2 mV (23.9 mV at sf_cold, 15.8 mV at ss_hot, 11.4 to 12.4 mV elsewhere) | ff_hot | schematic | moswlvm |
| sense_split (project) | >= 50.3 mV | 71.6 mV | ss_hot, sample 2 | macro view | moswlvm |
| input_interlock (project) | >= 50 ps | 4083 ps (bb2fff0) | ss_cold, sample 1 | macro view | moswlvm |
| wl_rise (project) | <= 1 ns | 0.30 ns | fs_hot, sample 1 | macro view | moswlvm |
| reg_ext_current (project) | <= 1 uA | 0.32 uA | ff_hot | schematic | moswlvm |

The regulator level misses its row at ff_hot and sf_cold, because the five-transistor OTA's output
leaves saturation before the pass gate reaches the level that it needs there. At ff_hot the rail then
hardly follows the direct sweep's reference steps, so no cell fails in the sweep and cal_margin has no
figure there. At ss_hot code 15 sits 15.8 mV low, because the pass runs in triode with only 120 mV
across it and its gate at the bottom of the OTA's range. The steps between codes stay between 18.9
and 25.5 mV at every corner.

The model's expected failing bits in a 64 kbit instance miss their stretch row at sf_cold, where
thr0 is 842 mV and the weakest of 65,536 cells lies above the top code (0.975 V). A 64 kbit array
would need a code range above 0.975 V at that corner. The 16 x 16 macro locks well inside its range
there.
