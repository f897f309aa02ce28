moswlvm array standby leakage, word lines low, bit lines precharged
.include cells/sram_array.spice
.include benches/leakage_state.spice
.option method=gear

* supplies: array with its precharge row
varray varrays 0 dc {vdd}
rarray varrays varray 0.5
vground vss 0 dc 0

* precharge on, as in standby
vpren pren_s 0 dc 0
rpren pren_s pre_n 1k
xarray bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n varray vss sram_array
* word lines held low through the off drivers' pull-down, about 1 kOhm
rwl0 wl0 0 1k
rwl1 wl1 0 1k
rwl2 wl2 0 1k
rwl3 wl3 0 1k
rwl4 wl4 0 1k
rwl5 wl5 0 1k
rwl6 wl6 0 1k
rwl7 wl7 0 1k
rwl8 wl8 0 1k
rwl9 wl9 0 1k
rwl10 wl10 0 1k
rwl11 wl11 0 1k
rwl12 wl12 0 1k
rwl13 wl13 0 1k
rwl14 wl14 0 1k
rwl15 wl15 0 1k
.ic v(bl0)={vdd} v(blb0)={vdd} v(bl1)={vdd} v(blb1)={vdd} v(bl2)={vdd} v(blb2)={vdd} v(bl3)={vdd} v(blb3)={vdd}
.ic v(bl4)={vdd} v(blb4)={vdd} v(bl5)={vdd} v(blb5)={vdd} v(bl6)={vdd} v(blb6)={vdd} v(bl7)={vdd} v(blb7)={vdd}
.ic v(bl8)={vdd} v(blb8)={vdd} v(bl9)={vdd} v(blb9)={vdd} v(bl10)={vdd} v(blb10)={vdd} v(bl11)={vdd} v(blb11)={vdd}
.ic v(bl12)={vdd} v(blb12)={vdd} v(bl13)={vdd} v(blb13)={vdd} v(bl14)={vdd} v(blb14)={vdd} v(bl15)={vdd} v(blb15)={vdd}

.save i(varray) i(vground)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 40n
wrdata leakage_wave.txt i(varray) i(vground)
.endc
.end
