moswlvm model bench: write thresholds through one column pair of the macro's write path
* model/model_bench.py fills the marked fields and the cell lines, then runs this deck.
.include @@HEADER@@
.include @@NETLIST@@

* Step control as in the macro bench, but with gmin stepping left on
* Source stepping alone failed the operating point of the fit at ss_cold, sample 2.
.option method=gear xtrtol=7 itl4=100 rshunt=1e12 chgtol=1e-14

* supplies
vvdd vdds 0 dc {vdd}
rvdd vdds vdd 0.5
xcvdd vdd 0 cap_cmim w=20u l=20u           ; 0.6 pF of supply decoupling, without which runs stopped on node vdd

* VDD_WL, a stepped source behind 100 Ohm into the macro's 10 pF
* The rail's 1 ns time constant settles a step in the 8 ns between a judgement and the next write.
* The level steps through 1 kOhm and 100 fF, buffered, so each change has a 0.2 ns edge.
vwl wlset 0 dc {vdd}
rwlset wlset wlf 1k
cwlset wlf 0 100f
ewl wls 0 wlf 0 1
rwl wls vdd_wl 100
xcout0 vdd_wl 0 cap_cmim w=40.8u l=40.8u      ; the regulator's output capacitor, four of 2.5 pF
xcout1 vdd_wl 0 cap_cmim w=40.8u l=40.8u      ; as xcout0
xcout2 vdd_wl 0 cap_cmim w=40.8u l=40.8u      ; as xcout0
xcout3 vdd_wl 0 cap_cmim w=40.8u l=40.8u      ; as xcout0

* clock, the macro's 4.9 ns high phase in a 20 ns cycle, first rising edge at 20.05 ns
* The long low phase settles the rail between trials at little cost, because nothing switches in it.
* Every corner is written out by the model bench (scripts/gen_clock.py), as in the macro bench.
@@CLOCK@@
rclk clks clk 50

* breakpoints at the two instants of a cycle when the control section alters sources
* An alter lands on a large time step otherwise, and a cell can then settle in its other state
* with its word line low (doc/design_notes.md, Model bench).
@@BREAKS@@
rbrk brk 0 1meg
xib_clk clk clk_b vdd 0 io_buf

* controller outputs as latched levels, set by the control section 1 ns before a rising edge
* 1 kOhm into 50 fF gives the 110 ps edges of the controller's bridge, then the macro's output buffer.
* The port latches are left out: a level set while they are open and held through the access is
* what they pass on, so only their load on the timing block's latch enable is kept.
vacc accs 0 dc 0
racc accs acc_c 1k
cacc acc_c 0 50f
xob_acc acc_c acc_i vdd 0 io_buf
vwr wrs 0 dc 0
rwr wrs wr_c 1k
cwr wr_c 0 50f
xob_wr wr_c wr_i vdd 0 io_buf
vcol cols 0 dc 0
rcol cols col_c 1k
ccol col_c 0 50f
xob_col col_c col_i vdd 0 io_buf
vwd wds 0 dc 0
rwd wds wd_c 1k
cwd wd_c 0 50f
xob_wd wd_c wd_i vdd 0 io_buf
vrow0 row0s 0 dc 0
rrow0 row0s row0_c 1k
crow0 row0_c 0 50f
xob_row0 row0_c row0_i vdd 0 io_buf
vrow1 row1s 0 dc 0
rrow1 row1s row1_c 1k
crow1 row1_c 0 50f
xob_row1 row1_c row1_i vdd 0 io_buf
vrow2 row2s 0 dc 0
rrow2 row2s row2_c 1k
crow2 row2_c 0 50f
xob_row2 row2_c row2_i vdd 0 io_buf
vrow3 row3s 0 dc 0
rrow3 row3s row3_c 1k
crow3 row3_c 0 50f
xob_row3 row3_c row3_i vdd 0 io_buf

* step guard, part of the bench
* While an access is under way (acc high), an XSPICE oscillator that senses acc toggles a 1 kOhm
* dummy load every 100 ps, so every edge is a breakpoint and no step across a flip or an edge of
* the access is longer than about 50 ps. At 1 MHz with acc low it adds nothing to the idle phase.
aguard acc_c guardd guardosc
.model guardosc d_osc cntl_array=[-1 0.3 0.31 2] freq_array=[1e6 1e6 5e9 5e9] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p
aguarddac [guardd] [guard] guarddac
.model guarddac dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p
rguard guard 0 1k

* timing and row path
xtiming clk_b acc_i wr_i pre_n wlen we_p sae open open_n clk_n vdd_wl vdd 0 timing
xdec row3_i row2_i row1_i row0_i wlen wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 vdd 0 row_decoder
xwld0 wlb0 wl0 vdd_wl 0 wl_driver
xwld1 wlb1 wl1 vdd_wl 0 wl_driver
xwld2 wlb2 wl2 vdd_wl 0 wl_driver
xwld3 wlb3 wl3 vdd_wl 0 wl_driver
xwld4 wlb4 wl4 vdd_wl 0 wl_driver
xwld5 wlb5 wl5 vdd_wl 0 wl_driver
xwld6 wlb6 wl6 vdd_wl 0 wl_driver
xwld7 wlb7 wl7 vdd_wl 0 wl_driver
xwld8 wlb8 wl8 vdd_wl 0 wl_driver
xwld9 wlb9 wl9 vdd_wl 0 wl_driver
xwld10 wlb10 wl10 vdd_wl 0 wl_driver
xwld11 wlb11 wl11 vdd_wl 0 wl_driver
xwld12 wlb12 wl12 vdd_wl 0 wl_driver
xwld13 wlb13 wl13 vdd_wl 0 wl_driver
xwld14 wlb14 wl14 vdd_wl 0 wl_driver
xwld15 wlb15 wl15 vdd_wl 0 wl_driver

* the rest of each word line, the gates of 15 pass gates and 15 cells' wire as in sram_load
* sram_load cells with their bit lines tied to VDD stopped runs with too small a time step on vdd.
xwll0 0 wl0 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15   ; fifteen pass gates, one finger each
xcwl0 wl0 0 cparasitic c=15.39f                   ; 15 x 1.026 fF of extracted word line
xwll1 0 wl1 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15   ; fifteen pass gates, one finger each
xcwl1 wl1 0 cparasitic c=15.39f                   ; 15 x 1.026 fF of extracted word line
xwll2 0 wl2 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15   ; fifteen pass gates, one finger each
xcwl2 wl2 0 cparasitic c=15.39f                   ; 15 x 1.026 fF of extracted word line
xwll3 0 wl3 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15   ; fifteen pass gates, one finger each
xcwl3 wl3 0 cparasitic c=15.39f                   ; 15 x 1.026 fF of extracted word line
xwll4 0 wl4 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15   ; fifteen pass gates, one finger each
xcwl4 wl4 0 cparasitic c=15.39f                   ; 15 x 1.026 fF of extracted word line
xwll5 0 wl5 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15   ; fifteen pass gates, one finger each
xcwl5 wl5 0 cparasitic c=15.39f                   ; 15 x 1.026 fF of extracted word line
xwll6 0 wl6 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15   ; fifteen pass gates, one finger each
xcwl6 wl6 0 cparasitic c=15.39f                   ; 15 x 1.026 fF of extracted word line
xwll7 0 wl7 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15   ; fifteen pass gates, one finger each
xcwl7 wl7 0 cparasitic c=15.39f                   ; 15 x 1.026 fF of extracted word line
xwll8 0 wl8 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15   ; fifteen pass gates, one finger each
xcwl8 wl8 0 cparasitic c=15.39f                   ; 15 x 1.026 fF of extracted word line
xwll9 0 wl9 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15   ; fifteen pass gates, one finger each
xcwl9 wl9 0 cparasitic c=15.39f                   ; 15 x 1.026 fF of extracted word line
xwll10 0 wl10 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15   ; fifteen pass gates, one finger each
xcwl10 wl10 0 cparasitic c=15.39f                   ; 15 x 1.026 fF of extracted word line
xwll11 0 wl11 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15   ; fifteen pass gates, one finger each
xcwl11 wl11 0 cparasitic c=15.39f                   ; 15 x 1.026 fF of extracted word line
xwll12 0 wl12 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15   ; fifteen pass gates, one finger each
xcwl12 wl12 0 cparasitic c=15.39f                   ; 15 x 1.026 fF of extracted word line
xwll13 0 wl13 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15   ; fifteen pass gates, one finger each
xcwl13 wl13 0 cparasitic c=15.39f                   ; 15 x 1.026 fF of extracted word line
xwll14 0 wl14 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15   ; fifteen pass gates, one finger each
xcwl14 wl14 0 cparasitic c=15.39f                   ; 15 x 1.026 fF of extracted word line
xwll15 0 wl15 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15   ; fifteen pass gates, one finger each
xcwl15 wl15 0 cparasitic c=15.39f                   ; 15 x 1.026 fF of extracted word line

* column 0 of the pair, the cells under test
@@CELLS@@

* column 1 of the pair, sixteen cells that hold 0
xload1 bl1 blb1 0 vdd 0 sram_load cells=16

* precharge, column mux, write driver and read path of I/O bit 0
xpre0 bl0 blb0 pre_n vdd 0 precharge
xpre1 bl1 blb1 pre_n vdd 0 precharge
xmux0 bl0 blb0 bl1 blb1 col_i dl0 dlb0 vdd 0 colmux2
xwd0 dl0 dlb0 wd_i we_p vdd 0 write_driver
xsa0 dl0 dlb0 sae saq0 saqb0 vdd 0 sense_amp
xol0 saq0 saqb0 sae rd0 vdd 0 out_latch
xdo0 rd0 dout0 vdd 0 io_buf
cdout0 dout0 0 10f

* wire loads as in the top cell, plus the gates of the seven other I/O bits, fifteen precharge cells
* and the sixteen port latches
xcw_wlen wlen 0 cparasitic c=12f
xcw_pre_n pre_n 0 cparasitic c=48f          ; 8 fF of wire and about 40 fF of fifteen precharge cells' gates
xcw_sae sae 0 cparasitic c=50f              ; 15 fF of wire and about 35 fF of seven sense amplifiers and latches
xcw_we_p we_p 0 cparasitic c=45f            ; 15 fF of wire and about 30 fF of seven write drivers' enables
xcw_col_i col_i 0 cparasitic c=20f          ; 10 fF of wire and about 10 fF of seven mux inverters
xcw_open open 0 cparasitic c=30f            ; 20 fF of wire and about 10 fF of fifteen latches' gates
xcw_open_n open_n 0 cparasitic c=38f        ; 20 fF of wire and about 18 fF of fifteen latches' gates
xcw_clk_n clk_n 0 cparasitic c=11f          ; 10 fF of wire and about 1 fF of one latch's gates
xcw_dl0 dl0 0 cparasitic c=3f
xcw_dlb0 dlb0 0 cparasitic c=3f

@@IC@@

.save v(vdd_wl) v(sae) v(dl0) v(dlb0) v(wlen) v(we_p)
@@SAVES@@

.control
set num_threads=1
option numdgt=7

* cycle grid and settings
let tcyc = 20n
let tr0 = 20.05n
let vddv = @@VDD@@
let vhalf = vddv / 2
let ncell = @@NCELL@@
let follow = @@FOLLOW@@
let rows = vector(ncell)
let lo = vector(2 * ncell)
let hi = vector(2 * ncell)
let steps = vector(2 * ncell) * 0
let nstep = vector(ncell)
let qstate = vector(ncell) * 0 + 1
let qall = vector(16)
@@SETTINGS@@

* start from the operating point with the rail at the first level
let n = 0
let tset = tr0 - 1n - 1p
stop when time > $&tset
let level = (lo[0] + hi[0]) / 2
alter vwl dc = $&level
tran 50p 100u 0 5n
let errors = 0
let alive = 1

* bisect each cell's two write directions
* One trial a clock cycle: the access is set 1 ns before the rising edge and starts at it, the
* write is judged 7 ns after the falling edge, and the rail then has 8 time constants for the next
* level before the word line rises. Every trial writes the complement of what the cell holds, so a
* failed trial leaves the cell ready for the next trial in the same direction and no restoring
* write is needed.
let i = 0
while i < ncell * alive
  let r = rows[i]
  let busy = 1
  if follow = 1
    if i = 1
      let centre0 = (lo[0] + hi[0]) / 2
      let centre1 = (lo[1] + hi[1]) / 2
      let j = 2
      while j < 2 * ncell
        let lo[j] = lo[j] + centre0 * (1 - (j - 2 * floor(j / 2))) + centre1 * (j - 2 * floor(j / 2))
        let hi[j] = hi[j] + centre0 * (1 - (j - 2 * floor(j / 2))) + centre1 * (j - 2 * floor(j / 2))
        let j = j + 1
      end
    end
  end
  while busy * alive = 1
    let d = 1 - qstate[i]
    let k = 2 * i + d
    let restore = steps[k] ge nstep[i]
    let level = (lo[k] + hi[k]) / 2
    if restore = 1
      let level = vddv
    end
    if n > 0
      alter vwl dc = $&level
      let tset = tr0 + n * tcyc - 1n - 1p
      delete all
      stop when time > $&tset
      resume
    let alive = alive * (time[length(time) - 1] gt tset - 1p)
    end

    * the cell must still hold what the last judgement saw
    let last = length(time) - 1
@@QREAD@@
    if (qall[r] gt vhalf) ne qstate[i]
      let errors = errors + 1
      let alive = 0
      echo UPSET $&i $&n
    end

    * the write
    let b0 = (r - 2 * floor(r / 2)) * vddv
    let b1 = (floor(r / 2) - 2 * floor(r / 4)) * vddv
    let b2 = (floor(r / 4) - 2 * floor(r / 8)) * vddv
    let b3 = floor(r / 8) * vddv
    let vd = d * vddv
    alter vrow0 dc = $&b0
    alter vrow1 dc = $&b1
    alter vrow2 dc = $&b2
    alter vrow3 dc = $&b3
    alter vwd dc = $&vd
    alter vwr dc = $&vddv
    alter vacc dc = $&vddv

    * judge it on the storage node, then idle
    let tjudge = tr0 + n * tcyc + 12n - 1p
    delete all
    stop when time > $&tjudge
    resume
    let alive = alive * (time[length(time) - 1] gt tjudge - 1p)
    alter vwr dc = 0
    alter vacc dc = 0
    let n = n + 1
    let last = length(time) - 1
@@QREAD@@
    let qnew = qall[r] gt vhalf
    let flipped = qnew ne qstate[i]
    let qstate[i] = qnew
    if restore = 1
      if flipped = 0
        let errors = errors + 1
        let alive = 0
        echo RESTOREFAIL $&i $&level
      end
    else
      if flipped = 1
        let hi[k] = level
      else
        let lo[k] = level
      end
      let steps[k] = steps[k] + 1
    end
    if steps[2 * i] ge nstep[i]
      if steps[2 * i + 1] ge nstep[i]
        let busy = 0
      end
    end
  end
  let lo0 = lo[2 * i]
  let hi0 = hi[2 * i]
  let lo1 = lo[2 * i + 1]
  let hi1 = hi[2 * i + 1]
  echo THR $&i $&r $&lo0 $&hi0 $&lo1 $&hi1
  let i = i + 1
end

* read splits at SAE on row 0, for 0 and 1 stored, at each read level
* The value is written at full rail in one cycle and read at the level in the next.
let nread = @@NREAD@@
let levels = vector(nread + 1)
@@READLEVELS@@
let j = 0
while j < nread * alive
  let s = 0
  while s < 2
    alter vwl dc = $&vddv
    let tset = tr0 + n * tcyc - 1n - 1p
    delete all
    stop when time > $&tset
    resume
    let alive = alive * (time[length(time) - 1] gt tset - 1p)
    let vd = s * vddv
    alter vrow0 dc = 0
    alter vrow1 dc = 0
    alter vrow2 dc = 0
    alter vrow3 dc = 0
    alter vwd dc = $&vd
    alter vwr dc = $&vddv
    alter vacc dc = $&vddv
    let tjudge = tr0 + n * tcyc + 12n - 1p
    delete all
    stop when time > $&tjudge
    resume
    let alive = alive * (time[length(time) - 1] gt tjudge - 1p)
    alter vwr dc = 0
    alter vacc dc = 0
    let lev = levels[j]
    alter vwl dc = $&lev
    let n = n + 1

    * the read
    let tset = tr0 + n * tcyc - 1n - 1p
    delete all
    stop when time > $&tset
    resume
    let alive = alive * (time[length(time) - 1] gt tset - 1p)
    let tread = tr0 + n * tcyc
    alter vacc dc = $&vddv
    let tjudge = tr0 + n * tcyc + 12n - 1p
    delete all
    stop when time > $&tjudge
    resume
    let alive = alive * (time[length(time) - 1] gt tjudge - 1p)
    alter vacc dc = 0
    let n = n + 1
    let tsae = 0
    meas tran tsae when v(sae)=$&vhalf rise=1 td=$&tread
    meas tran vdl find v(dl0) at=$&tsae
    meas tran vdlb find v(dlb0) at=$&tsae
    let tsae_ok = tsae gt tread
    let split = vdl - vdlb
    echo SPLIT $&lev $&s $&tsae_ok $&split
    let s = s + 1
  end
  let j = j + 1
end
if alive = 0
  echo STOPPED the transient ended early or a restoring write failed
end
echo ERRORS $&errors
rusage time
.endc
.end
