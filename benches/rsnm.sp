* rsnm
.param vwl=0.975

* supply, bit lines and word line, each behind rppd
vsup vdd 0 {vdd}
vbl blsrc 0 {vdd}
xrbl blsrc bl 0 rppd w=1u l=0.5u      ; source impedance of a precharged bit line
xrblb blsrc blb 0 rppd w=1u l=0.5u    ; as xrbl
vwl wlsrc 0 {vwl}
xrwl wlsrc wl 0 rppd w=1u l=0.5u      ; source impedance of the word-line driver

xcell bl blb wl vdd 0 sram_cell

* force one storage node at a time through its hierarchical name
vsweep vin 0 0
rforce_qb vin xcell.qb 1e15    ; open until its sweep, 1 pA at most
rforce_q vin xcell.q 1e15      ; open until its sweep, 1 pA at most
.csparam vtop={vdd}

.control
set num_threads=1
save v(xcell.q) v(xcell.qb)

* sweep qb and read q, then sweep q and read qb
alter rforce_qb = 1e-3
dc vsweep 0 $&vtop 1m
alter rforce_qb = 1e15
alter rforce_q = 1e-3
dc vsweep 0 $&vtop 1m

* write both halves on the one sweep
let q = dc1.v(xcell.q)
let qb = dc2.v(xcell.qb)
set wr_singlescale
set wr_vecnames
wrdata rsnm_curves.txt q qb
.endc
.end
