* io_buf
.subckt io_buf a y vdd vss
xn1 mid a vss vss sg13_lv_nmos w=0.30u l=0.13u      ; small first stage, light load on the pin or bridge
xp1 mid a vdd vdd sg13_lv_pmos w=0.60u l=0.13u      ; twice the NMOS for a balanced edge
xn2 y mid vss vss sg13_lv_nmos w=0.90u l=0.13u      ; fan-out of three, drives up to about 30 fF
xp2 y mid vdd vdd sg13_lv_pmos w=1.80u l=0.13u      ; twice the NMOS for a balanced edge
.ends io_buf
