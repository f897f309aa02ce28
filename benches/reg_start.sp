* VDD_WL regulator start-up
.include cells/vddwl_reg.spice
.option method=gear reltol=1e-4

* supply ramp, 0 to VDD from 100 ns to 300 ns through the source resistance
vsupply supply 0 pwl(0 0 100n 0 300n {vdd})
rsupply supply vdd 1
vreference reference 0 {vref}
xrref reference vref 0 rppd w=1u l=3.62u

* codes held at 15, ext_wl low, through the input buffers
* The buffer inputs sit on the ramping supply, as reset logic does.
vext ext_in 0 0
xbuf0 vdd code0 vdd 0 io_buf
xbuf1 vdd code1 vdd 0 io_buf
xbuf2 vdd code2 vdd 0 io_buf
xbuf3 vdd code3 vdd 0 io_buf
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
save vddwl supply xreg.nbias xreg.pbias

* ramp the supply, then write VDD_WL, the supply and the bias nodes
tran 0.2n 2.3u 0 2n
wrdata start_wave.txt v(vddwl) v(supply) v(xreg.nbias) v(xreg.pbias)
.endc
.end
