# Design notes

Each entry is a failure met while designing the first cut, with its cause and the fix. Figures are
from the schematic.

## Bit cell

**Write threshold of 0.84 V at tt and 0.975 V at sf_cold.** With a minimum pull-up (0.15/0.13 um)
the pass gate barely overpowers it, and the weakest of 256 cells at sf_cold would sit above the top
code. The pull-up was lengthened to 0.30 um, which gives 0.70 V at tt and 0.825 V at sf_cold for a
nominal cell, and 0.59 V at fs_hot (scan of one cell in 12.5 mV steps, bit line at ground).

## Array and macro view

**A macro cycle cost 2.4 s of CPU.** The 225 load positions were 450 PSP devices, about half of the
array view. Each column's unaccessed positions now share one sram_load instance whose pass gates are
drawn as 15 fingers of the cell's width, so junction and leakage loads stay, and the word lines of
rows 0 to 14 (which never rise in this view) lose only their gate load.

**XSPICE devices cut the time step.** ngspice lowers trtol to 1 when a deck holds 'A' devices, which
made idle clock cycles cost 4.3 s. The macro deck sets xtrtol=7 and a 1 ns maximum step, which
brought an idle cycle to 1.6 s.

## Controller

**A 34-bit input port folded bits 33:32 onto clk and rst_n.** ngspice's Icarus shim keeps a port in
one 32-bit word. The wrapper takes the top two bits on a port of their own, declared first, so the
deck still lists one bracket of 34 nodes from rdata[7] down to clk.

**d_cosim adds 1 ns to every output by default.** The model line sets delay=0.4n, the register's
clock-to-output budget.

**`cell` as a testbench array name.** It is a reserved word in Verilog and was renamed.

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
