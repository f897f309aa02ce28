moswlvm model bench: single-device currents of the cell's pass gate and pull-up at the write bias
* model/model_bench.py fills the marked fields and repeats the device lines, then runs this deck.
.include @@HEADER@@

* bias: pass gate at the nominal threshold level, pull-up holding a node at VDD
vdd vdd 0 dc {vdd}
vmid mid 0 dc {vdd/2}
vgpg gpg 0 dc @@VGPG@@
vgpgu gpgu 0 dc {@@VGPG@@ + @@DGATE@@}
vgpgd gpgd 0 dc {@@VGPG@@ - @@DGATE@@}
vgpuu gpuu 0 dc @@DGATE@@
vgpud gpud 0 dc {-@@DGATE@@}

@@DEVICES@@

.control
set num_threads=1
option numdgt=7
op
@@PRINTS@@
.endc
.end
