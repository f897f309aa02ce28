* sram_cell
.subckt sram_cell bl blb wl vdd vss
xpgl bl wl q vss sg13_lv_nmos w=0.15u l=0.13u     ; minimum pass gate, sets write strength and read current
xpgr blb wl qb vss sg13_lv_nmos w=0.15u l=0.13u   ; mirror of xpgl
xpdl q qb vss vss sg13_lv_nmos w=0.30u l=0.13u    ; twice the pass gate, cell ratio 2 for read stability
xpdr qb q vss vss sg13_lv_nmos w=0.30u l=0.13u    ; mirror of xpdl
xpul q qb vdd vdd sg13_lv_pmos w=0.15u l=0.30u    ; long weak pull-up, puts the tt write threshold near 0.70 V
xpur qb q vdd vdd sg13_lv_pmos w=0.15u l=0.30u    ; mirror of xpul
.ends sram_cell
