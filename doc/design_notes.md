# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures are from the
schematic unless an entry says extracted, and each names the run that made it where that is not the
bench of its block at tt.

## Bit cell

**Write threshold of 0.84 V at tt and 0.975 V at sf_cold.** With a minimum pull-up (0.15/0.13 um)
the pass gate barely overpowers it, and the weakest of 256 cells at sf_cold would sit above the top
code. The pull-up was lengthened to 0.30 um, which gives 0.70 V at tt and 0.825 V at sf_cold for a
nominal cell, and 0.59 V at fs_hot (scan of one cell in 12.5 mV steps, bit line at ground).

**Word-line contact notch.** The first DRC of the drawn cell failed Gat.b twice. The word-line poly
reached its contact pad through a 0.13 um stub, which left a 0.095 um notch between pad and line. The
pad now reaches down to the word-line poly as one 0.30 um wide rectangle.

**Cross-coupling in a mirrored cell.** The two cross-coupling connections cannot both be drawn in
poly at one height without crossing. The left gate's poly reaches qb at 1.26 um and the right gate's
poly reaches q at 1.665 um. The six devices, their poly direction and their neighbours are exact
mirror images, but those two poly branches are not.

**Ties in every leaf.** Bit-line contacts and the Metal3 ground rail sit on the bit-line edge, the
pull-down sources on the side edges and the substrate ties on the corners, shared by four cells. The
n-well tie and the Metal1 VDD rail sit on the supply edge. The array therefore needs no tap rows, and
each leaf passes LU.b, DRC and LVS on its own. The precharge gained a vss port for its ties.

## Array and macro view

**A macro cycle cost 2.4 s of CPU.** The 225 load positions were 450 PSP devices, about half of the
array view. Each column's unaccessed positions now share one sram_load instance whose pass gates are
drawn as 15 fingers of the cell's width, so junction and leakage loads stay, and the word lines of
rows 0 to 14 (which never rise in this view) lose only their gate load.

**XSPICE devices cut the time step.** ngspice lowers trtol to 1 when a deck holds 'A' devices, which
made idle clock cycles cost 4.3 s. The macro deck sets xtrtol=7 and a 1 ns maximum step, which
brought an idle cycle to 1.6 s.

**Bit lines above VDD at precharge release.** When pre_n rises, the bit lines and data lines couple
up to 1.11 to 1.13 V at ss_cold (1.08 V), and written storage nodes reach about 1.10 V. It is gate
coupling through the precharge and mux devices, and it decays within the cycle.

**The macro view and the drawn array are two cells.** Once sram_array carries its layout, signoff
replaces every sram_array in a deck with the extracted 16 x 16 array, which would have put 1584 more
devices into the macro bench. scripts/gen_top.py therefore types out the top cell twice, as moswlvm
around sram_array and as moswlvm_crit around sram_crit, and the macro bench holds moswlvm_crit.

**Read SNM from a copy of the cell.** The first cut's rsnm bench repeated the six devices to break
the loop, so the extracted cell could not be simulated. The bench now forces one storage node of
sram_cell through its hierarchical name and reads the other, one half after the other.

## Controller

**A 34-bit input port folded bits 33:32 onto clk and rst_n.** ngspice's Icarus shim keeps a port in
one 32-bit word. The wrapper takes the top two bits on a port of their own, declared first, so the
deck still lists one bracket of 34 nodes from rdata[7] down to clk.

**d_cosim adds 1 ns to every output by default.** The model line sets delay=0.4n, the register's
clock-to-output budget.

**`cell` as a testbench array name.** It is a reserved word in Verilog and was renamed.

**An enable that waits for its own inputs.** The first cut's word-line enable waited for a clock
delay chain of about 0.4 ns at ff_hot, while row, column and data leave the controller 0.4 ns after
the clock and then pass an input buffer, so a write could start on the old column. A chain long
enough at ff_hot would have cost about 0.9 ns at ss_cold. The controller now has one more output, tog,
which flips at the start of every access cycle and leaves through the same bridge and buffer as row,
column and data. The timing block holds tog in a latch that is transparent while CLK is low, and an
access starts when tog differs from its held copy. The enable therefore waits for the same path as
its inputs at every corner, and an idle cycle toggles nothing past that latch.

**The routed controller's outputs came 1.15 ns after CLK, not 0.4 ns.** Its clock tree alone is about
0.54 ns at the slow corner, and the flow's output budget counted from the mean clock arrival, so it
credited that tree. A user read that waited for tog would have grown from 2.7 to 3.5 ns at ss_cold.
The user port and every access input of the search now pass latches in the periphery that close at
the rising edge of CLK (cells/port_latch.spice), behind a mux that takes the controller's outputs until
CAL_DONE (cells/in_mux.spice), so no synthesized clock tree sits in any access and tog is gone. An
access the controller issues at one edge runs in the next cycle, and the controller compares its read
data one edge later still. The outputs are now constrained from the CLK pin (at most 8.0 ns, at least
0.3 ns), which made the router add 19 hold-fix delay cells, and the routed delays of 1.23 to 1.81 ns
reach the macro bench through flow/clock_to_output.txt.

**The d_cosim model with 1 ps of delay.** With each routed delay on its own d_buffer and 1 ps left on
the d_cosim line, the Icarus shim reported a time reversal at almost every rising edge of the ff_hot
sample-1 run, each time that ngspice rejected a step just after the edge. The d_cosim line now keeps
0.4 ns and the d_buffers the rest, and the reversals are gone in the runs since.

## Regulator

**Five-transistor OTA gain of 28 dB.** The long-channel lv NMOS has an Early voltage of 1.4 to 9 V,
so a 5T OTA tops out near 30 to 37 dB. Longer loads and a wider pair were taken as far as they go.

**Top step of 23 mV at tt and 21.6 mV at ss_cold.** The pass runs in triode at the top codes and the
finite OTA gain leaves part of the step. A 7 um pass brought tt within 25 +- 1 mV. ss_cold is open.

**Levels 23 to 32 mV high at ff_hot.** The pass gate must sit near 0.6 to 0.65 V, where the OTA's
output leaves saturation. A wider-swing error amplifier with one high-impedance node (a folded
cascode) is the proposed fix, and it changes the specification's topology, so it is open.

**Bleed of 54 uA instead of 40 uA.** Its drain sits 0.5 V above the reference diode's. Narrowing it
to 7.5 um gave 41 uA.

**0-to-15 settling of 368 ns at tt.** A 2 pF Miller capacitor put the crossing at 1.1 MHz at code
15. 1 pF with a 20 kOhm nulling resistor gave 203 ns and 71 degrees.

**Power of 119 uW at tt.** Bias and bleed ran above nominal. After the two fixes above it is 101 uW.

**0-to-15 settling of 358 ns at fs_hot.** At code 15 with 105 mV of headroom the pass runs in
triode, its own gain falls below 1 and the Miller effect vanishes, so the top codes settle with a
time constant of about Cc over the feedback ratio, the OTA's gm and the pass gain (about 100 ns with
1 pF). Cc was cut to 0.5 pF and Rz raised to 55 kOhm to hold the phase margin at code 0, which gives
262.6 ns and 61.8 degrees at fs_hot. An Rz of 80 kOhm drops the margin to 51 degrees because the pole
at the pass gate moves in.

**Bleed from 27 to 59 uA over the corners.** The bias followed VDD. Every regulator current is now
set by 0.30 V of VREF over a 60 kOhm rppd, forced by an ota5t and an NMOS follower with 1 pF on the
follower's gate, and the bleed runs 39 to 47 uA over every corner and code. Note that the currents
then scale with VREF, which the macro bench steps by a few percent in its direct sweep.

**Phase margin fell to 57 degrees once the tap kept its load.** With the loop broken for the AC
bench, the OTA's gate had moved off the tap and the tap carried no input capacitance. A copy of the
OTA now sits on the tap in the loop bench, and Rz was set again for it.

**Level error out of reach at ff_hot and sf_cold.** The 5T OTA's output PMOS leaves saturation
above VREF plus its threshold, about 0.645 V at ff_hot, whatever its length, and the NMOS load
bounds the output below at about 0.25 V. Over the corners the pass gate needs at least 0.5 V of
spread, from about 0.2 V at fs_hot code 15 to about 0.72 V at ff_hot code 0, whatever the pass
size. Three attempts are recorded. The first cut gave 31.6 mV at ff_hot and 22.3 mV at fs_hot. A DC
scan of 32 combinations of pair, load and pass size with an ideal 40 uA bleed gave no worst case
under 36 mV. The present design (VREF bias, 8 um pass, 4/4 um loads) gives 74.2 mV at ff_hot, 23.9 mV
at sf_cold and about 12 mV elsewhere. It keeps the headroom corners regulated, and the error at ff_hot
and sf_cold is an almost constant offset, so the steps stay 22 to 25.5 mV. An amplifier whose output
reaches about VDD less 0.6 V, or a second gain stage, would close it, and both change the specified
topology. Because the bias no longer follows VDD, the ff_hot error grew from 31.6 mV: the old bleed
rose with VDD and pulled the pass gate down at 1.32 V.

**EXT_WL left 34 uA flowing.** The pass-off PMOS pulls the pass gate up, and current then flows back
through the OTA's output PMOS, the input PMOS on the tap side and the NMOS diode. ota5t now brings its NMOS
mirror's common source out as a port (foot). The converter ties it to VSS, and the regulator's
error amplifier reaches VSS through an 8 um footer NMOS driven by ext_n, which drops under 1 mV at
the 10 uA tail. The new bench reg_ext (EXT_WL high, VDD_WL from its pin at 0.8 V through 100 Ohm)
prints the regulator's VDD current: 0.32 uA at ff_hot (`signoff sim signoff/moswlvm.toml reg_ext
--corner ff_hot`, schematic), against the project row reg_ext_current of 1 uA. With the footer,
reg_step at fs_hot gives the same settling (262.3 ns) and load margin at code 15 (14.8 mV), and
reg_loop at ff_hot the same phase margin (85.7 degrees at code 0).

**0-to-15 settling of 303.5 ns at ss_hot.** reg_step held every code for 600 ns and settled each
step against the mean of the last 20 ns of its own hold. After the 0-to-15 step at ss_hot the rail
was then still 0.43 mV below its settled 959.25 mV, so the 5 mV band sat low and the step read 294.6
ns. The bench now holds both full-scale steps for 3 us and settles every step against the level of
its code's longest hold, and the same schematic gives 303.5 ns (`signoff sim signoff/moswlvm.toml
reg_step --corner ss_hot`). At ss_hot code 15 the pass runs in triode with 120 mV across it and its
gate at 243 mV, 32 mV above the OTA load's saturation voltage. The loop gain there is 10.2 dB and
crosses unity at 0.98 MHz, so after the slew the last 10 mV decay with a time constant of about
110 ns. With no Miller gain from the pass, Cc alone sets that crossing. Copies of the reg_step and
reg_loop decks at the six corners gave these trials:

| change | 0-to-15 at ss_hot | worst phase margin | ff_hot level error |
|---|---|---|---|
| none (0.5 pF, 55 kOhm, 8 um pass) | 303.5 ns | 61.1 deg (tt) | 74.2 mV |
| 9 um pass | 299.0 ns | 60.7 deg (tt) | 94.5 mV |
| 10 um pass | 293.6 ns | 60.2 deg (tt) | 115.1 mV |
| Cc 0.4 pF | 220.8 ns | 53.7 deg (tt) | 74.2 mV |
| Cc 0.4 pF, Rz 65 and 70 kOhm | 245.3 and 256.2 ns | 53.1 and 52.1 deg (tt) | 74.2 mV |
| Cc 0.45 pF, Rz 55, 50 and 45 kOhm | 263.2, 249.9 and 235.2 ns | 57.6 (tt), 57.0 (fs_hot) and 55.4 deg (fs_hot) | 74.2 mV |

A wider pass raises the gate and the loop gain at the top codes, but it needs a higher gate at ff_hot
code 0, where the OTA is already out of range, so it worsens that listed level miss by more than a
tenth and was left out. A higher Rz slows the creep. Cc of 0.45 pF with 50 kOhm settled fastest for
its margin, but the macro run at tt without mismatch then stopped with "timestep too small" at
591.886 ns, after the sense enable of the first trial's read, with "node vdd is nan" under ngdebug.
Copies of that deck stopped at the same instant with 0.45 to 0.46 pF and 50 to 52 kOhm, and also with
the old compensation once the slow step guard read the latched acc (acc_i) in place of the mux side,
so the stop is the numerical one that the Macro bench notes describe, not a fault of the loop. With
0.45 pF and 55 kOhm, 0.45 pF and 45 kOhm, or 0.4 pF and 55 kOhm the same deck ran to its end. Cc is
now 0.45 pF and Rz stays at 55 kOhm. Cc sets no DC level, so every level, the power and the EXT_WL
current are unchanged. Over the six corners (`signoff sim signoff/moswlvm.toml reg_step reg_loop
reg_start`, schematic) the worst step settles in 130.5 to 263.2 ns, to a tenth of a step in 143.8 to
333.2 ns, the phase margin is 57.58 deg at tt and more elsewhere, and the start takes 85.3 to 359.6
ns. The 15-to-0 step dips further below its level before it settles, inside the settling time.

## Word-line driver and replica

**Word-line PMOS five times too weak at 0.6 V.** The first cut's 1.5 um PMOS was sized for a
0.75 V rail. It is now 6 um in four fingers, which gives a 10 to 90 % rise of 0.20 ns at code 3
at tt (macro bench). The replica word line is driven by the same wl_driver and carries the other 28
pass gates of a real word line beside the wire estimate, so SAE tracks the real word line at low
codes. The word line then reaches 90 % about 1.5 ns after the clock edge at tt, most of it the
controller's 0.4 ns and the decode.

## Sense amplifier and output latch

**`let x = a > b` in a control section writes a file named b.** The bisection only ever moved one
way. Every comparison now uses gt, lt, eq and ne.

**Offset that followed the previous read.** A set stack gated by q kicked q when its enable switched.
q and qb now drive only inverters, and the offset is the same from either starting state.

**A ratioed latch took 0.8 ns to fall through its keeper.** It was replaced by a set/reset stage that
is precharged while SAE is low, with a push-pull output.

**Common-mode dip at firing.** The falling tail pulls both latch nodes down to about an inverter's
threshold. The isolation passes now turn off about 40 ps after the footer, and the output latch
compares both sides through one tail.

## Macro bench

**d_cosim does not survive a control-section reset.** After `reset` ngspice reports that the VVP
simulation has already run and cannot be reused, and the controller's ports come back empty. The
direct sweep therefore runs in the same transient as the search, after it, by stopping the transient,
altering the port sources and the rail force, and resuming. Stop, alter and resume were checked with
d_cosim in place.

**`stop when time > t` fires again at once on resume.** The condition still holds after the stop, so
every stop is deleted before the next is set.

**The search alone took 10 CPU minutes.** An idle cycle cost 1.6 s of CPU in the first cut and 1.1 s
once the timing block stopped toggling, about 33 time points a cycle of which each clock edge adds
about 15, at 3.5 Newton iterations a point. An access cycle costs about 3.7 s, and device evaluation
is 87 % of the time. A sine-wave clock (fewer points but 90 ms a point), 1 ns clock edges, a 5 ns
maximum step (0.9 s an idle cycle), trapezoidal integration and the bypass option were tried on
200 ns of idle cycles, and none brought an idle cycle below 0.9 s. The operating point took 70 s
through failed gmin stepping, and gminsteps=0 goes straight to source stepping in 9.5 s. The user
test is now one pass of P and ~P over both words, and the sweep scans only inside the search's
bracket. N_SETTLE cannot shrink, because the slowest settling to 0.5 mV is 469.6 ns (fs_hot). A run
at tt took 16 CPU minutes before chgtol was tightened (below), and with it a run with mismatch takes
34 to 44 CPU minutes in CI, so the budget stays open.

**Mismatch runs stop in writes.** A cut of the ss_cold 85 C seed-2 run of the first cut (stop at
3.04 us in a trial write) showed the mechanism. The weakest cell of the write was half way through
its flip, whose regenerative time constant is about 25 ps (0.6 fF against 25 uS), while the
accepted steps across the flips were up to 250 ps. The charge error control cannot see a storage
node, because chgtol (1e-14 C) is about 20 times the node's whole charge. Over so long a step the
latch is solved close to its trip point, the PSP models have no Newton voltage limiting, and the
attempt diverges (the rppd models then report iterates above 9.9e9 V). ngspice retries with a step
cut by 8, but the kit's OSDI devices evaluate at the last, diverged iterate instead of a prediction
from the accepted states, so every retry fails down to the smallest step. The reduced deck (the
stopping column with its drawn mismatch values pinned and the controller replayed) follows the full
run but never stops, so the stop needs the full deck's exact step history. The supply ramp was
removed by starting from the operating point. A tighter chgtol (1e-15) bounds the error of a step to
about 1 % of a storage node's swing and shortens the steps across a flip from 178 to 134 ps. It took
the ss_cold 85 C seed-2 run past its stop, and with reltol of 5e-4 as well it finished the fs_hot
seed-2 run (5081 s) and ran tt seed 1 to 7.42 us without a stop, so the macro bench keeps it, at
about 1.5 to 1.9 times the CPU time. It does not cure every run: the new bench at ss_cold still
stopped in a user-test write without mismatch (4.81 us) and in a sweep write of sample 1 (6.17 us).
chgtol of 1e-16 (79 ps steps) costs 2.6 times the CPU time and reltol of 1e-4 (117 ps) 3 times, and
no option bounds the step only inside a flip. The rows whose runs still stop are listed in
signoff/pending.

**A step guard in place of the tight charge tolerance.** The steps that stopped runs lay inside
word-line pulses, where a cell flips in about 25 ps. The macro bench now holds an XSPICE oscillator
that senses the accessed word line (an input without load) and, while it is above 0.3 V, toggles a
1 kOhm dummy load every 100 ps through a dac_bridge. Every edge is a breakpoint, so no step inside a
pulse is longer than about 50 ps, and at 1 MHz below 0.3 V it adds nothing to idle cycles. chgtol
went back to 1e-14. The six decks that had stopped or timed out ran through (tt sample 1, ss_cold
sample 1, sf_cold sample 2, ss_cold 85 C sample 2; ff_hot sample 1 past 5 us; copies of the
decks that signoff makes, run directly with ngspice, 7 at once on 8 cores), at 24 to 28 CPU
minutes a run with mismatch, about 8 % more than without the guard and 40 % less than chgtol of
1e-15 with it (42.5 minutes for tt sample 1). With the regulator's footer added (Regulator), the 13
macro runs that the locked rows need (`signoff sim signoff/moswlvm.toml macro --corner C` at each
corner, schematic periphery, extracted cell and precharge, 13 runs at once on 8 cores) all finished
without a stop: 0 bit errors in all ten runs with mismatch, read access 2.66 to 2.74 ns at ss_cold
(-20 and 85 C), split at SAE 50.8 to 112.2 mV, interlock 213 to 509 ps and word-line rise 0.11 to
0.28 ns. Their CPU times under that load were 2087 to 4667 s with mismatch and 1630 s without. The clean-clone
CI of bc7cc41 repeated every figure, at 1245 to 3955 s with mismatch and 902 s without.

**The step guard fired only in the first microsecond.** XSPICE's d_osc, once at its 1 MHz rest rate,
schedules its next edge up to 0.5 us ahead and does not move that edge when its control rises. A
standalone deck (word line low for 400 ns, then 5 ns pulses) gives no guard edge in any pulse, and in
the macro run at tt the first two writes (100 and 130 ns) held 236 and 245 time points while the word
line was high, and every later write 40 to 71, with steps up to 1.3 ns. With N_START at 128 cycles the
first write came at 1.3 us, so every earlier macro run ran without a working guard, and the runs that
finished did so without it. The guard is taken out of the macro bench. A guard that worked would cost
about 170 points a write, about 250 s of CPU a run.

**A latch enable that toggled every cycle doubled the cost of an idle cycle.** The first cut closed
all 16 port latches at every rising edge, through two NOR3 gates and a buffer that switch about 0.3 ns
after the clock's own edge, so each edge's burst of short steps lasted twice as long: 60 time points
an idle cycle against 37 with the enable held (2.4 s against 1.2 s at tt). A stronger NOR3 pull-up and a
reordered stack changed nothing, and neither did taking the latches off the enable. The row, column,
data, wr and CAL_DONE latches now close only for an access, on NOR(new, WLEN, WE_P), and acc alone has
a latch on the clock. An idle cycle takes 45 points (1.3 s with the machine idle).

**Macro runs stop at clock edges since the port latches.** In `signoff sim signoff/moswlvm.toml
macro` at every corner, six of the nine mismatch runs that got that far stopped with "timestep too
small" in the search's trials, each at the start of a clock edge (for example 1.07 us at sf_cold). A
copy of the sf_cold sample-1 deck that saved the row, bit lines and periphery showed a quiet circuit at
the stop: every storage node at a rail, no word line high, the latches settled. The step after the
edge fails, and so does every shorter one down to 6e-21 s. Each of these moved the stops without
removing them: chgtol of 1e-15, reltol of 5e-4, trapezoidal integration, itl4 of 1000, KLU, rshunt of
1 GOhm (worse, the operating point then took minutes), the full decoder in place of the critical one,
the acc latch back on the common enable, mismatch off in the latches and muxes, and a smooth tanh
clock (stops mid-cycle at 98 ns instead). A maximum step of 1 ns let three of four stopping decks
through and stopped the fourth at 1.55 us, at about 1.5 times the CPU time. The cause is not found,
so the macro rows that the stopping runs feed are in signoff/pending. In the clean-clone CI of a56d17b
eight of the twelve mismatch runs gave no figure: five stopped this way (tt 2, ss_hot 1, ff_hot 1,
both sf_cold), two found no operating point (ff_hot 2 and fs_hot 2, where source stepping and the
transient operating point also end in NaN) and ss_hot 2 ran out of its 50 minutes at 1.94 us. The
four that finished gave 0 bit errors. One model run (sf_cold sample 1) stopped the same way in the
model's direct sweep, which writes through the same timing block.

**What the stops are, and what they are not.** Copies of the decks of `signoff sim
signoff/moswlvm.toml macro --corner sf_cold` and `--corner ss_hot`, run directly with ngspice, give
these findings. Both sf_cold samples stopped at 110 ns, the start of the second access's rising edge,
ss_hot sample 1 at 1.553 us, and the run without mismatch at sf_cold at 1.05 us, so the stops are not
tied to mismatch.
- With `set ngdebug`, ngspice reports "non-convergence, node vdd is nan" just before the stop: one
  Newton attempt yields NaN, and every shorter retry starts from it, since the kit's OSDI devices take
  their bias from the previous iterate. That is why every retry fails down to 6e-21 s.
- The same deck as one transient without control-section stops (RST_N from a PWL source) stops at the
  same instant, so the stop-and-resume of the control section is not the cause.
- The same deck without XSPICE, the controller's outputs replayed as PWL sources from the recorded
  events, stops at the same instant with "trouble with node vdd", so the cause is in the transistor
  netlist, not in the bridges or d_cosim.
- The stop at 110 ns stays where it is with reltol of 1e-4, itl4 of 10, 20 or 10000 (10000 does not
  finish the step), KLU, cshunt of 1e-17 or 1e-19 F, rshunt of 1e10, gmin of 1e-10 and the decoder's
  gate loads drawn as capacitors. It moves to a later edge when the clock's rise time is 99.9 or
  100.1 ps instead of 100 ps, that is when the first step after the edge's breakpoint (a tenth of the
  rise time) changes by 0.1 %. A source on its own that adds a breakpoint 50, 90, 99.9 or 99.99 ps
  after the edge's start, and so makes that first step 5, 9, 9.99 or 9.999 ps, lets the edge pass
  too (the next stop comes at 240 ns or later). Only the step of exactly 10 ps fails there.
- Each of these moved the stop to a later time without removing it: the port latches replaced by
  buffers and the input muxes by wires, the latch feedback as a transmission gate instead of a clocked
  inverter, 1 fF on the latches' internal stack nodes or on the sense amplifier's tail, and the
  regulator's rppd resistors as ideal resistors or without their fixed capacitance. Of the rppd
  resistors, the ladder's and the bias resistor's moved it, the start-up resistor's did not. 2 fF on
  each internal node of the output latch let the PWL copy, which reads in every cycle after its
  recorded events end, run for its whole time limit, but the same change in the full deck at sf_cold
  without mismatch only moved the stop from 1.58 us to 620 ns.
Of the stops seen in these copies, about half came at the start of a rising edge, most of the others
0.9 to 1.1 ns after it, when SAE fires, and two 3.2 ns after it. So far no block is shown to be the cause, and the stops
stay open.

**The clock source lost the breakpoint at the end of a rising edge.** A wrapper around the kit's OSDI
libraries, loaded in place of them for a debugging run only, printed every Newton iterate near the
sf_cold sample-1 stop. The accepted point before the stop lay one rounding step (1.3e-23 s) short of
the 110 ns edge, so the pulse source did not register the end of its rise, and the next step, a tenth
of the step before it, was 256.9 ps and spanned the whole edge. The Newton iteration across it
wandered for 100 iterations through the clock buffer, the timing block and the regulator up to
1e28 V and then NaN, and every shorter retry started from there. A PWL clock with a repeat time was
worse, since it was already high at the start of the edge at 590 ns. The bench clock is therefore a
PWL with every corner of its 40 us written out by scripts/gen_clock.py, whose breakpoints do not
depend on where a step lands, and the model bench's clock and breakpoint sources are written the
same way. In `signoff sim signoff/moswlvm.toml macro` at every corner (18 runs, 8 to 13 at once on
8 cores) 12 of the 16 runs that found an operating point then finished, every sf_cold run among
them. Three still stopped (ss_hot sample 1 at 1.553 us in the search, ss_cold without mismatch at
2.612 us in the user test and ff_hot sample 1 at 3.611 us in the sweep), and ss_hot sample 2 had
taken 2641 s of CPU for its search (about 165 ms a time point against about 40) and was ended in
its sweep. The ss_hot one is the
other kind of stop. A step of 615 ps began 3.2 ns after the edge, just before the sense amplifier
and the output latch fire, diverged in them, and left NaN behind for the retries. Flat corners in
the clock's high phase every 200 or 400 ps from 0.8 to 4.0 ns after each rising edge, which are
breakpoints only, took that run through, but with them ss_cold sample 1 stopped in its user test
and ff_hot sample 2 in its search instead, and a search took up to 45 % more CPU time (ff_hot
without mismatch, 868 against 608 s, each with 12 or 13 runs on the machine), so the bench goes
without them. The model bench's sf_cold sample 1, which had stopped in its direct sweep, now
finishes (`signoff sim signoff/moswlvm.toml model --corner sf_cold`, 6.65 mV).

**The stops that remain are inside a regeneration.** In the clean-clone CI of 2b110b0 six of the
twelve mismatch runs finished with 0 bit errors (tt 1, both ss_cold, both sf_cold, fs_hot 1), and
every model run gave its figure. ff_hot sample 2 found its operating point and ran to its sweep.
The six that stopped did so in the search 3.2 ns after an edge at ss_hot (both samples, 1.553 us)
and at fs_hot sample 2 (1.542 us), and in the sweep at ff_hot (both samples, 3.59 and 3.61 us) and
tt sample 2 (3.321 us). tt sample 2 had finished in the run before the gmin steps were added, whose
operating point differs in the last digits, so each of these stops hangs on the exact step history,
as the earlier ones did. No option bounds the step only where a latch regenerates, and flat clock
corners that bound it everywhere cost more than the budget allows, so these rows stay open.

**A step guard that the circuit cannot see.** A wrapper around the kit's OSDI libraries (run
outside the project, for debugging only) printed the Newton iterates of the remaining stops. At
ss_hot sample 1 the failing step of 530 ps began 3.2 ns after an edge, while the replica bit line
fell slowly and nothing limited the step, and spanned the sense enable's rise. With a first guard
that held every step of the clock's high phase in an access cycle to about 100 ps, the same run
went past 1.553 us and stopped at 2.062 us instead, on a step of 84 ps that began with the sense
enable at 0.72 V: in it the eight sense amplifiers and the set stages of the eight output latches
regenerated together, the iterates went from 2 to 17 V in them, then to 470 V in an output
latch's keeper and to 3.7 kV in the array, and every retry started from there. So the step must be
short from the start of a regeneration, not only bounded. The bench now holds a step guard
(benches/step_guard.spice): a sine on 1 pF that a digital enable switches on bounds the step
through the charge error control to about a tenth of its period, 100 ps at 1 GHz while the clock
is high in an access cycle and about 20 ps at 5 GHz while the sense enable is above 15 % of VDD
and an output latch has not resolved, or while both storage nodes of a row-15 cell are above 15 %
of VDD. Its enables come from adc_bridge inputs and XSPICE gates. A first version read the nodes
through a behavioural source instead, which put the macro's nodes in the guard's matrix rows: ff_hot
and fs_hot sample 2 then found no operating point, and the guard never quite switched off (a few
millivolts of enable still cut the step), so a run took 1326 to 1448 s of CPU. With the adc_bridge
enables the operating points are found as before. The adc_bridge's default rise and fall delays are
1 ns, and the first runs with it left them so: ss_hot sample 1 stopped at 1.082 us and ss_cold
sample 2 at 1.112 us, each with the sense enable at 0.72 to 0.74 V and the fast enable still off, and
ff_hot and fs_hot sample 1 stopped in their searches. The bridges now switch in 1 ps, and
tests/test_step_guard.py checks on a small deck that the step is bounded from 0.2 ns after an
enable rises, at a tenth of each sine's period, and that without an enable the guard adds nothing.
In `signoff sim signoff/moswlvm.toml macro` on the tree of f31117d (13 runs at once on 8 cores) every
run finished with 0 bit errors, read access 2.08 and 1.97 ns at ss_cold and 2.10 and 2.03 ns at
ss_hot, split at SAE 71.3 to 105.3 mV, and cal_margin 26.1 to 48.6 mV at tt, ss_cold, sf_cold and fs_hot (21.0 and 41.8 mV at ss_hot,
which the row does not name).
The guard costs about 20 % more Newton iterations (tt without mismatch 72,938 against 60,638 at
ss_hot before), and a run with mismatch took 1306 to 1956 s of CPU under that load. In the
clean-clone CI of bdbf1ee, with the stall rule below and the other benches on 8 cores, the same figures came
out, and a run with mismatch took 820 to 1037 s (the CI of cf340ee: 747 to 862 s for the six that
finished) and the run without mismatch 663 s.

**A step across the controller's output edges left NaN.** With the regulator's Miller capacitor at
0.45 pF, the macro run at tt without mismatch stopped with "timestep too small" at 591.886 ns, 1.84
ns after a rising edge in a read, and in the clean-clone CI of d7d3461 tt sample 2 stopped at
1.572 us, 1.83 ns after an edge. A copy of the first deck with more nodes saved showed the sense
amplifiers and output latches resolved and the word line falling, while the controller's write
enable had just arrived (wr_c at VDD) and the input mux's output (wr_m) was at 0.36 V on its way up.
The steps before it were 13 to 65 ps, and ngdebug reported node vdd as NaN. The routed controller
outputs reach their bridges 1.2 to 1.9 ns after the edge and switch the output buffers and input
muxes, and no guard window covered that. The fast guard now also runs from 1.4 to 2.1 ns after each
rising edge of an access cycle, taken from acc after its latch (acc_i), and the same deck ran past
its stop. The copy of the tt sample-2 deck, rerun beside the CI, went past 1.572 us twice without
the new window, so that stop does not repeat on its own.

**The ff_hot sweep ran out of levels.** With every run finishing, both ff_hot runs spent twelve
sweep levels (582 and 608 s of CPU) while the rail fell 9.2 mV for 32.5 mV of VREF and every cell
passed (the regulator's level error at ff_hot). The sweep now ends after three coarse levels when
the rail has followed VREF by less than half of the 15 mV that they ask for, and prints how far it
moved (SWEEPSTALL); the post script reports it beside the missing margin.

**Two draws found no operating point.** ff_hot and fs_hot sample 2 ended their operating point with
"transient op failed". Source stepping alone fails there, and it succeeds after ten gmin steps that
fail first, at about 10 s more a run, so the macro deck sets gminsteps=10 (operating point of copies
of both decks).

**The sweep scans coarse, then fine.** A sweep level is one ~P and P pair over both words, 4 writes
judged on the storage nodes, after 10 idle cycles for the VREF step. Levels fall 7.5 mV at a time from
the search's lowest passing code. After the first level that fails, the two levels between it and the
last passing one are judged on the way up, so each threshold is found to 2.5 mV in at most 7 levels,
and the failing coarse level below them still shows a cell that passes, fails and passes again. No
restoring write is needed between levels: a cell left holding ~P by a failed P write is tested in the
failing direction by the next level's P write, and its other direction passed at a lower level. In
the ss_cold sample-2 run the sweep took 5 levels and 198 s of CPU.

**A scan that finds no threshold prints no margin.** The post script printed the floor of a scan in
which no cell failed as a margin. It now prints no wl_margin_mv for such a run and says why, so
cal_margin fails there (tests/test_macro_post.py, test_weakest_threshold_needs_a_failing_level). In
the runs above this is both ff_hot samples, where no cell failed down to 730.5 and 782.3 mV.

**The sweep cannot move the rail at ff_hot.** In the ff_hot sample-2 run of CI the search locked code
3 (740.4 mV), and twelve sweep levels stepped VREF down by 11 mV while the rail fell only 4.7 mV, to
735.4 mV, where every cell still passed. The OTA's output sits at the top of its range there (the
level error of the regulator notes), so the loop barely follows VREF, and the scan ran out of levels
before any cell failed. The post script then takes the lowest level as the weakest threshold and
prints a margin of 5.0 mV, which is the scan's floor and not a measured threshold. It is open with
the level error, and the post script should report such a scan as unbounded.

**The run without mismatch stopped in its sweep.** With chgtol of 1e-15 the tt run without mismatch
passed the write that had stopped it at 2.04 us, finished its search and user test, and then stopped
at 6.03 us in the sweep level where its sixteen identical cells all sat at their threshold together
(a copy of the deck that signoff makes for function_tt, run directly with ngspice). No row judges the margin
of a run without mismatch, so the bench now reads one device's drawn threshold shift after the user
test and ends such a run there. function_tt and analog_power come from that run.

**The first macro run was cut off at its 20-minute limit** in the sweep's third level. The bench's
time limit is now 60 minutes, and the clock starts 100 ns before reset is released instead of at the
end of the supply ramp, which saves about 90 idle cycles.

**Timestep too small in a sweep write at the threshold.** At tt the write of the sweep level at
0.723 V stopped the transient (time step 1.25e-21 s, no node named), which voids the whole run. More
Newton iterations alone (itl4=100) did not help. A 1 TOhm shunt on every node (rshunt=1e12), which
adds about 1 pA a node, let the same run pass through every level.

**Mismatch runs stop during the supply ramp.** With mismatch, the macro runs at tt, ss_cold and
sf_cold stopped with a time step of 1.25e-21 s between 44 and 71 ns, while VDD ramps and the cells,
started with a 50 mV imbalance, power up. Two more runs (fs_hot, and ss_cold at 85 C) stopped the same
way in a trial write of the search. The nominal run at tt passes. This is open, and the
function, cal_margin and read_access rows stay pending until the ramp converges with every draw.

## Model bench

**A cell flipped with its word line low.** The first bisection of a write threshold altered the port
sources and the rail level at fixed instants after a clock edge. An alter lands on whatever time step
the simulator holds, up to the 5 ns maximum in an idle phase, and with chgtol at 1e-14 C the charge
error control cannot see a storage node (about 1 fC). A cell in another row, or the cell under test
between its trials, was then solved in its other state within one step (tt, sample 2 of the first
runs, a 1.2 V jump of row 2's storage node in 0.65 ns). A pulse source that does nothing else now puts
a breakpoint on both instants of a cycle at which the control section alters a source, so every alter
starts from a short first-order step, and the deck checks before each trial that the cell still holds
what the last judgement saw (UPSET ends the run).

**Runs stopped with too small a time step on node vdd.** The bench's supply reached the periphery
through 0.5 Ohm alone, and a few tenths of a nanosecond after an alter the Newton iteration failed
down to the smallest step at that node (fit at ff_hot sample 2, sweeps at ss_cold samples 1 and 2, the
operating point at sf_cold sample 1). 0.6 pF of supply decoupling (cap_cmim) on the bench's VDD, the
rest of each word line modelled as a gate load of fifteen pass gates and its wire capacitance (as the
timing block's replica word line is) instead of sram_load cells whose bit lines were tied to VDD, and
a step guard that bounds the step to about 50 ps while an access is under way (the macro bench's
XSPICE oscillator, here on the controller's acc line) together let these runs finish. Looser
tolerances were no cure: reltol of 3e-3 or trapezoidal integration gave a write-1 threshold of
0.42 V at tt, 300 mV below the true one, because a cell flipped on a long step.

**The fit's operating point failed at ss_cold.** With gminsteps=0, as in the macro bench, source
stepping alone did not converge for the fit deck of ss_cold sample 2, and the run ended before its
first trial. The model bench leaves gmin stepping on, which found the point.

**A fault that stops the bench is not a caught fault.** A colmux2 select slip (the NMOS pass of
column 2b on col in place of col_n) leaves the write of 0 with the PMOS pass alone, and the fit's
restoring write then fails even at full rail, so every run of the bench ends without a figure. In
the clean-clone CI of 9f2433b signoff did not count that as model_agreement going from pass to fail.
The patch stays in tests/faults/ but out of the sign-off until a slip is found that moves the model's
figure by value (signoff/pending, fault_circuit_model).

**Bisection cost.** A trial first cost two 10 ns cycles, one idle cycle for the rail and one for the
write. The bench now runs the macro's 4.9 ns high phase in a 20 ns cycle, so the rail settles in the
long low phase at little cost, and every trial writes the complement of what the cell holds, so a
failed trial leaves the cell ready for the next one and no restoring write is needed. A trial costs
about 2 s of CPU without the guard and about 3 s with it.

**Sensitivities are forward differences.** Central differences on four probe cells doubled the fit's
trials. The write threshold moved by 29.1 mV for 30 mV on the pass gates and by -10.3 mV for 30 mV
on the pull-ups at tt, with the two directions equal to within the fit's 1.4 mV resolution, so two
probes and forward differences are used.

**The single-device sigma is larger than the kit's threshold sigma.** 64 copies gave 25 to 34 mV for
the pass gate at tt, against 27.9 mV from the kit's threshold term alone, because the equivalent
threshold shift at the write bias also carries the width, length and mobility terms. The bench now
draws 200 copies of each device.

## Logic bench and reset test

**Threshold-map bench.** tb_wlvm_maps.sv runs the controller through its d_cosim wrapper against a
16 x 16 array model whose cells carry a write threshold in mV for each direction. The rail model
follows each code with a 100 ns time constant, and at power-up it starts at 0 and rises from 30
cycles after RST_N, so it is within 1 mV of code 15 at about 0.99 us. Every search access must find
the rail within 1 mV of its level. A threshold that lands exactly on a code level is moved up 1 mV by
model/make_maps.py, because the rail's settling residue would otherwise decide the tie.

**A slow rail at power-up.** With the regulator starting 100 cycles after release, the first pattern
write sees 926 mV and the retry 935 mV. A cell that needs 948 mV then raises CAL_ERR without a trial,
as designed, and one that needs 931 mV is written by the retry and the search locks normally.

**EXT_WL after the lock.** The controller reads EXT_WL only at release, so raising it after CAL_DONE
leaves CODE, CAL_DONE and CAL_ERR unchanged.

**The directed testbench read tog past the end of its vector.** tb_wlvm_ctrl.sv declared the output
vector 21 bits wide while tog is bit 21, so tog was unknown and its check could never fail. The
vector is now 22 bits wide.

## Logic flow

**Clock root fanout.** With CTS_BUF_DISTANCE = 100 the clock tree left its branch points unbuffered
and the root buffer drove all 16 leaf buffers, against the Liberty fanout limit of 8. With 50 every
branch is buffered (the root drives 4 buffers and each of those 4).

**Detailed routing took 437 s.** Without cell padding, Metal2 shorts between via pads of neighbouring
pins left 70 violations after three passes. One site of padding in global and detailed placement
routes in 38 to 50 s with no violation.

**Synthesis clock period.** The platform reads the synthesis period from a `set clk_period` line in
the SDC, so the SDC uses that name.

**Controller output delay.** The routed controller's slowest output (code[3]) is valid 1.15 ns after
CLK at the slow Liberty corner (0.54 ns of clock tree and 0.60 ns from register to port), while the
macro bench gives d_cosim 0.4 ns. The macro's read access at ss_cold would grow by up to 0.75 ns with
the routed delay, which is listed in signoff/pending.
