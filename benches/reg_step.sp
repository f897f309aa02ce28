* VDD_WL regulator code steps
.include cells/vddwl_reg.spice
.option method=gear reltol=1e-4

* supply and reference
vsupply supply 0 {vdd}
rsupply supply vdd 1
vreference reference 0 {vref}
xrref reference vref 0 rppd w=1u l=3.62u

* code sequence from 1 us on
* Codes 0 to 15 one step at a time, 15 to 0, 0 to 15, and 15 down to 0 one step at a time. Each
* single step holds 600 ns, and each full-scale step holds 3 us, because the top codes creep for
* about 1 us and their longest hold gives the level that every step is settled against.
vcode0 code0_in 0 pwl(
+ 0n 0  1000n 0  1000.1n {vdd}  1600n {vdd}  1600.1n 0  2200n 0
+ 2200.1n {vdd}  2800n {vdd}  2800.1n 0  3400n 0  3400.1n {vdd}  4000n {vdd}
+ 4000.1n 0  4600n 0  4600.1n {vdd}  5200n {vdd}  5200.1n 0  5800n 0
+ 5800.1n {vdd}  6400n {vdd}  6400.1n 0  7000n 0  7000.1n {vdd}  7600n {vdd}
+ 7600.1n 0  8200n 0  8200.1n {vdd}  8800n {vdd}  8800.1n 0  9400n 0
+ 9400.1n {vdd}  10000n {vdd}  10000.1n 0  13000n 0  13000.1n {vdd}  16000n {vdd}
+ 16000.1n 0  16600n 0  16600.1n {vdd}  17200n {vdd}  17200.1n 0  17800n 0
+ 17800.1n {vdd}  18400n {vdd}  18400.1n 0  19000n 0  19000.1n {vdd}  19600n {vdd}
+ 19600.1n 0  20200n 0  20200.1n {vdd}  20800n {vdd}  20800.1n 0  21400n 0
+ 21400.1n {vdd}  22000n {vdd}  22000.1n 0  22600n 0  22600.1n {vdd}  23200n {vdd}
+ 23200.1n 0  23800n 0  23800.1n {vdd}  24400n {vdd}  24400.1n 0)
vcode1 code1_in 0 pwl(
+ 0n 0  1600n 0  1600.1n {vdd}  2800n {vdd}  2800.1n 0  4000n 0
+ 4000.1n {vdd}  5200n {vdd}  5200.1n 0  6400n 0  6400.1n {vdd}  7600n {vdd}
+ 7600.1n 0  8800n 0  8800.1n {vdd}  10000n {vdd}  10000.1n 0  13000n 0
+ 13000.1n {vdd}  16600n {vdd}  16600.1n 0  17800n 0  17800.1n {vdd}  19000n {vdd}
+ 19000.1n 0  20200n 0  20200.1n {vdd}  21400n {vdd}  21400.1n 0  22600n 0
+ 22600.1n {vdd}  23800n {vdd}  23800.1n 0)
vcode2 code2_in 0 pwl(
+ 0n 0  2800n 0  2800.1n {vdd}  5200n {vdd}  5200.1n 0  7600n 0
+ 7600.1n {vdd}  10000n {vdd}  10000.1n 0  13000n 0  13000.1n {vdd}  17800n {vdd}
+ 17800.1n 0  20200n 0  20200.1n {vdd}  22600n {vdd}  22600.1n 0)
vcode3 code3_in 0 pwl(
+ 0n 0  5200n 0  5200.1n {vdd}  10000n {vdd}  10000.1n 0  13000n 0
+ 13000.1n {vdd}  20200n {vdd}  20200.1n 0)
vext ext_in 0 0

* code and ext_wl through the input buffers
xbuf0 code0_in code0 vdd 0 io_buf
xbuf1 code1_in code1 vdd 0 io_buf
xbuf2 code2_in code2 vdd 0 io_buf
xbuf3 code3_in code3 vdd 0 io_buf
xbufext ext_in ext_wl vdd 0 io_buf

* regulator
xreg vddwl vref code3 code2 code1 code0 ext_wl vdd 0 vddwl_reg

* seventeen word-line drivers
xload1 vdd wl_xload1 vddwl 0 wl_driver
xload2 vdd wl_xload2 vddwl 0 wl_driver
xload3 vdd wl_xload3 vddwl 0 wl_driver
xload4 vdd wl_xload4 vddwl 0 wl_driver
xload5 vdd wl_xload5 vddwl 0 wl_driver
xload6 vdd wl_xload6 vddwl 0 wl_driver
xload7 vdd wl_xload7 vddwl 0 wl_driver
xload8 vdd wl_xload8 vddwl 0 wl_driver
xload9 vdd wl_xload9 vddwl 0 wl_driver
xload10 vdd wl_xload10 vddwl 0 wl_driver
xload11 vdd wl_xload11 vddwl 0 wl_driver
xload12 vdd wl_xload12 vddwl 0 wl_driver
xload13 vdd wl_xload13 vddwl 0 wl_driver
xload14 vdd wl_xload14 vddwl 0 wl_driver
xload15 vdd wl_xload15 vddwl 0 wl_driver
xload16 vdd wl_xload16 vddwl 0 wl_driver
xload17 vdd wl_xload17 vddwl 0 wl_driver

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vddwl code0 code1 code2 code3 supply i(vsupply) xreg.pgate xreg.xota.mirror xreg.xota.tail
save @n.xreg.xota.xload.nsg13_lv_nmos[vdss] @n.xreg.xota.xminus.nsg13_lv_pmos[vdss]
save @n.xreg.xbleed.nsg13_lv_nmos[ids] @n.xreg.xota.xtail.nsg13_lv_pmos[ids]

* run the sequence and write it for the post script
tran 0.2n 25u 0 2n
wrdata step_wave.txt v(vddwl) v(code0) v(code1) v(code2) v(code3)

* report the pass gate, the OTA load's saturation margin and the bias at the ends of the long holds
* The margin is the load's drain voltage (the pass gate) less the saturation voltage that the
* device model reports, so a negative margin means the load runs in triode. The output PMOS of the
* pair gets the same figure, which shows where the pass gate leaves the top of the OTA's range.
meas tran pgate0 find v(xreg.pgate) at=12.99u
meas tran pgate15 find v(xreg.pgate) at=15.99u
meas tran balance0 find v(xreg.xota.mirror) at=12.99u
meas tran balance15 find v(xreg.xota.mirror) at=15.99u
meas tran vdsat0 find @n.xreg.xota.xload.nsg13_lv_nmos[vdss] at=12.99u
meas tran vdsat15 find @n.xreg.xota.xload.nsg13_lv_nmos[vdss] at=15.99u
meas tran tail0 find v(xreg.xota.tail) at=12.99u
meas tran tail15 find v(xreg.xota.tail) at=15.99u
meas tran psat0 find @n.xreg.xota.xminus.nsg13_lv_pmos[vdss] at=12.99u
meas tran psat15 find @n.xreg.xota.xminus.nsg13_lv_pmos[vdss] at=15.99u
meas tran ibleed0 find @n.xreg.xbleed.nsg13_lv_nmos[ids] at=12.99u
meas tran ibleed15 find @n.xreg.xbleed.nsg13_lv_nmos[ids] at=15.99u
meas tran itail0 find @n.xreg.xota.xtail.nsg13_lv_pmos[ids] at=12.99u
let pgate_code0_mv = pgate0*1e3
let pgate_code15_mv = pgate15*1e3
let pgate_from_balance_code0_mv = (pgate0 - balance0)*1e3
let pgate_from_balance_code15_mv = (pgate15 - balance15)*1e3
let load_margin_code0_mv = (pgate0 - vdsat0)*1e3
let load_margin_code15_mv = (pgate15 - vdsat15)*1e3
let pair_margin_code0_mv = (tail0 - pgate0 - abs(psat0))*1e3
let pair_margin_code15_mv = (tail15 - pgate15 - abs(psat15))*1e3
let bleed_code0_ua = ibleed0*1e6
let bleed_code15_ua = ibleed15*1e6
let tail_ua = abs(itail0)*1e6
echo "pgate_code0_mv = $&pgate_code0_mv"
echo "pgate_code15_mv = $&pgate_code15_mv"
echo "pgate_from_balance_code0_mv = $&pgate_from_balance_code0_mv"
echo "pgate_from_balance_code15_mv = $&pgate_from_balance_code15_mv"
echo "load_margin_code0_mv = $&load_margin_code0_mv"
echo "load_margin_code15_mv = $&load_margin_code15_mv"
echo "pair_margin_code0_mv = $&pair_margin_code0_mv"
echo "pair_margin_code15_mv = $&pair_margin_code15_mv"
echo "bleed_code0_ua = $&bleed_code0_ua"
echo "bleed_code15_ua = $&bleed_code15_ua"
echo "tail_ua = $&tail_ua"

* report the supply current at code 15, for power
meas tran i_supply avg i(vsupply) from=15.9u to=16.0u
meas tran v_supply avg v(supply) from=15.9u to=16.0u
let p_uw = -i_supply*v_supply*1e6
echo "p_code15_uw = $&p_uw"
.endc
.end
