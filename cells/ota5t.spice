* ota5t
* foot is the NMOS mirror's common source: VSS, or a footer switch that opens the amplifier
.subckt ota5t out plus minus bias foot vdd vss
xtail tail bias vdd vdd sg13_lv_pmos w=16u l=1u ng=4        ; 10 uA, wide for a low saturation voltage, 0.23 V across it at ss_cold
xplus mirror plus tail vdd sg13_lv_pmos w=16u l=2u ng=2     ; wide for gm near weak inversion, 2 um for output resistance
xminus out minus tail vdd sg13_lv_pmos w=16u l=2u ng=2      ; matched to xplus, 0.4 mV sigma(Vt)
xdiode mirror mirror foot vss sg13_lv_nmos w=4u l=4u         ; 4 um for output resistance, wide for a low saturation voltage
xload out mirror foot vss sg13_lv_nmos w=4u l=4u             ; equal to xdiode, so the output balances at its gate voltage
.ends ota5t
