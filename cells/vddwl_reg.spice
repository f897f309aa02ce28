* vddwl_reg
.subckt vddwl_reg vddwl vref code3 code2 code1 code0 ext_wl vdd vss
* loopbreak=1 moves the OTA gate off the ladder tap onto its own net (gate), where the AC
* testbench closes the loop with its own L and C. Every other user leaves it at 0.
.param loopbreak=0

* ext_wl complement
xextn ext_n ext_wl vss vss sg13_lv_nmos w=0.30u l=0.13u               ; drives two small gates
xextp ext_n ext_wl vdd vdd sg13_lv_pmos w=0.60u l=0.13u               ; twice the NMOS for a symmetric edge

* resistor-referenced bias
* The resistor feeds a diode, so the branch has one operating point and needs no start-up circuit.
xbiasoff rtop ext_wl vdd vdd sg13_lv_pmos w=2u l=0.13u                ; cuts the reference with ext_wl, drops 5 mV
xrbias rtop nbias vss rppd w=0.5u l=300u                              ; 4.8 uA at tt from VDD less one NMOS Vgs
xnref nbias nbias vss vss sg13_lv_nmos w=1u l=2u                      ; reference diode, long for matching to the bleed
xnclamp nbias ext_wl vss vss sg13_lv_nmos w=0.30u l=0.13u             ; holds the bleed and the tail off with ext_wl
xnmirror pbias nbias vss vss sg13_lv_nmos w=1.25u l=2u                ; 5 uA into the PMOS diode
xpref pbias pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2                 ; half the OTA tail, so the tail runs about 10 uA
xpclamp pbias ext_n vdd vdd sg13_lv_pmos w=0.30u l=0.13u              ; turns the OTA tail off with ext_wl

* error amplifier and ladder
.if (loopbreak == 1)
xota pgate gate vref pbias vdd vss ota5t
.else
xota pgate fb vref pbias vdd vss ota5t
.endif
xladder vddwl fb code3 code2 code1 code0 vdd vss wl_ladder

* pass device
xpass vddwl pgate vdd vdd sg13_lv_pmos w=7u l=0.5u ng=2               ; 105 mV at ss_cold code 15 with its gate near 0.25 V, ff_hot code 0 wants 0.65 V
xpassoff pgate ext_n vdd vdd sg13_lv_pmos w=0.50u l=0.13u             ; pulls the pass gate to VDD with ext_wl

* Miller compensation
xcc vddwl miller cap_cmim w=25.78u l=25.78u                           ; 1 pF, splits the output pole from the gate pole, 2 to 4 MHz crossing
xrz miller pgate vss rppd w=1u l=77.58u                               ; 20 kOhm, puts the zero near 8 MHz for phase lead at code 0

* output capacitor and bleed
xcout0 vddwl vss cap_cmim w=40.8u l=40.8u                             ; four of 2.5 pF, 10 pF in all
xcout1 vddwl vss cap_cmim w=40.8u l=40.8u                             ; four of 2.5 pF, 10 pF in all
xcout2 vddwl vss cap_cmim w=40.8u l=40.8u                             ; four of 2.5 pF, 10 pF in all
xcout3 vddwl vss cap_cmim w=40.8u l=40.8u                             ; four of 2.5 pF, 10 pF in all
xbleed vddwl nbias vss vss sg13_lv_nmos w=7.5u l=2u ng=3              ; 40 uA at tt, 7.5 times the reference width because its drain sits 0.5 V higher
.ends vddwl_reg
