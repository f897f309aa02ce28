* wl_driver
.subckt wl_driver wlb wl vddwl vss
xn wl wlb vss vss sg13_lv_nmos w=1.00u l=0.13u            ; pulls the word line low fast, ends the read pulse right after SAE
xp wl wlb vddwl vddwl sg13_lv_pmos w=6.00u l=0.13u ng=4   ; source and well on VDD_WL, four times the first cut for 0.6 V of drive into about 23 fF
.ends wl_driver
