moswlvm array standby leakage, word lines low, bit lines precharged
.include cells/sram_array.spice
.include benches/leakage_state.spice
.option method=gear

* supplies: cells, precharge and word-line drivers apart
vcell vcells 0 dc {vdd}
rcell vcells vcell 0.5
vpre vpres 0 dc {vdd}
rpre vpres vpre 0.5
vwl vwls 0 dc 0.975
rwl vwls vddwl 1k
vlogic vlogic 0 dc {vdd}

* precharge on and every word-line driver off, as in standby
vpren pren_s 0 dc 0
rpren pren_s pre_n 1k
xarray bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vcell 0 sram_array
xpre0 bl0 blb0 pre_n vpre precharge
xpre1 bl1 blb1 pre_n vpre precharge
xpre2 bl2 blb2 pre_n vpre precharge
xpre3 bl3 blb3 pre_n vpre precharge
xpre4 bl4 blb4 pre_n vpre precharge
xpre5 bl5 blb5 pre_n vpre precharge
xpre6 bl6 blb6 pre_n vpre precharge
xpre7 bl7 blb7 pre_n vpre precharge
xpre8 bl8 blb8 pre_n vpre precharge
xpre9 bl9 blb9 pre_n vpre precharge
xpre10 bl10 blb10 pre_n vpre precharge
xpre11 bl11 blb11 pre_n vpre precharge
xpre12 bl12 blb12 pre_n vpre precharge
xpre13 bl13 blb13 pre_n vpre precharge
xpre14 bl14 blb14 pre_n vpre precharge
xpre15 bl15 blb15 pre_n vpre precharge
xwl0 vlogic wl0 vddwl 0 wl_driver
xwl1 vlogic wl1 vddwl 0 wl_driver
xwl2 vlogic wl2 vddwl 0 wl_driver
xwl3 vlogic wl3 vddwl 0 wl_driver
xwl4 vlogic wl4 vddwl 0 wl_driver
xwl5 vlogic wl5 vddwl 0 wl_driver
xwl6 vlogic wl6 vddwl 0 wl_driver
xwl7 vlogic wl7 vddwl 0 wl_driver
xwl8 vlogic wl8 vddwl 0 wl_driver
xwl9 vlogic wl9 vddwl 0 wl_driver
xwl10 vlogic wl10 vddwl 0 wl_driver
xwl11 vlogic wl11 vddwl 0 wl_driver
xwl12 vlogic wl12 vddwl 0 wl_driver
xwl13 vlogic wl13 vddwl 0 wl_driver
xwl14 vlogic wl14 vddwl 0 wl_driver
xwl15 vlogic wl15 vddwl 0 wl_driver
.ic v(bl0)={vdd} v(blb0)={vdd} v(bl1)={vdd} v(blb1)={vdd} v(bl2)={vdd} v(blb2)={vdd} v(bl3)={vdd} v(blb3)={vdd}
.ic v(bl4)={vdd} v(blb4)={vdd} v(bl5)={vdd} v(blb5)={vdd} v(bl6)={vdd} v(blb6)={vdd} v(bl7)={vdd} v(blb7)={vdd}
.ic v(bl8)={vdd} v(blb8)={vdd} v(bl9)={vdd} v(blb9)={vdd} v(bl10)={vdd} v(blb10)={vdd} v(bl11)={vdd} v(blb11)={vdd}
.ic v(bl12)={vdd} v(blb12)={vdd} v(bl13)={vdd} v(blb13)={vdd} v(bl14)={vdd} v(blb14)={vdd} v(bl15)={vdd} v(blb15)={vdd}

.save i(vcell) i(vpre)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 40n
wrdata leakage_wave.txt i(vcell) i(vpre)
.endc
.end
