* sram_load
* The storage ends are tied to the rails as a cell that holds 0. A column's unaccessed positions
* can share one instance with cells = N, the pass gates then drawn as N fingers of the cell's width.
* The wiring capacitance of each position comes from the extraction of the drawn bit cell
* (signoff extract signoff/sram_cell.toml, Magic, capacitance only, on the 2.74 x 2.63 um cell that
* layout/sram_cell.py draws). Every capacitance that touches the line is lumped to vss.
.subckt sram_load bl blb wl vdd vss cells=1
xpgl bl wl vss vss sg13_lv_nmos w={0.15u*cells} l=0.13u ng={cells}    ; the cell's pass gate, one finger a position
xpgr blb wl vdd vss sg13_lv_nmos w={0.15u*cells} l=0.13u ng={cells}   ; the cell's pass gate, one finger a position
xcbl bl vss cparasitic c={0.562f*cells}     ; extracted: 0.562 fF of bit line a position
xcblb blb vss cparasitic c={0.562f*cells}   ; extracted: 0.562 fF of bit line a position
xcwl wl vss cparasitic c={1.026f*cells}     ; extracted: 1.026 fF of word line a position
.ends sram_load
