* precharge
.subckt precharge bl blb pre_n vdd vss
xpl bl pre_n vdd vdd sg13_lv_pmos w=0.60u l=0.13u     ; restores 40 fF from a full swing within the 4 ns low phase
xpr blb pre_n vdd vdd sg13_lv_pmos w=0.60u l=0.13u    ; mirror of xpl
xeq bl pre_n blb vdd sg13_lv_pmos w=0.40u l=0.13u     ; equaliser, cancels the residual split before the next read
.ends precharge
