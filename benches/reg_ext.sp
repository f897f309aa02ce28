* VDD_WL regulator switched off by EXT_WL, with VDD_WL supplied from its pin
.include cells/vddwl_reg.spice
.option method=gear reltol=1e-4

* supplies: VDD, and the user's word-line supply on the VDD_WL pin through 100 Ohm
vsupply supply 0 {vdd}
rsupply supply vdd 1
vpin pins 0 0.8
rpin pins vddwl 100
vreference reference 0 {vref}
xrref reference vref 0 rppd w=1u l=3.62u

* EXT_WL high and code 15, through the input buffers
vext ext_in 0 {vdd}
xbuf0 vdd code0 vdd 0 io_buf
xbuf1 vdd code1 vdd 0 io_buf
xbuf2 vdd code2 vdd 0 io_buf
xbuf3 vdd code3 vdd 0 io_buf
xbufext ext_in ext_wl vdd 0 io_buf

* regulator
xreg vddwl vref code3 code2 code1 code0 ext_wl vdd 0 vddwl_reg

* seventeen word-line drivers, inputs high so that every word line is low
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
save vddwl i(vsupply) i(vpin) xreg.pgate xreg.foot xreg.nbias xreg.pbias

* a short transient from the operating point, the currents averaged over its last microsecond
tran 1n 3u 0 10n
meas tran isupply avg i(vsupply) from=2u to=3u
meas tran ipin avg i(vpin) from=2u to=3u
meas tran pgate find v(xreg.pgate) at=3u
meas tran nbias find v(xreg.nbias) at=3u
meas tran pin find v(vddwl) at=3u
let i_vdd_ua = -isupply*1e6
let i_pin_ua = -ipin*1e6
let pass_gate_mv = pgate*1e3
let bleed_gate_mv = nbias*1e3
let vddwl_mv = pin*1e3
echo "i_vdd_ua = $&i_vdd_ua"
echo "i_pin_ua = $&i_pin_ua"
echo "pass_gate_mv = $&pass_gate_mv"
echo "bleed_gate_mv = $&bleed_gate_mv"
echo "vddwl_mv = $&vddwl_mv"
.endc
.end
