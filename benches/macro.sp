moswlvm macro bench: power-up search, checkerboard through the user port, direct write sweep
* The array is simulated as its critical row and column view.
.include cells/sram_crit.spice
.include cells/vddwl_reg.spice
.include cells/moswlvm.spice
.subckt sram_array bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss
xcrit bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss sram_crit
.ends sram_array

* controller, built from rtl/ by make
.model wlvm_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wlvm_cosim.vvp"] delay=0.4n

.option method=gear xtrtol=7 itl4=100 rshunt=1e12
.param tramp=100n

* supply ramp and reference
vvdd vdds 0 pwl(0 0 {tramp} {vdd})
rvdd vdds vdd 0.5
vhigh highs 0 pwl(0 0 {tramp} {vdd})
vlevel level 0 dc {vdd}
vvref vrefs 0 dc {vref}
rvref vrefs vref 10k

* clock, 100 MHz, started 100 ns before reset is released, first rising edge at 1000.05 ns
vclk clks 0 pulse(0 {vdd} 1000n 100p 100p 4.9n 10n)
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

* rail forcing for the direct sweep, open until the sweep starts
vforce forces 0 dc 0.975
rforce forces vdd_wl 1e9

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

xdut vdd 0 vref clk rst_n addr4 addr3 addr2 addr1 addr0 din7 din6 din5 din4 din3 din2 din1 din0 we en
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 cal_done cal_err code3 code2 code1 code0 ext_wl vdd_wl
+ scope_lo3 scope_lo2 scope_lo1 scope_lo0 scope_hi3 scope_hi2 scope_hi1 scope_hi0 moswlvm

* power-up state: row 15 holds the inverse checkerboard, column 15 above it holds 1
.ic v(xdut.xarray.xcrit.xc15_0.q)=0 v(xdut.xarray.xcrit.xc15_0.qb)=0.05
.ic v(xdut.xarray.xcrit.xc15_1.q)=0.05 v(xdut.xarray.xcrit.xc15_1.qb)=0
.ic v(xdut.xarray.xcrit.xc15_2.q)=0 v(xdut.xarray.xcrit.xc15_2.qb)=0.05
.ic v(xdut.xarray.xcrit.xc15_3.q)=0.05 v(xdut.xarray.xcrit.xc15_3.qb)=0
.ic v(xdut.xarray.xcrit.xc15_4.q)=0 v(xdut.xarray.xcrit.xc15_4.qb)=0.05
.ic v(xdut.xarray.xcrit.xc15_5.q)=0.05 v(xdut.xarray.xcrit.xc15_5.qb)=0
.ic v(xdut.xarray.xcrit.xc15_6.q)=0 v(xdut.xarray.xcrit.xc15_6.qb)=0.05
.ic v(xdut.xarray.xcrit.xc15_7.q)=0.05 v(xdut.xarray.xcrit.xc15_7.qb)=0
.ic v(xdut.xarray.xcrit.xc15_8.q)=0 v(xdut.xarray.xcrit.xc15_8.qb)=0.05
.ic v(xdut.xarray.xcrit.xc15_9.q)=0.05 v(xdut.xarray.xcrit.xc15_9.qb)=0
.ic v(xdut.xarray.xcrit.xc15_10.q)=0 v(xdut.xarray.xcrit.xc15_10.qb)=0.05
.ic v(xdut.xarray.xcrit.xc15_11.q)=0.05 v(xdut.xarray.xcrit.xc15_11.qb)=0
.ic v(xdut.xarray.xcrit.xc15_12.q)=0 v(xdut.xarray.xcrit.xc15_12.qb)=0.05
.ic v(xdut.xarray.xcrit.xc15_13.q)=0.05 v(xdut.xarray.xcrit.xc15_13.qb)=0
.ic v(xdut.xarray.xcrit.xc15_14.q)=0 v(xdut.xarray.xcrit.xc15_14.qb)=0.05
.ic v(xdut.xarray.xcrit.xc15_15.q)=0.05 v(xdut.xarray.xcrit.xc15_15.qb)=0
.ic v(xdut.xarray.xcrit.xc0_15.q)=0.05 v(xdut.xarray.xcrit.xc0_15.qb)=0
.ic v(xdut.xarray.xcrit.xc1_15.q)=0.05 v(xdut.xarray.xcrit.xc1_15.qb)=0
.ic v(xdut.xarray.xcrit.xc2_15.q)=0.05 v(xdut.xarray.xcrit.xc2_15.qb)=0
.ic v(xdut.xarray.xcrit.xc3_15.q)=0.05 v(xdut.xarray.xcrit.xc3_15.qb)=0
.ic v(xdut.xarray.xcrit.xc4_15.q)=0.05 v(xdut.xarray.xcrit.xc4_15.qb)=0
.ic v(xdut.xarray.xcrit.xc5_15.q)=0.05 v(xdut.xarray.xcrit.xc5_15.qb)=0
.ic v(xdut.xarray.xcrit.xc6_15.q)=0.05 v(xdut.xarray.xcrit.xc6_15.qb)=0
.ic v(xdut.xarray.xcrit.xc7_15.q)=0.05 v(xdut.xarray.xcrit.xc7_15.qb)=0
.ic v(xdut.xarray.xcrit.xc8_15.q)=0.05 v(xdut.xarray.xcrit.xc8_15.qb)=0
.ic v(xdut.xarray.xcrit.xc9_15.q)=0.05 v(xdut.xarray.xcrit.xc9_15.qb)=0
.ic v(xdut.xarray.xcrit.xc10_15.q)=0.05 v(xdut.xarray.xcrit.xc10_15.qb)=0
.ic v(xdut.xarray.xcrit.xc11_15.q)=0.05 v(xdut.xarray.xcrit.xc11_15.qb)=0
.ic v(xdut.xarray.xcrit.xc12_15.q)=0.05 v(xdut.xarray.xcrit.xc12_15.qb)=0
.ic v(xdut.xarray.xcrit.xc13_15.q)=0.05 v(xdut.xarray.xcrit.xc13_15.qb)=0
.ic v(xdut.xarray.xcrit.xc14_15.q)=0.05 v(xdut.xarray.xcrit.xc14_15.qb)=0

.save v(clk) v(cal_done) v(cal_err) v(code3) v(code2) v(code1) v(code0) v(vdd_wl) v(xdut.wl15) i(vvdd) v(level)
.save v(xdut.rd0) v(xdut.rd1) v(xdut.rd2) v(xdut.rd3) v(xdut.rd4) v(xdut.rd5) v(xdut.rd6) v(xdut.rd7)
.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.save v(xdut.xarray.xcrit.xc15_0.q) v(xdut.xarray.xcrit.xc15_1.q) v(xdut.xarray.xcrit.xc15_2.q) v(xdut.xarray.xcrit.xc15_3.q)
.save v(xdut.xarray.xcrit.xc15_4.q) v(xdut.xarray.xcrit.xc15_5.q) v(xdut.xarray.xcrit.xc15_6.q) v(xdut.xarray.xcrit.xc15_7.q)
.save v(xdut.xarray.xcrit.xc15_8.q) v(xdut.xarray.xcrit.xc15_9.q) v(xdut.xarray.xcrit.xc15_10.q) v(xdut.xarray.xcrit.xc15_11.q)
.save v(xdut.xarray.xcrit.xc15_12.q) v(xdut.xarray.xcrit.xc15_13.q) v(xdut.xarray.xcrit.xc15_14.q) v(xdut.xarray.xcrit.xc15_15.q)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* cycle grid
let tcyc = 10n
let tr0 = 1000.05n
let tramp = 100n

* release reset 1 us after the ramp, on a falling clock edge
let trst = tramp + 1u + 5.05n
stop when time > $&trst
tran 50p 40u 0 1n
let last = length(time) - 1
let vddv = v(level)[last]
let vhalf = vddv / 2
echo MACRO vdd $&vddv
alter vrst dc = $&vddv

* wait for CAL_DONE in chunks of ten cycles
let n = floor((trst - tr0) / tcyc) + 1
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
  let rail = v(vdd_wl)[last]
  let c3 = v(code3)[last]
  let c2 = v(code2)[last]
  let c1 = v(code1)[last]
  let c0 = v(code0)[last]
  echo WAIT $&n $&cd $&rail $&c3 $&c2 $&c1 $&c0
  let chunks = chunks + 1
  if cd > vhalf
    let done = 1
    break
  end
end
let tn = time[last]
echo CALDONE $&done $&tn
let n = n + 1

* per-cell vectors: word of each column, P of row 15, bit high
let colword = vector(16) - 2 * floor(vector(16) / 2)
let pbit = 1 - colword
let qnow = vector(16) * 0
let fails = vector(16) * 0

* op list: kind 0 idle, 1 write, 2 read, 3 force the rail to ov, 4 start forcing, 5 sweep write
let ok = vector(64) * 0
let ow = vector(64) * 0
let od = vector(64) * 0
let ov = vector(64) * 0

* user test, alternating write and read of P and ~P over row 15, twice
let nops = 17
let ok[0] = 1
let ok[1] = 2
let ok[2] = 1
let ok[3] = 2
let ok[4] = 1
let ok[5] = 2
let ok[6] = 1
let ok[7] = 2
let ow[1] = 0
let ow[2] = 1
let ow[3] = 1
let ow[4] = 0
let ow[5] = 0
let ow[6] = 1
let ow[7] = 1
let od[0] = 1
let od[1] = 1
let od[2] = 0
let od[3] = 0
let od[4] = 0
let od[5] = 0
let od[6] = 1
let od[7] = 1
let i = 0
while i < 8
  let j = i + 8
  let ok[j] = ok[i]
  let ow[j] = ow[i]
  let od[j] = od[i]
  let i = i + 1
end
let ok[16] = 0
let stage = 0
let vlockest = 0.975
let prevkind = 0
let prevword = 0
let prevdata = 0
let railoffset = 0.02

* stages: 0 user test, 1 start forcing, 2 onwards sweep levels
let lev = 0.975
let mode = 0
let lastpass = 2
let after = 0
let holdp = 0
let nlev = 0
let vfloor = 0.575
let sweeping = 1

while sweeping = 1
  let i = 0
  let railfirst = 0
  let fails = vector(16) * 0
  while i < nops
    let kind = ok[i]

    * set the port on the falling edge before the op's rising edge
    let tfall = tr0 + n * tcyc - 4.8n
    delete all
    stop when time > $&tfall
    resume
    let vwe = 0
    let ven = 0
    let va = ow[i] * vddv
    let vd = od[i] * vddv
    if kind = 1
      let vwe = vddv
      let ven = vddv
    end
    if kind = 5
      let vwe = vddv
      let ven = vddv
    end
    if kind = 2
      let ven = vddv
    end
    alter vwe dc = $&vwe
    alter ven dc = $&ven
    alter vaddr0 dc = $&va
    alter vdin dc = $&vd
    if kind = 3
      let vf = ov[i] + railoffset
      alter vforce dc = $&vf
    end
    if kind = 4
      let last = length(time) - 1
      let vf = v(vdd_wl)[last]
      alter vforce dc = $&vf
      alter rforce = 1k
      alter vext dc = $&vddv
    end

    * sample on the rising edge, just before the word-line pulse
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
    if kind = 5
      if railfirst = 0
        let railfirst = rail
      end
    end
    if kind = 1
      if stage = 0
        let vlockest = rail
      end
    end

    * judge the previous sweep write on the storage nodes
    let qnow[0] = v(xdut.xarray.xcrit.xc15_0.q)[last]
    let qnow[1] = v(xdut.xarray.xcrit.xc15_1.q)[last]
    let qnow[2] = v(xdut.xarray.xcrit.xc15_2.q)[last]
    let qnow[3] = v(xdut.xarray.xcrit.xc15_3.q)[last]
    let qnow[4] = v(xdut.xarray.xcrit.xc15_4.q)[last]
    let qnow[5] = v(xdut.xarray.xcrit.xc15_5.q)[last]
    let qnow[6] = v(xdut.xarray.xcrit.xc15_6.q)[last]
    let qnow[7] = v(xdut.xarray.xcrit.xc15_7.q)[last]
    let qnow[8] = v(xdut.xarray.xcrit.xc15_8.q)[last]
    let qnow[9] = v(xdut.xarray.xcrit.xc15_9.q)[last]
    let qnow[10] = v(xdut.xarray.xcrit.xc15_10.q)[last]
    let qnow[11] = v(xdut.xarray.xcrit.xc15_11.q)[last]
    let qnow[12] = v(xdut.xarray.xcrit.xc15_12.q)[last]
    let qnow[13] = v(xdut.xarray.xcrit.xc15_13.q)[last]
    let qnow[14] = v(xdut.xarray.xcrit.xc15_14.q)[last]
    let qnow[15] = v(xdut.xarray.xcrit.xc15_15.q)[last]
    if prevkind = 5
      let hi = qnow gt vhalf
      let sel = colword eq prevword
      let fails = fails + sel * abs(hi - prevdata)
    end
    let prevkind = kind
    let prevword = ow[i]
    let prevdata = od[i]
    let n = n + 1
    let i = i + 1
  end

  * keep the user-test waveforms for the post script
  if stage = 0
    wrdata macro_wave.txt v(clk) v(cal_done) v(cal_err) v(code3) v(code2) v(code1) v(code0) v(vdd_wl) v(xdut.wl15) i(vvdd) v(xdut.rd0) v(xdut.rd1) v(xdut.rd2) v(xdut.rd3) v(xdut.rd4) v(xdut.rd5) v(xdut.rd6) v(xdut.rd7)
  end

  * judge a sweep level and choose the next
  if stage > 1
    let failany = 0
    if mean(fails) > 0
      let failany = 1
    end
    let hi = qnow gt vhalf
    let holdp = 1
    if mean(abs(hi - pbit)) > 0
      let holdp = 0
    end
    echo LEVEL $&nlev $&lev $&railfirst $&fails
    let nlev = nlev + 1
    if mode = 0
      if failany = 0
        let lastpass = lev
        let lev = lev - 0.025

        * take 50 mV steps while the level stays two codes above the locked level
        if lev - 0.025 > vlockest + 0.045
          let lev = lev - 0.025
        end
      else
        let mode = 1
        let lev = lastpass - 0.0025
        if lastpass > 1
          let sweeping = 0
        end
      end
    else
      if mode = 1
        let lev = lev - 0.0025
        if failany = 1
          let mode = 2
        end
      else
        let after = after + 1
        let lev = lev - 0.0025
        if after > 3
          let sweeping = 0
        end
      end
    end
    if lev < vfloor
      let sweeping = 0
    end
    if nlev > 44
      let sweeping = 0
    end
    let railoffset = vf - railfirst
  end

  * build the next op list
  if done = 0
    let sweeping = 0
  end
  let stage = stage + 1
  let nops = 0
  if stage = 1
    let ok[0] = 4
    let ok[1] = 0
    let nops = 2
  end
  if stage > 1
    if holdp = 0
      let ok[nops] = 3
      let ov[nops] = 0.975
      let nops = nops + 1
      let ok[nops] = 0
      let nops = nops + 1
      let ok[nops] = 0
      let nops = nops + 1
      let ok[nops] = 0
      let nops = nops + 1
      let ok[nops] = 0
      let nops = nops + 1
      let ok[nops] = 1
      let ow[nops] = 0
      let od[nops] = 1
      let nops = nops + 1
      let ok[nops] = 1
      let ow[nops] = 1
      let od[nops] = 0
      let nops = nops + 1
    end
    let ok[nops] = 3
    let ov[nops] = lev
    let nops = nops + 1
    let wait = 4
    if holdp = 0
      let wait = 7
    end
    if mode > 0
      if holdp = 1
        let wait = 2
      end
    end
    let k = 0
    while k < wait
      let ok[nops] = 0
      let nops = nops + 1
      let k = k + 1
    end
    let k = 0
    while k < 8
      let ok[nops] = 5
      let ow[nops] = k - 2 * floor(k / 2)
      let od[nops] = 1 - ow[nops]
      if k - 4 * floor(k / 4) < 2
        let od[nops] = ow[nops]
      end
      let nops = nops + 1
      let k = k + 1
    end
    let ok[nops] = 0
    let nops = nops + 1
  end
end
echo SWEEPEND $&nlev
rusage time
.endc
.end
