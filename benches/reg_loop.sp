* VDD_WL regulator loop gain
.include cells/vddwl_reg.spice

.param code=15
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

* supply and reference
vsupply supply 0 {vdd}
rsupply supply vdd 1
vreference reference 0 {vref}
xrref reference vref 0 rppd w=1u l=3.62u

* code and ext_wl through the input buffers
vcode0 code0_in 0 {bit0*vdd}
vcode1 code1_in 0 {bit1*vdd}
vcode2 code2_in 0 {bit2*vdd}
vcode3 code3_in 0 {bit3*vdd}
vext ext_in 0 0
xbuf0 code0_in code0 vdd 0 io_buf
xbuf1 code1_in code1 vdd 0 io_buf
xbuf2 code2_in code2 vdd 0 io_buf
xbuf3 code3_in code3 vdd 0 io_buf
xbufext ext_in ext_wl vdd 0 io_buf

* regulator with the loop opened at the OTA gate
* The 1 MH inductor closes the loop at DC and opens it above 1 Hz, the 1 F capacitor injects.
xreg vddwl vref code3 code2 code1 code0 ext_wl vdd 0 vddwl_reg loopbreak=1
lbreak xreg.fb xreg.gate 1e6
cinject inject xreg.gate 1
vinject inject 0 dc 0 ac 1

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
save vddwl xreg.fb xreg.gate xreg.pgate @n.xreg.xota.xload.nsg13_lv_nmos[vdss]

* run one AC analysis for each code
let k = 0
while k < 16
  alterparam code = $&k
  reset
  set kk = "$&k"

  * report the pass gate and the OTA load's saturation margin at the ends of the range
  if (k eq 0) or (k eq 15)
    op
    let pgate_mv = v(xreg.pgate)*1e3
    let margin_mv = (v(xreg.pgate) - @n.xreg.xota.xload.nsg13_lv_nmos[vdss])*1e3
    echo "loop_pgate_code{$kk}_mv = $&pgate_mv"
    echo "loop_load_margin_code{$kk}_mv = $&margin_mv"
  end

  ac dec 40 100 1g
  wrdata loop_code{$kk}.txt real(v(xreg.fb)) imag(v(xreg.fb)) real(v(xreg.gate)) imag(v(xreg.gate))
  echo "reg_loop: code $&k written"
  let k = k + 1
end
.endc
.end
