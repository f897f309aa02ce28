* sram_load
* The storage ends are tied to the rails as a cell that holds 0. A column's unaccessed positions
* can share one instance with cells = N, the pass gates then drawn as N fingers of the cell's width.
.subckt sram_load bl blb wl vdd vss cells=1
xpgl bl wl vss vss sg13_lv_nmos w={0.15u*cells} l=0.13u ng={cells}    ; the cell's pass gate, one finger a position
xpgr blb wl vdd vss sg13_lv_nmos w={0.15u*cells} l=0.13u ng={cells}   ; the cell's pass gate, one finger a position
.ends sram_load
