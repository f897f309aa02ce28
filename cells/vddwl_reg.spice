* vddwl_reg
.subckt vddwl_reg vddwl vref code3 code2 code1 code0 ext_wl vdd vss
* loopbreak=1 moves the OTA gate off the ladder tap onto its own net (gate), where the AC
* testbench closes the loop with its own L and C. A copy of the OTA then keeps its input load on
* the tap. Every other user leaves it at 0.
.param loopbreak=0

* ext_wl complement
xextn ext_n ext_wl vss vss sg13_lv_nmos w=0.30u l=0.13u               ; drives three small gates and the OTA footer
xextp ext_n ext_wl vdd vdd sg13_lv_pmos w=0.60u l=0.13u               ; twice the NMOS for a symmetric edge

* start current for the converter amplifier
* Only the converter amplifier runs on this current, which follows VDD. It sets that amplifier's
* speed and no current of the regulator itself.
xpstart pstart pstart vdd vdd sg13_lv_pmos w=16u l=1u ng=4            ; equal to the ota5t tail, which copies it 1:1
xrstart pstart rbottom vss rppd w=0.5u l=300u                         ; a few uA from VDD less one PMOS Vsg, only speed depends on it
xstartoff rbottom ext_n vss vss sg13_lv_nmos w=1u l=0.13u             ; opens the branch with ext_wl, drops a few mV

* converter, 0.30 V of VREF over 60 kOhm
xconvert vgset vref vset pstart vss vdd vss ota5t
xnset pbias vgset vset vss sg13_lv_nmos w=10u l=1u                    ; follower into the resistor, wide so its gate stays in the amplifier range
xrset vset vss vss rppd w=0.5u l=116.5u                               ; 60 kOhm, 5 uA that sets every regulator current
xcset vgset vss cap_cmim w=25.78u l=25.78u                            ; 1 pF, dominant pole of the converter loop
xgsetoff vgset ext_wl vss vss sg13_lv_nmos w=0.30u l=0.13u            ; turns the converter off with ext_wl

* bias mirrors
xpref pbias pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2                 ; half the OTA tail, so the tail runs 10 uA
xpmirror nbias pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2              ; copies 5 uA into the bleed reference
xnref nbias nbias vss vss sg13_lv_nmos w=1u l=2u                      ; bleed reference diode, long for matching to the bleed
xpclamp pbias ext_n vdd vdd sg13_lv_pmos w=0.30u l=0.13u              ; turns the OTA tail and bleed reference off with ext_wl
xnclamp nbias ext_wl vss vss sg13_lv_nmos w=0.30u l=0.13u             ; holds the bleed off with ext_wl

* error amplifier and ladder
.if (loopbreak == 1)
xota pgate gate vref pbias foot vdd vss ota5t
xotacopy pcopy fb vref pbias foot vdd vss ota5t
.else
xota pgate fb vref pbias foot vdd vss ota5t
.endif
xladder vddwl fb code3 code2 code1 code0 vdd vss wl_ladder

* OTA footer
* With ext_wl the pass-off pull-up holds the OTA output at VDD, which would feed the output PMOS
* backwards into the input pair and the NMOS mirror (34 uA at tt). Opening the mirror's common
* source stops that path.
xfoot foot ext_n vss vss sg13_lv_nmos w=8u l=0.13u                    ; under 1 mV at the 10 uA tail, so the load keeps its saturation margin

* pass device
xpass vddwl pgate vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2               ; gate 0.23 V at fs_hot code 15 and 0.72 V at ff_hot code 0
xpassoff pgate ext_n vdd vdd sg13_lv_pmos w=0.50u l=0.13u             ; pulls the pass gate to VDD with ext_wl

* Miller compensation
* At the top codes the pass runs in triode and gives almost no Miller gain, so Cc alone sets the
* crossing there (1.1 MHz at ss_hot code 15). A larger Cc lets the 0-to-15 step creep past 300 ns at
* ss_hot, a smaller one costs phase at code 0.
xcc vddwl miller cap_cmim w=17.29u l=17.29u                           ; 0.45 pF, sets the top codes' crossing with the pass in triode
xrz miller pgate vss rppd w=1u l=213.4u                               ; 55 kOhm, zero below the crossing for phase at code 0

* output capacitor and bleed
xcout0 vddwl vss cap_cmim w=40.8u l=40.8u                             ; four of 2.5 pF, 10 pF in all
xcout1 vddwl vss cap_cmim w=40.8u l=40.8u                             ; four of 2.5 pF, 10 pF in all
xcout2 vddwl vss cap_cmim w=40.8u l=40.8u                             ; four of 2.5 pF, 10 pF in all
xcout3 vddwl vss cap_cmim w=40.8u l=40.8u                             ; four of 2.5 pF, 10 pF in all
xbleed vddwl nbias vss vss sg13_lv_nmos w=7.5u l=2u ng=3              ; 39 to 47 uA, 7.5 times the reference because its drain sits higher
.ends vddwl_reg
