* step_guard: bounds the transient's time step while a digital enable is high, for benches only
* The kit's OSDI transistors have no Newton voltage limiting and start each retry of a failed step
* from its last iterate, so a step that spans the regeneration of a latch diverges and every
* shorter retry fails after it (doc/design_notes.md, Macro bench). A sine on 1 pF, switched on by
* a digital enable, bounds the step through the charge error control: about a tenth of its
* period. The block reads nothing of the circuit: its enables come from adc_bridge inputs, which
* draw no current and add no entry to the circuit's matrix.
* on_slow: 1 GHz, steps of about 100 ps; on_fast: 5 GHz, steps of about 20 ps.
.subckt step_guard on_slow on_fast
aen [on_slow on_fast] [en_slow en_fast] step_guard_dac
.model step_guard_dac dac_bridge out_low=0 out_high=1 t_rise=50p t_fall=50p
ren_slow en_slow 0 1meg
ren_fast en_fast 0 1meg
bslow sslow 0 v = v(en_slow) * sin(6.2832e9 * time)
cslow sslow 0 1p
bfast sfast 0 v = v(en_fast) * sin(3.1416e10 * time)
cfast sfast 0 1p
.ends step_guard
