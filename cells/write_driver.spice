* write_driver
.subckt write_driver dl dlb din we_p vdd vss
xinv_n din_n din vss vss sg13_lv_nmos w=0.30u l=0.13u   ; data inverter, light load
xinv_p din_n din vdd vdd sg13_lv_pmos w=0.60u l=0.13u   ; twice the NMOS for a balanced edge

* pull-down stacks, dl low writes 0 and dlb low writes 1
xdl_d dl din_n mid_l vss sg13_lv_nmos w=1.60u l=0.13u       ; stack of two in series with the mux NMOS, sized for 0.5 ns at ss_cold
xdl_e mid_l we_p vss vss sg13_lv_nmos w=1.60u l=0.13u       ; write pulse enable, same width as the data device
xdlb_d dlb din mid_r vss sg13_lv_nmos w=1.60u l=0.13u       ; mirror of xdl_d
xdlb_e mid_r we_p vss vss sg13_lv_nmos w=1.60u l=0.13u      ; mirror of xdl_e

* cross-coupled hold of the high line
xhl dl dlb vdd vdd sg13_lv_pmos w=0.30u l=0.13u         ; keeps the undriven line at VDD, weak against the pull-down
xhr dlb dl vdd vdd sg13_lv_pmos w=0.30u l=0.13u         ; mirror of xhl
.ends write_driver
