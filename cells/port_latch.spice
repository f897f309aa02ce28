* port_latch
.subckt port_latch d q open open_n vdd vss
* input gate, transparent while open is high
xgn d open x vss sg13_lv_nmos w=0.30u l=0.13u          ; drives only the storage node, about 3 fF
xgp d open_n x vdd sg13_lv_pmos w=0.60u l=0.13u        ; twice the NMOS for a balanced edge

* storage inverter
xsn xb x vss vss sg13_lv_nmos w=0.30u l=0.13u          ; light load on the storage node
xsp xb x vdd vdd sg13_lv_pmos w=0.60u l=0.13u          ; twice the NMOS

* clocked feedback, cut while the gate is open
* The input never fights the feedback, so capture does not rest on a ratio at any corner.
xfp1 fp xb vdd vdd sg13_lv_pmos w=0.15u l=0.13u        ; minimum, only holds the node while closed
xfp2 x open fp vdd sg13_lv_pmos w=0.15u l=0.13u        ; minimum, off while open is high
xfn2 x open_n fn vss sg13_lv_nmos w=0.15u l=0.13u      ; minimum, off while open is high
xfn1 fn xb vss vss sg13_lv_nmos w=0.15u l=0.13u        ; minimum

* output driver
xon q xb vss vss sg13_lv_nmos w=0.90u l=0.13u          ; as the pin buffer's output, drives the column select's 50 fF at most
xop q xb vdd vdd sg13_lv_pmos w=1.80u l=0.13u          ; twice the NMOS
.ends port_latch
