* in_mux
.subckt in_mux search user sel sel_n y vdd vss
* user side, on while sel is high
xun user sel y vss sg13_lv_nmos w=0.30u l=0.13u        ; feeds one latch input gate, about 3 fF
xup user sel_n y vdd sg13_lv_pmos w=0.60u l=0.13u      ; twice the NMOS for a balanced edge

* search side, on while sel is low
xsn search sel_n y vss sg13_lv_nmos w=0.30u l=0.13u    ; as xun
xsp search sel y vdd sg13_lv_pmos w=0.60u l=0.13u      ; as xup
.ends in_mux
