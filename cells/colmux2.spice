* colmux2
.subckt colmux2 bl0 blb0 bl1 blb1 col dl dlb vdd vss
xinv_n col_n col vss vss sg13_lv_nmos w=0.30u l=0.13u   ; local select inverter, drives four gates
xinv_p col_n col vdd vdd sg13_lv_pmos w=0.60u l=0.13u   ; twice the NMOS for a balanced edge

* column 2b, selected when col is low
xn0 bl0 col_n dl vss sg13_lv_nmos w=0.80u l=0.13u       ; carries the write pull-down, 10 % of VDD in 0.5 ns at ss_cold
xp0 bl0 col dl vdd sg13_lv_pmos w=0.40u l=0.13u         ; passes the high side near VDD for the sense amplifier
xn0b blb0 col_n dlb vss sg13_lv_nmos w=0.80u l=0.13u    ; mirror of xn0
xp0b blb0 col dlb vdd sg13_lv_pmos w=0.40u l=0.13u      ; mirror of xp0

* column 2b+1, selected when col is high
xn1 bl1 col dl vss sg13_lv_nmos w=0.80u l=0.13u         ; as xn0
xp1 bl1 col_n dl vdd sg13_lv_pmos w=0.40u l=0.13u       ; as xp0
xn1b blb1 col dlb vss sg13_lv_nmos w=0.80u l=0.13u      ; as xn0
xp1b blb1 col_n dlb vdd sg13_lv_pmos w=0.40u l=0.13u    ; as xp0
.ends colmux2
