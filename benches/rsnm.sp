* rsnm
.param vwl=0.975

* supply, bit lines and word line, each behind rppd
vsup vdd 0 {vdd}
vbl blsrc 0 {vdd}
xrbl blsrc bl 0 rppd w=1u l=0.5u
xrblb blsrc blb 0 rppd w=1u l=0.5u
vwl wlsrc 0 {vwl}
xrwl wlsrc wl 0 rppd w=1u l=0.5u

* sweep source for both half-cell inputs
vsweep vin 0 0

* left half of sram_cell, input qb swept, output q
xpgl bl wl q 0 sg13_lv_nmos w=0.15u l=0.13u    ; as sram_cell xpgl
xpdl q vin 0 0 sg13_lv_nmos w=0.30u l=0.13u    ; as sram_cell xpdl
xpul q vin vdd vdd sg13_lv_pmos w=0.15u l=0.30u ; as sram_cell xpul

* right half of sram_cell, input q swept, output qb
xpgr blb wl qb 0 sg13_lv_nmos w=0.15u l=0.13u  ; as sram_cell xpgr
xpdr qb vin 0 0 sg13_lv_nmos w=0.30u l=0.13u   ; as sram_cell xpdr
xpur qb vin vdd vdd sg13_lv_pmos w=0.15u l=0.30u ; as sram_cell xpur

.dc vsweep 0 {vdd} 1m

.control
set num_threads=1
save v(q) v(qb)
run
set wr_singlescale
set wr_vecnames
wrdata rsnm_curves.txt v(q) v(qb)
.endc
.end
