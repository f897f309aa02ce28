* wl_driver
.subckt wl_driver wlb wl vddwl vss
xn wl wlb vss vss sg13_lv_nmos w=0.60u l=0.13u        ; pulls the word line low fast, ends the read pulse right after SAE
xp wl wlb vddwl vddwl sg13_lv_pmos w=1.50u l=0.13u    ; source and well on VDD_WL, charges about 30 fF in 0.2 ns at 0.6 V
.ends wl_driver
