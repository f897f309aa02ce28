moswlvm port bench: input muxes and port latches ahead of the timing block, row path and one column
* The search side stands for the controller's bridged outputs and the user side for the pins. A
* search write is followed by user reads and writes, then a vernier sweep moves every port input
* across the rising edge of CLK for setup and hold.

.option method=gear reltol=1e-4

* cycle grid, first rising edge at 20.05 ns
* Sweep A moves ADDR, DIN and WE with EN held high, sweep B moves EN. In each pair of cycles the
* inputs rise across the first edge and fall across the second, both at the same offset, which
* grows by sstep from one pair to the next. The two sweeps start at their own offsets because EN
* must arrive well before the others.
.param tcyc=10n
.param sstep=10p pairs=51 afrom=-0.20n bfrom=-0.40n
.param ta={20.05n + 9*tcyc}
.param tb={ta + (2*pairs + 2)*tcyc}
.param tend={tb + (2*pairs + 1)*tcyc}

* supplies
vvdd vdds 0 dc {vdd}
rvdd vdds vdd 0.5
xcvdd vdd 0 cap_cmim w=20u l=20u           ; 0.6 pF of supply decoupling, a run without it stopped on node vdd
vhigh highs 0 dc {vdd}

* VDD_WL at 0.975 V, the highest level a lock reaches
vwl wls 0 dc 0.975
rwl wls vdd_wl 100
xcout0 vdd_wl 0 cap_cmim w=40.8u l=40.8u      ; the regulator's output capacitor, four of 2.5 pF
xcout1 vdd_wl 0 cap_cmim w=40.8u l=40.8u      ; as xcout0
xcout2 vdd_wl 0 cap_cmim w=40.8u l=40.8u      ; as xcout0
xcout3 vdd_wl 0 cap_cmim w=40.8u l=40.8u      ; as xcout0

* clock, 100 MHz
vclk clks 0 pulse(0 {vdd} 20n 100p 100p 4.9n 10n)
rclk clks clk 50
xib_clk clk clk_b vdd 0 io_buf

* user pins, each a schedule in series with its sweep, through 1 kOhm into 50 fF
* During the search the pins ask for a write of 1 to column 0, which the muxes must keep out.
vaddr0f addr0f 0 pwl(0 0 55.00n 0 55.02n {vdd} 57.04n {vdd} 57.06n 0 66.04n 0 66.06n {vdd} 71.04n {vdd} 71.06n 0)
vaddr0s addr0s addr0f pulse(0 {vdd} {ta + afrom - 45p} 20p 20p {tcyc - 20p} {2*tcyc + sstep} {pairs})
raddr0 addr0s addr0 1k
caddr0 addr0 0 50f
vrowf rowf 0 pwl(0 {vdd} 96.04n {vdd} 96.06n 0)
vrows rows rowf pulse(0 {vdd} {ta + afrom - 45p} 20p 20p {tcyc - 20p} {2*tcyc + sstep} {pairs})
raddr1 rows addr1 1k
raddr2 rows addr2 1k
raddr3 rows addr3 1k
raddr4 rows addr4 1k
caddr1 addr1 0 50f
caddr2 addr2 0 50f
caddr3 addr3 0 50f
caddr4 addr4 0 50f
vdinf dinf 0 pwl(0 {vdd} 55.00n {vdd} 55.02n 0)
vdins dins dinf pulse(0 {vdd} {ta + afrom - 45p} 20p 20p {tcyc - 20p} {2*tcyc + sstep} {pairs})
rdin0 dins din0 1k
cdin0 din0 0 50f
vwef wef 0 pwl(0 {vdd} 36.04n {vdd} 36.06n 0 46.04n 0 46.06n {vdd} 57.04n {vdd} 57.06n 0)
vwes wes wef pulse(0 {vdd} {ta + afrom - 45p} 20p 20p {tcyc - 20p} {2*tcyc + sstep} {pairs})
rwe wes we 1k
cwe we 0 50f
venf enf 0 pwl(0 {vdd} 71.04n {vdd} 71.06n 0 106.04n 0 106.06n {vdd} {ta + (2*pairs - 1)*tcyc + 6n} {vdd}
+ {ta + (2*pairs - 1)*tcyc + 6.02n} 0)
vens ens enf pulse(0 {vdd} {tb + bfrom - 45p} 20p 20p {tcyc - 20p} {2*tcyc + sstep} {pairs})
ren ens en 1k
cen en 0 50f

* pin buffers
xib_addr0 addr0 addr0_b vdd 0 io_buf
xib_addr1 addr1 addr1_b vdd 0 io_buf
xib_addr2 addr2 addr2_b vdd 0 io_buf
xib_addr3 addr3 addr3_b vdd 0 io_buf
xib_addr4 addr4 addr4_b vdd 0 io_buf
xib_din0 din0 din0_b vdd 0 io_buf
xib_we we we_b vdd 0 io_buf
xib_en en en_b vdd 0 io_buf

* controller outputs, changed 1.15 ns after a rising edge through 1 kOhm into 50 fF
* A write of 0 to column 1 is set up in cycle 0 and runs at edge 1. Its inputs and CAL_DONE then
* change while that write runs, which the closed latches must keep out of it.
vsacc saccs 0 pwl(0 0 21.19n 0 21.21n {vdd} 31.19n {vdd} 31.21n 0)
rsacc saccs acc_c 1k
csacc acc_c 0 50f
vswr swrs 0 pwl(0 0 21.19n 0 21.21n {vdd} 31.19n {vdd} 31.21n 0)
rswr swrs wr_c 1k
cswr wr_c 0 50f
vscol scols 0 pwl(0 0 21.19n 0 21.21n {vdd} 31.19n {vdd} 31.21n 0)
rscol scols col_c 1k
cscol col_c 0 50f
vswd swds 0 pwl(0 {vdd} 21.19n {vdd} 21.21n 0 31.19n 0 31.21n {vdd})
rswd swds wd0_c 1k
cswd wd0_c 0 50f
vsrow srows 0 dc {vdd}
rsrow0 srows row0_c 1k
rsrow1 srows row1_c 1k
rsrow2 srows row2_c 1k
rsrow3 srows row3_c 1k
csrow0 row0_c 0 50f
csrow1 row1_c 0 50f
csrow2 row2_c 0 50f
csrow3 row3_c 0 50f
vscal scals 0 pwl(0 0 31.19n 0 31.21n {vdd})
rscal scals cal_done_c 1k
cscal cal_done_c 0 50f

* output buffers
xob_acc acc_c acc_s vdd 0 io_buf
xob_wr wr_c wr_s vdd 0 io_buf
xob_col col_c col_s vdd 0 io_buf
xob_wd0 wd0_c wd0_s vdd 0 io_buf
xob_row0 row0_c row0_s vdd 0 io_buf
xob_row1 row1_c row1_s vdd 0 io_buf
xob_row2 row2_c row2_s vdd 0 io_buf
xob_row3 row3_c row3_s vdd 0 io_buf
xob_cal_done cal_done_c cal_done vdd 0 io_buf
ccaldone cal_done 0 10f

* mux select, as in the top cell
xpl_cal_done cal_done cal_done_l open open_n vdd 0 port_latch
xseln cal_done_l_n cal_done_l 0 0 sg13_lv_nmos w=0.90u l=0.13u      ; as in the top cell, 15 muxes and their wire
xselp cal_done_l_n cal_done_l vdd vdd sg13_lv_pmos w=1.80u l=0.13u  ; as in the top cell

* input muxes and port latches
xmx_acc acc_s en_b cal_done_l cal_done_l_n acc_m vdd 0 in_mux
xpl_acc acc_m acc_i clk_n clk_b vdd 0 port_latch
xmx_wr wr_s we_b cal_done_l cal_done_l_n wr_m vdd 0 in_mux
xpl_wr wr_m wr_i open open_n vdd 0 port_latch
xmx_wd0 wd0_s din0_b cal_done_l cal_done_l_n wd0_m vdd 0 in_mux
xpl_wd0 wd0_m wd0_i open open_n vdd 0 port_latch
xmx_col col_s addr0_b cal_done_l cal_done_l_n col_m vdd 0 in_mux
xpl_col col_m col_i open open_n vdd 0 port_latch
xmx_row3 row3_s addr4_b cal_done_l cal_done_l_n row3_m vdd 0 in_mux
xpl_row3 row3_m row3_i open open_n vdd 0 port_latch
xmx_row2 row2_s addr3_b cal_done_l cal_done_l_n row2_m vdd 0 in_mux
xpl_row2 row2_m row2_i open open_n vdd 0 port_latch
xmx_row1 row1_s addr2_b cal_done_l cal_done_l_n row1_m vdd 0 in_mux
xpl_row1 row1_m row1_i open open_n vdd 0 port_latch
xmx_row0 row0_s addr1_b cal_done_l cal_done_l_n row0_m vdd 0 in_mux
xpl_row0 row0_m row0_i open open_n vdd 0 port_latch

* timing and the row path of row 15
xtiming clk_b acc_i wr_i pre_n wlen we_p sae open open_n clk_n vdd_wl vdd 0 timing
xdec row3_i row2_i row1_i row0_i wlen wlb15 vdd 0 row_decoder_crit
xwld15 wlb15 wl15 vdd_wl 0 wl_driver
xwll15 0 wl15 0 0 sg13_lv_nmos w=4.20u l=0.13u ng=28   ; the other fourteen cells' pass gates, one finger each
xcwl15 wl15 0 cparasitic c=14.36f                    ; 14 x 1.026 fF of extracted word line

* column pair of I/O bit 0, row 15 real and the other rows as load cells
xc0 bl0 blb0 wl15 vdd 0 sram_cell
xc1 bl1 blb1 wl15 vdd 0 sram_cell
xload0 bl0 blb0 0 vdd 0 sram_load cells=15
xload1 bl1 blb1 0 vdd 0 sram_load cells=15
xpre0 bl0 blb0 pre_n vdd 0 precharge
xpre1 bl1 blb1 pre_n vdd 0 precharge
xmux0 bl0 blb0 bl1 blb1 col_i dl0 dlb0 vdd 0 colmux2
xwd0 dl0 dlb0 wd0_i we_p vdd 0 write_driver
xsa0 dl0 dlb0 sae saq0 saqb0 vdd 0 sense_amp
xol0 saq0 saqb0 sae rd0 vdd 0 out_latch
xdo0 rd0 dout0 vdd 0 io_buf
cdout0 dout0 0 10f

* wire loads as in the top cell, plus the gates of the other I/O bits and columns
* DIN[7:1] are left out, so their latches and muxes stand as gate loads here.
xcw_wlen wlen 0 cparasitic c=12f
xcw_pre_n pre_n 0 cparasitic c=43f           ; 8 fF of wire and about 35 fF of fourteen precharge cells' gates
xcw_sae sae 0 cparasitic c=75f               ; 15 fF of wire and about 60 fF of seven sense amplifiers and latches
xcw_we_p we_p 0 cparasitic c=50f             ; 15 fF of wire and about 35 fF of seven write drivers' enables
xcw_col_i col_i 0 cparasitic c=46f           ; 10 fF of wire and about 36 fF of seven column muxes
xcw_open open 0 cparasitic c=25f             ; 20 fF of wire and about 5 fF of seven more latches' gates
xcw_open_n open_n 0 cparasitic c=28f         ; 20 fF of wire and about 8 fF of seven more latches' gates
xcw_clk_n clk_n 0 cparasitic c=10f
xcw_cal_done_l cal_done_l 0 cparasitic c=30f ; 20 fF of wire and about 10 fF of seven more muxes' gates
xcw_cal_done_l_n cal_done_l_n 0 cparasitic c=30f ; as xcw_cal_done_l
xcw_dl0 dl0 0 cparasitic c=3f
xcw_dlb0 dlb0 0 cparasitic c=3f

* row 15 holds 0 in column 0 and 1 in column 1
.ic v(xc0.q)=0 v(xc0.qb)={vdd} v(xc1.q)={vdd} v(xc1.qb)=0

.save v(highs) v(clk) v(clk_b) v(addr0) v(addr1) v(addr2) v(addr3) v(addr4) v(din0) v(we) v(en)
.save v(col_i) v(row0_i) v(row1_i) v(row2_i) v(row3_i) v(wd0_i) v(wr_i) v(acc_i)
.save v(wlen) v(we_p) v(open) v(cal_done_l) v(dout0) v(xc0.q) v(xc1.q)

.tran 50p {tend} 0 100p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
run
rusage time
wrdata port_wave.txt v(clk) v(clk_b) v(addr0) v(addr1) v(addr2) v(addr3) v(addr4) v(din0) v(we) v(en) v(col_i) v(row0_i) v(row1_i) v(row2_i) v(row3_i) v(wd0_i) v(wr_i) v(acc_i) v(wlen) v(we_p) v(open) v(cal_done_l) v(dout0) v(xc0.q) v(xc1.q)
let vddv = v(highs)[0]
let tend = time[length(time) - 1]
echo PORT $&vddv $&tend

* expected levels over windows: vector, from, to, 0 or 1
* search write at edge 1, its latched inputs held while the controller's outputs move
echo EXPECT v(acc_i) 30.4e-9 34.9e-9 1
echo EXPECT v(wr_i) 30.4e-9 34.9e-9 1
echo EXPECT v(col_i) 30.4e-9 34.9e-9 1
echo EXPECT v(wd0_i) 30.4e-9 34.9e-9 0
echo EXPECT v(cal_done_l) 20.05e-9 34.9e-9 0
echo EXPECT v(cal_done_l) 38.05e-9 109.0e-9 1
echo EXPECT v(xc0.q) 38.5e-9 39.5e-9 0
echo EXPECT v(xc1.q) 38.5e-9 39.5e-9 0

* user read of column 0 at edge 2, write of 1 at edge 3 with ADDR0 and DIN moved at the falling edge
echo EXPECT v(dout0) 48.5e-9 49.5e-9 0
echo EXPECT v(xc0.q) 58.5e-9 59.5e-9 1
echo EXPECT v(xc1.q) 58.5e-9 59.5e-9 0

* user reads of column 0 at edge 4 and column 1 at edge 5, EN and ADDR0 moved 1 ns after edge 5
echo EXPECT v(dout0) 68.5e-9 69.5e-9 1
echo EXPECT v(col_i) 70.4e-9 74.9e-9 1
echo EXPECT v(acc_i) 70.4e-9 74.9e-9 1
echo EXPECT v(dout0) 78.5e-9 79.5e-9 0

* idle until sweep A
echo EXPECT v(acc_i) 78.0e-9 105.0e-9 0
echo EXPECT v(wlen) 78.0e-9 109.0e-9 0
.endc
.end
