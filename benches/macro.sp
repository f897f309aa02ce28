moswlvm macro bench: power-up search, checkerboard through the user port, direct write sweep
* The macro is simulated as moswlvm_crit, the top cell around the array's critical row and column.
.include cells/sram_crit.spice
.include cells/vddwl_reg.spice
.include cells/moswlvm.spice
.include benches/step_guard.spice

* controller, built from rtl/ by make
* The 0.4 ns here and each output's d_buffer in the top cell add up to its routed delay
* (scripts/gen_top.py, COSIM_DELAY_NS).
.model wlvm_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wlvm_cosim.vvp"] delay=0.4n

* step control: gear and the default charge tolerance
* Source stepping alone found no operating point for two mismatch draws (ff_hot and fs_hot sample 2).
* It does after ten failed gmin steps, which cost about 10 s.
.option method=gear xtrtol=7 itl4=100 rshunt=1e12 gminsteps=10 chgtol=1e-14

* supplies, up from the start
* The run starts from the operating point with VDD in range, so RST_N is released after two
* cycles. The regulator's own start-up from a supply ramp is shown by the reg_start bench.
vvdd vdds 0 dc {vdd}
rvdd vdds vdd 0.5
vhigh highs 0 dc {vdd}
vlevel level 0 dc {vdd}

* reference, stepped by the control section during the sweep
vvref vrefs 0 dc {vref}
rvref vrefs vref 10k

* clock, 100 MHz, first rising edge at 20.05 ns, every corner written out by scripts/gen_clock.py
.include build/bench/clock.spice
rclk clks clk 50

* port sources, stepped by the control section, 1 kOhm and 50 fF give 110 ps edges
vrst rsts 0 dc 0
rrst rsts rst_n 1k
crst rst_n 0 50f
vaddr0 addr0s 0 dc 0
raddr0 addr0s addr0 1k
caddr0 addr0 0 50f
vwe wes 0 dc 0
rwe wes we 1k
cwe we 0 50f
ven ens 0 dc 0
ren ens en 1k
cen en 0 50f
vext exts 0 dc 0
rext exts ext_wl 1k
cext ext_wl 0 50f
vdin dins 0 dc 0
rdin0 dins din0 1k
rdin1 dins din1 1k
rdin2 dins din2 1k
rdin3 dins din3 1k
rdin4 dins din4 1k
rdin5 dins din5 1k
rdin6 dins din6 1k
rdin7 dins din7 1k
cdin0 din0 0 50f
cdin1 din1 0 50f
cdin2 din2 0 50f
cdin3 din3 0 50f
cdin4 din4 0 50f
cdin5 din5 0 50f
cdin6 din6 0 50f
cdin7 din7 0 50f

* row 15 and a scope of row 15 alone, held high through the same impedance
raddr4 highs addr4 1k
raddr3 highs addr3 1k
raddr2 highs addr2 1k
raddr1 highs addr1 1k
rslo3 highs scope_lo3 1k
rslo2 highs scope_lo2 1k
rslo1 highs scope_lo1 1k
rslo0 highs scope_lo0 1k
rshi3 highs scope_hi3 1k
rshi2 highs scope_hi2 1k
rshi1 highs scope_hi1 1k
rshi0 highs scope_hi0 1k

* output loads, the next stage's input
cdout0 dout0 0 10f
cdout1 dout1 0 10f
cdout2 dout2 0 10f
cdout3 dout3 0 10f
cdout4 dout4 0 10f
cdout5 dout5 0 10f
cdout6 dout6 0 10f
cdout7 dout7 0 10f
ccaldone cal_done 0 10f
ccalerr cal_err 0 10f
ccode3 code3 0 10f
ccode2 code2 0 10f
ccode1 code1 0 10f
ccode0 code0 0 10f
cvddwl vdd_wl 0 1f

xdut vdd 0 vref clk rst_n addr4 addr3 addr2 addr1 addr0 din7 din6 din5 din4 din3 din2 din1 din0 we en
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 cal_done cal_err code3 code2 code1 code0 ext_wl vdd_wl
+ scope_lo3 scope_lo2 scope_lo1 scope_lo0 scope_hi3 scope_hi2 scope_hi1 scope_hi0 moswlvm_crit

* step guard, numerical only (benches/step_guard.spice)
* The kit's OSDI transistors have no Newton voltage limiting, so a step that spans a latch's
* regeneration can diverge, and every shorter retry starts from the diverged iterate. The guard
* bounds the step to about 100 ps while the clock is high in an access cycle, so no step runs
* from a quiet stretch across the sense enable or a cell's flip, and to about 20 ps while the
* sense enable is up and an output latch has not resolved, while a cell of row 15 is between its
* rails, or while the controller's outputs arrive in an access cycle. adc_bridge inputs read the
* nodes without loading them or adding to the matrix.
aguard_h [clk xdut.acc_m xdut.acc_i
+ xdut.xol0.s xdut.xol0.sb xdut.xol1.s xdut.xol1.sb xdut.xol2.s xdut.xol2.sb xdut.xol3.s xdut.xol3.sb
+ xdut.xol4.s xdut.xol4.sb xdut.xol5.s xdut.xol5.sb xdut.xol6.s xdut.xol6.sb xdut.xol7.s xdut.xol7.sb
+ ] [g_clk g_acc g_acci
+ g_ol0s g_ol0sb g_ol1s g_ol1sb g_ol2s g_ol2sb g_ol3s g_ol3sb
+ g_ol4s g_ol4sb g_ol5s g_ol5sb g_ol6s g_ol6sb g_ol7s g_ol7sb
+ ] guard_half
.model guard_half adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
aguard_l [xdut.sae
+ xdut.xarray.xc15_0.q xdut.xarray.xc15_0.qb xdut.xarray.xc15_1.q xdut.xarray.xc15_1.qb xdut.xarray.xc15_2.q xdut.xarray.xc15_2.qb xdut.xarray.xc15_3.q xdut.xarray.xc15_3.qb
+ xdut.xarray.xc15_4.q xdut.xarray.xc15_4.qb xdut.xarray.xc15_5.q xdut.xarray.xc15_5.qb xdut.xarray.xc15_6.q xdut.xarray.xc15_6.qb xdut.xarray.xc15_7.q xdut.xarray.xc15_7.qb
+ xdut.xarray.xc15_8.q xdut.xarray.xc15_8.qb xdut.xarray.xc15_9.q xdut.xarray.xc15_9.qb xdut.xarray.xc15_10.q xdut.xarray.xc15_10.qb xdut.xarray.xc15_11.q xdut.xarray.xc15_11.qb
+ xdut.xarray.xc15_12.q xdut.xarray.xc15_12.qb xdut.xarray.xc15_13.q xdut.xarray.xc15_13.qb xdut.xarray.xc15_14.q xdut.xarray.xc15_14.qb xdut.xarray.xc15_15.q xdut.xarray.xc15_15.qb
+ ] [g_sae
+ g_c0q g_c0qb g_c1q g_c1qb g_c2q g_c2qb g_c3q g_c3qb
+ g_c4q g_c4qb g_c5q g_c5qb g_c6q g_c6qb g_c7q g_c7qb
+ g_c8q g_c8qb g_c9q g_c9qb g_c10q g_c10qb g_c11q g_c11qb
+ g_c12q g_c12qb g_c13q g_c13qb g_c14q g_c14qb g_c15q g_c15qb
+ ] guard_low
* a sense enable on its way up, a storage node off its rail
.model guard_low adc_bridge in_low={0.15*vdd} in_high={0.15*vdd} rise_delay=1p fall_delay=1p
aguard_acc [g_clk g_acc] g_slow guard_and

* controller outputs arriving in an access cycle
* The routed outputs reach their bridges 1.2 to 1.9 ns after the edge and switch the output
* buffers and input muxes. The fast guard covers 1.4 to 2.1 ns after the edge, because a step
* from there across the mux edges has left NaN in the iterate at tt.
aguard_late g_clk g_clk_late guard_late
.model guard_late d_buffer rise_delay=1.4n fall_delay=1.4n
aguard_later g_clk g_clk_later guard_later
.model guard_later d_buffer rise_delay=2.1n fall_delay=2.1n
aguard_latern g_clk_later g_clk_latern guard_not
.model guard_not d_inverter rise_delay=1p fall_delay=1p
aguard_out [g_clk_late g_clk_latern g_acci] g_out guard_and
aguard_ol0 [g_ol0s g_ol0sb] g_olu0 guard_and
aguard_ol1 [g_ol1s g_ol1sb] g_olu1 guard_and
aguard_ol2 [g_ol2s g_ol2sb] g_olu2 guard_and
aguard_ol3 [g_ol3s g_ol3sb] g_olu3 guard_and
aguard_ol4 [g_ol4s g_ol4sb] g_olu4 guard_and
aguard_ol5 [g_ol5s g_ol5sb] g_olu5 guard_and
aguard_ol6 [g_ol6s g_ol6sb] g_olu6 guard_and
aguard_ol7 [g_ol7s g_ol7sb] g_olu7 guard_and
aguard_c0 [g_c0q g_c0qb] g_cm0 guard_and
aguard_c1 [g_c1q g_c1qb] g_cm1 guard_and
aguard_c2 [g_c2q g_c2qb] g_cm2 guard_and
aguard_c3 [g_c3q g_c3qb] g_cm3 guard_and
aguard_c4 [g_c4q g_c4qb] g_cm4 guard_and
aguard_c5 [g_c5q g_c5qb] g_cm5 guard_and
aguard_c6 [g_c6q g_c6qb] g_cm6 guard_and
aguard_c7 [g_c7q g_c7qb] g_cm7 guard_and
aguard_c8 [g_c8q g_c8qb] g_cm8 guard_and
aguard_c9 [g_c9q g_c9qb] g_cm9 guard_and
aguard_c10 [g_c10q g_c10qb] g_cm10 guard_and
aguard_c11 [g_c11q g_c11qb] g_cm11 guard_and
aguard_c12 [g_c12q g_c12qb] g_cm12 guard_and
aguard_c13 [g_c13q g_c13qb] g_cm13 guard_and
aguard_c14 [g_c14q g_c14qb] g_cm14 guard_and
aguard_c15 [g_c15q g_c15qb] g_cm15 guard_and
aguard_olu [g_olu0 g_olu1 g_olu2 g_olu3 g_olu4 g_olu5 g_olu6 g_olu7] g_olu guard_or
aguard_sa [g_sae g_olu] g_sa guard_and
aguard_fast [g_sa g_out
+ g_cm0 g_cm1 g_cm2 g_cm3 g_cm4 g_cm5 g_cm6 g_cm7
+ g_cm8 g_cm9 g_cm10 g_cm11 g_cm12 g_cm13 g_cm14 g_cm15
+ ] g_fast guard_or
.model guard_and d_and rise_delay=1p fall_delay=1p
.model guard_or d_or rise_delay=1p fall_delay=1p
xguard g_slow g_fast step_guard

* power-up state: row 15 holds the inverse checkerboard, column 15 above it holds 1
.ic v(xdut.xarray.xc15_0.q)=0 v(xdut.xarray.xc15_0.qb)={vdd}
.ic v(xdut.xarray.xc15_1.q)={vdd} v(xdut.xarray.xc15_1.qb)=0
.ic v(xdut.xarray.xc15_2.q)=0 v(xdut.xarray.xc15_2.qb)={vdd}
.ic v(xdut.xarray.xc15_3.q)={vdd} v(xdut.xarray.xc15_3.qb)=0
.ic v(xdut.xarray.xc15_4.q)=0 v(xdut.xarray.xc15_4.qb)={vdd}
.ic v(xdut.xarray.xc15_5.q)={vdd} v(xdut.xarray.xc15_5.qb)=0
.ic v(xdut.xarray.xc15_6.q)=0 v(xdut.xarray.xc15_6.qb)={vdd}
.ic v(xdut.xarray.xc15_7.q)={vdd} v(xdut.xarray.xc15_7.qb)=0
.ic v(xdut.xarray.xc15_8.q)=0 v(xdut.xarray.xc15_8.qb)={vdd}
.ic v(xdut.xarray.xc15_9.q)={vdd} v(xdut.xarray.xc15_9.qb)=0
.ic v(xdut.xarray.xc15_10.q)=0 v(xdut.xarray.xc15_10.qb)={vdd}
.ic v(xdut.xarray.xc15_11.q)={vdd} v(xdut.xarray.xc15_11.qb)=0
.ic v(xdut.xarray.xc15_12.q)=0 v(xdut.xarray.xc15_12.qb)={vdd}
.ic v(xdut.xarray.xc15_13.q)={vdd} v(xdut.xarray.xc15_13.qb)=0
.ic v(xdut.xarray.xc15_14.q)=0 v(xdut.xarray.xc15_14.qb)={vdd}
.ic v(xdut.xarray.xc15_15.q)={vdd} v(xdut.xarray.xc15_15.qb)=0
.ic v(xdut.xarray.xc0_15.q)={vdd} v(xdut.xarray.xc0_15.qb)=0
.ic v(xdut.xarray.xc1_15.q)={vdd} v(xdut.xarray.xc1_15.qb)=0
.ic v(xdut.xarray.xc2_15.q)={vdd} v(xdut.xarray.xc2_15.qb)=0
.ic v(xdut.xarray.xc3_15.q)={vdd} v(xdut.xarray.xc3_15.qb)=0
.ic v(xdut.xarray.xc4_15.q)={vdd} v(xdut.xarray.xc4_15.qb)=0
.ic v(xdut.xarray.xc5_15.q)={vdd} v(xdut.xarray.xc5_15.qb)=0
.ic v(xdut.xarray.xc6_15.q)={vdd} v(xdut.xarray.xc6_15.qb)=0
.ic v(xdut.xarray.xc7_15.q)={vdd} v(xdut.xarray.xc7_15.qb)=0
.ic v(xdut.xarray.xc8_15.q)={vdd} v(xdut.xarray.xc8_15.qb)=0
.ic v(xdut.xarray.xc9_15.q)={vdd} v(xdut.xarray.xc9_15.qb)=0
.ic v(xdut.xarray.xc10_15.q)={vdd} v(xdut.xarray.xc10_15.qb)=0
.ic v(xdut.xarray.xc11_15.q)={vdd} v(xdut.xarray.xc11_15.qb)=0
.ic v(xdut.xarray.xc12_15.q)={vdd} v(xdut.xarray.xc12_15.qb)=0
.ic v(xdut.xarray.xc13_15.q)={vdd} v(xdut.xarray.xc13_15.qb)=0
.ic v(xdut.xarray.xc14_15.q)={vdd} v(xdut.xarray.xc14_15.qb)=0

.save v(clk) v(cal_done) v(cal_err) v(code3) v(code2) v(code1) v(code0) v(vdd_wl) v(xdut.wl15) i(vvdd) v(level) v(vrefs)
.save v(xdut.rd0) v(xdut.rd1) v(xdut.rd2) v(xdut.rd3) v(xdut.rd4) v(xdut.rd5) v(xdut.rd6) v(xdut.rd7)
.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.save v(xdut.sae) v(xdut.wlen) v(xdut.we_p) v(xdut.col_i) v(xdut.wd0_i) v(xdut.open) v(xdut.clk_n)
.save v(xdut.row0_m) v(xdut.row1_m) v(xdut.row2_m) v(xdut.row3_m) v(xdut.col_m) v(xdut.wr_m) v(xdut.acc_m)
.save v(xdut.wd0_m) v(xdut.wd1_m) v(xdut.wd2_m) v(xdut.wd3_m) v(xdut.wd4_m) v(xdut.wd5_m) v(xdut.wd6_m) v(xdut.wd7_m)
.save v(xdut.dl0) v(xdut.dl1) v(xdut.dl2) v(xdut.dl3) v(xdut.dl4) v(xdut.dl5) v(xdut.dl6) v(xdut.dl7)
.save v(xdut.dlb0) v(xdut.dlb1) v(xdut.dlb2) v(xdut.dlb3) v(xdut.dlb4) v(xdut.dlb5) v(xdut.dlb6) v(xdut.dlb7)
.save v(xdut.xarray.xc15_0.q) v(xdut.xarray.xc15_1.q) v(xdut.xarray.xc15_2.q) v(xdut.xarray.xc15_3.q)
.save v(xdut.xarray.xc15_4.q) v(xdut.xarray.xc15_5.q) v(xdut.xarray.xc15_6.q) v(xdut.xarray.xc15_7.q)
.save v(xdut.xarray.xc15_8.q) v(xdut.xarray.xc15_9.q) v(xdut.xarray.xc15_10.q) v(xdut.xarray.xc15_11.q)
.save v(xdut.xarray.xc15_12.q) v(xdut.xarray.xc15_13.q) v(xdut.xarray.xc15_14.q) v(xdut.xarray.xc15_15.q)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* cycle grid
let tcyc = 10n
let tr0 = 20.05n

* release reset on the falling edge of the second cycle
let trst = tr0 + tcyc + 5n
stop when time > $&trst
tran 50p 40u 0 5n
let last = length(time) - 1
let vddv = v(level)[last]
let vhalf = vddv / 2
let vrefnom = v(vrefs)[last]
echo MACRO vdd $&vddv
alter vrst dc = $&vddv
rusage time

* wait for CAL_DONE in chunks of ten cycles
let n = 2
let chunks = 0
let done = 0
while chunks < 100
  let n = n + 10
  let tstop = tr0 + n * tcyc + 0.02n
  delete all
  stop when time > $&tstop
  resume
  let last = length(time) - 1
  let cd = v(cal_done)[last]
  let chunks = chunks + 1
  if cd > vhalf
    let done = 1
    break
  end
end
let tn = time[last]
let clock = (v(code3)[last] gt vhalf) * 8 + (v(code2)[last] gt vhalf) * 4 + (v(code1)[last] gt vhalf) * 2 + (v(code0)[last] gt vhalf)
echo CALDONE $&done $&tn $&clock
echo PHASE search
rusage time
let n = n + 1

* cells of row 15: word of each column and storage nodes now
let colword = vector(16) - 2 * floor(vector(16) / 2)
let qnow = vector(16) * 0
let fails = vector(16) * 0

* operation table: kind 0 idle for oc cycles, 1 write word ow with od, 2 read word ow, 3 set VREF to ov
let ok = vector(64) * 0
let ow = vector(64) * 0
let od = vector(64) * 0
let ov = vector(64) * 0
let oc = vector(64) * 0 + 1
let oj = vector(64) * 0

* user test: write and read P, then ~P, over both words of row 15
let ok[0] = 1
let od[0] = 1
let ok[1] = 2
let ok[2] = 1
let ow[2] = 1
let ok[3] = 2
let ow[3] = 1
let ok[4] = 1
let ok[5] = 2
let ok[6] = 1
let ow[6] = 1
let od[6] = 1
let ok[7] = 2
let ow[7] = 1
let nops = 9

* sweep state: level index, VREF of the level, judged levels, failing levels so far
let stage = 0
let vlock = 0
let vlev = vrefnom
let nlev = 0
let fine = 0
let vfail = 0
let dvref = 0
let sweeping = done
let prevkind = 0
let prevword = 0
let prevdata = 0
let railpulse = 0

while sweeping = 1

  * play the table
  let i = 0
  let fails = vector(16) * 0
  while i < nops
    let kind = ok[i]

    * set the port on the falling edge before the op's rising edge
    let tfall = tr0 + n * tcyc - 4.8n
    delete all
    stop when time > $&tfall
    resume
    let vwe = (kind eq 1) * vddv
    let ven = ((kind eq 1) + (kind eq 2)) * vddv
    let va = ow[i] * vddv
    let vd = od[i] * vddv
    alter vwe dc = $&vwe
    alter ven dc = $&ven
    alter vaddr0 dc = $&va
    alter vdin dc = $&vd
    if kind = 3
      let vset = ov[i]
      alter vvref dc = $&vset
    end

    * sample on the rising edge, just before the word-line pulse
    let n = n + oc[i] - 1
    let trise = tr0 + n * tcyc + 0.02n
    delete all
    stop when time > $&trise
    resume
    let last = length(time) - 1
    let rail = v(vdd_wl)[last]
    let d0 = v(dout0)[last]
    let d1 = v(dout1)[last]
    let d2 = v(dout2)[last]
    let d3 = v(dout3)[last]
    let d4 = v(dout4)[last]
    let d5 = v(dout5)[last]
    let d6 = v(dout6)[last]
    let d7 = v(dout7)[last]
    let ow_i = ow[i]
    let od_i = od[i]
    echo OP $&stage $&n $&kind $&ow_i $&od_i $&trise $&rail $&d0 $&d1 $&d2 $&d3 $&d4 $&d5 $&d6 $&d7
    if kind = 1
      if stage = 0
        let vlock = rail
      end
      if oj[i] = 1
        if railpulse = 0
          let railpulse = rail
        end
      end
    end

    * judge the previous write on the storage nodes
    let qnow[0] = v(xdut.xarray.xc15_0.q)[last]
    let qnow[1] = v(xdut.xarray.xc15_1.q)[last]
    let qnow[2] = v(xdut.xarray.xc15_2.q)[last]
    let qnow[3] = v(xdut.xarray.xc15_3.q)[last]
    let qnow[4] = v(xdut.xarray.xc15_4.q)[last]
    let qnow[5] = v(xdut.xarray.xc15_5.q)[last]
    let qnow[6] = v(xdut.xarray.xc15_6.q)[last]
    let qnow[7] = v(xdut.xarray.xc15_7.q)[last]
    let qnow[8] = v(xdut.xarray.xc15_8.q)[last]
    let qnow[9] = v(xdut.xarray.xc15_9.q)[last]
    let qnow[10] = v(xdut.xarray.xc15_10.q)[last]
    let qnow[11] = v(xdut.xarray.xc15_11.q)[last]
    let qnow[12] = v(xdut.xarray.xc15_12.q)[last]
    let qnow[13] = v(xdut.xarray.xc15_13.q)[last]
    let qnow[14] = v(xdut.xarray.xc15_14.q)[last]
    let qnow[15] = v(xdut.xarray.xc15_15.q)[last]
    if prevkind = 1
      let hi = qnow gt vhalf
      let sel = colword eq prevword
      let fails = fails + sel * abs(hi - prevdata)
    end
    let prevkind = kind * oj[i]
    let prevword = ow[i]
    let prevdata = od[i]
    let n = n + 1
    let i = i + 1
  end

  * keep the search and user-test waveforms for the post script
  if stage = 0
    wrdata macro_wave.txt v(clk) v(cal_done) v(cal_err) v(code3) v(code2) v(code1) v(code0) v(vdd_wl) v(xdut.wl15) i(vvdd) v(xdut.rd0) v(xdut.rd1) v(xdut.rd2) v(xdut.rd3) v(xdut.rd4) v(xdut.rd5) v(xdut.rd6) v(xdut.rd7) v(xdut.sae) v(xdut.wlen) v(xdut.we_p) v(xdut.col_i) v(xdut.wd0_i) v(xdut.open) v(xdut.clk_n) v(xdut.row0_m) v(xdut.row1_m) v(xdut.row2_m) v(xdut.row3_m) v(xdut.col_m) v(xdut.wr_m) v(xdut.acc_m) v(xdut.wd0_m) v(xdut.wd1_m) v(xdut.wd2_m) v(xdut.wd3_m) v(xdut.wd4_m) v(xdut.wd5_m) v(xdut.wd6_m) v(xdut.wd7_m) v(xdut.dl0) v(xdut.dl1) v(xdut.dl2) v(xdut.dl3) v(xdut.dl4) v(xdut.dl5) v(xdut.dl6) v(xdut.dl7) v(xdut.dlb0) v(xdut.dlb1) v(xdut.dlb2) v(xdut.dlb3) v(xdut.dlb4) v(xdut.dlb5) v(xdut.dlb6) v(xdut.dlb7)
    echo USEREND $&vlock
    echo PHASE user
    rusage time

    * sweep only where mismatch is drawn
    * No row judges the margin of a run without mismatch, whose sixteen cells are identical and
    * flip together at the threshold, so such a run ends after the user test.
    let drawn = abs(@n.xdut.xib_clk.xn1.nsg13_lv_nmos[delvto])
    if drawn = 0
      let sweeping = 0
      echo SWEEPSKIP no mismatch drawn
    end
  end

  * judge a sweep level
  * Levels fall from the search's lowest passing code, 7.5 mV a step, with the regulator's loop
  * closed at the locked code and VREF stepped. Past the first level that fails, the two levels
  * between it and the last passing one are judged on the way back up, so every threshold is
  * found to 2.5 mV. A lock at code 0 is judged at the code-0 level alone.
  if stage > 0
    let failany = mean(fails) gt 0
    let atcode0 = (clock eq 0) * (nlev eq 0)
    echo LEVEL $&nlev $&vlev $&railpulse $&fails
    if atcode0 = 1
      echo SWEEPCODE0 $&railpulse
    end
    let nlev = nlev + 1
    let nextv = vlev - 3 * dvref
    if fine = 1
      if failany = 1
        let sweeping = 0
      end
      if vlev < vfail + 1.5 * dvref
        let sweeping = 0
      end
      let nextv = vfail + dvref
    end
    if fine = 0
      if failany = 1
        let fine = 1
        let vfail = vlev
        let nextv = vfail + 2 * dvref
        if nlev = 1
          let sweeping = 0
        end
      end
      if clock = 0
        let sweeping = 0
      end
    end
    if railpulse < vlock - 0.075
      let sweeping = 0
    end

    * A rail that follows VREF by less than half of its 7.5 mV coarse steps over the first three
    * levels cannot reach a threshold in the levels left (the regulator's level at ff_hot), so such
    * a sweep ends there and gives no margin.
    if nlev = 1
      let rail0 = railpulse
    end
    if fine = 0
      if nlev > 2
        let railmoved = rail0 - railpulse
        let railasked = 0.5 * (nlev - 1) * 3 * dvref * vlock / vrefnom
        if railmoved < railasked
          let sweeping = 0
          echo SWEEPSTALL $&railmoved $&railasked
        end
      end
    end
    if nlev > 11
      let sweeping = 0
    end
    let vlev = nextv
  end

  * build the next level's table
  let stage = stage + 1
  let nops = 0
  let railpulse = 0
  let wait = 10
  if stage = 1
    let wait = 2
    let vlev = vrefnom
    let dvref = vrefnom * 0.0025 / vlock
    if clock > 0
      let vlev = vrefnom * (vlock - 0.025) / vlock
      let wait = 25
    end
  end
  let ok[nops] = 3
  let ov[nops] = vlev
  let oc[nops] = wait
  let oj[nops] = 0
  let nops = nops + 1

  * one pair a level: ~P to both words, then P to both words, judged on the storage nodes
  * A cell that failed one direction at a lower level may already hold ~P, so its ~P write is no
  * test here. That direction passed at the lower level, and a write only gets easier as the
  * level rises.
  let k = 0
  while k < 4
    let ok[nops] = 1
    let ow[nops] = k - 2 * floor(k / 2)
    let od[nops] = ow[nops]
    if k > 1
      let od[nops] = 1 - ow[nops]
    end
    let oc[nops] = 1
    let oj[nops] = 1
    let nops = nops + 1
    let k = k + 1
  end
end
echo SWEEPEND $&nlev
echo PHASE sweep
rusage time
rusage elapsed tranpoints traniter trancuts space
.endc
.end
