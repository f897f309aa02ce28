* wl_ladder
.subckt wl_ladder top tap code3 code2 code1 code0 vdd vss

* graded string, tap k at 0.30/(0.600 + 0.025 k) of the top
* Lengths include the 70 Ohm that the kit model adds for the two heads of a 1 um strip.
xrbottom tap15 vss vss rppd w=1u l=59.61u                           ; 15.38 kOhm below tap 15
xr14 tap14 tap15 vss rppd w=1u l=1.30u                              ; 405 Ohm, one 25 mV step between taps 15 and 14
xr13 tap13 tap14 vss rppd w=1u l=1.39u                              ; 427 Ohm, one 25 mV step between taps 14 and 13
xr12 tap12 tap13 vss rppd w=1u l=1.48u                              ; 450 Ohm, one 25 mV step between taps 13 and 12
xr11 tap11 tap12 vss rppd w=1u l=1.58u                              ; 476 Ohm, one 25 mV step between taps 12 and 11
xr10 tap10 tap11 vss rppd w=1u l=1.69u                              ; 504 Ohm, one 25 mV step between taps 11 and 10
xr9 tap9 tap10 vss rppd w=1u l=1.81u                                ; 535 Ohm, one 25 mV step between taps 10 and 9
xr8 tap8 tap9 vss rppd w=1u l=1.94u                                 ; 568 Ohm, one 25 mV step between taps 9 and 8
xr7 tap7 tap8 vss rppd w=1u l=2.08u                                 ; 605 Ohm, one 25 mV step between taps 8 and 7
xr6 tap6 tap7 vss rppd w=1u l=2.24u                                 ; 645 Ohm, one 25 mV step between taps 7 and 6
xr5 tap5 tap6 vss rppd w=1u l=2.41u                                 ; 690 Ohm, one 25 mV step between taps 6 and 5
xr4 tap4 tap5 vss rppd w=1u l=2.60u                                 ; 739 Ohm, one 25 mV step between taps 5 and 4
xr3 tap3 tap4 vss rppd w=1u l=2.82u                                 ; 794 Ohm, one 25 mV step between taps 4 and 3
xr2 tap2 tap3 vss rppd w=1u l=3.05u                                 ; 855 Ohm, one 25 mV step between taps 3 and 2
xr1 tap1 tap2 vss rppd w=1u l=3.32u                                 ; 923 Ohm, one 25 mV step between taps 2 and 1
xr0 tap0 tap1 vss rppd w=1u l=3.62u                                 ; 1000 Ohm, one 25 mV step between taps 1 and 0
xrtop top tap0 vss rppd w=1u l=97.03u                               ; 25.00 kOhm above tap 0, 50 kOhm in all

* code complements
xinvn0 code0_n code0 vss vss sg13_lv_nmos w=0.30u l=0.13u           ; drives two predecode gates
xinvp0 code0_n code0 vdd vdd sg13_lv_pmos w=0.60u l=0.13u           ; twice the NMOS for a symmetric edge
xinvn1 code1_n code1 vss vss sg13_lv_nmos w=0.30u l=0.13u           ; drives two predecode gates
xinvp1 code1_n code1 vdd vdd sg13_lv_pmos w=0.60u l=0.13u           ; twice the NMOS for a symmetric edge
xinvn2 code2_n code2 vss vss sg13_lv_nmos w=0.30u l=0.13u           ; drives two predecode gates
xinvp2 code2_n code2 vdd vdd sg13_lv_pmos w=0.60u l=0.13u           ; twice the NMOS for a symmetric edge
xinvn3 code3_n code3 vss vss sg13_lv_nmos w=0.30u l=0.13u           ; drives two predecode gates
xinvp3 code3_n code3 vdd vdd sg13_lv_pmos w=0.60u l=0.13u           ; twice the NMOS for a symmetric edge

* predecode, active low
xprelow0na low0_n code0_n prelow0 vss sg13_lv_nmos w=0.60u l=0.13u  ; series pair, twice the inverter NMOS
xprelow0nb prelow0 code1_n vss vss sg13_lv_nmos w=0.60u l=0.13u     ; series pair, twice the inverter NMOS
xprelow0pa low0_n code0_n vdd vdd sg13_lv_pmos w=0.60u l=0.13u      ; parallel pull-up, drives four NOR gates
xprelow0pb low0_n code1_n vdd vdd sg13_lv_pmos w=0.60u l=0.13u      ; parallel pull-up, drives four NOR gates
xprelow1na low1_n code0 prelow1 vss sg13_lv_nmos w=0.60u l=0.13u    ; series pair, twice the inverter NMOS
xprelow1nb prelow1 code1_n vss vss sg13_lv_nmos w=0.60u l=0.13u     ; series pair, twice the inverter NMOS
xprelow1pa low1_n code0 vdd vdd sg13_lv_pmos w=0.60u l=0.13u        ; parallel pull-up, drives four NOR gates
xprelow1pb low1_n code1_n vdd vdd sg13_lv_pmos w=0.60u l=0.13u      ; parallel pull-up, drives four NOR gates
xprelow2na low2_n code0_n prelow2 vss sg13_lv_nmos w=0.60u l=0.13u  ; series pair, twice the inverter NMOS
xprelow2nb prelow2 code1 vss vss sg13_lv_nmos w=0.60u l=0.13u       ; series pair, twice the inverter NMOS
xprelow2pa low2_n code0_n vdd vdd sg13_lv_pmos w=0.60u l=0.13u      ; parallel pull-up, drives four NOR gates
xprelow2pb low2_n code1 vdd vdd sg13_lv_pmos w=0.60u l=0.13u        ; parallel pull-up, drives four NOR gates
xprelow3na low3_n code0 prelow3 vss sg13_lv_nmos w=0.60u l=0.13u    ; series pair, twice the inverter NMOS
xprelow3nb prelow3 code1 vss vss sg13_lv_nmos w=0.60u l=0.13u       ; series pair, twice the inverter NMOS
xprelow3pa low3_n code0 vdd vdd sg13_lv_pmos w=0.60u l=0.13u        ; parallel pull-up, drives four NOR gates
xprelow3pb low3_n code1 vdd vdd sg13_lv_pmos w=0.60u l=0.13u        ; parallel pull-up, drives four NOR gates
xprehigh0na high0_n code2_n prehigh0 vss sg13_lv_nmos w=0.60u l=0.13u ; series pair, twice the inverter NMOS
xprehigh0nb prehigh0 code3_n vss vss sg13_lv_nmos w=0.60u l=0.13u   ; series pair, twice the inverter NMOS
xprehigh0pa high0_n code2_n vdd vdd sg13_lv_pmos w=0.60u l=0.13u    ; parallel pull-up, drives four NOR gates
xprehigh0pb high0_n code3_n vdd vdd sg13_lv_pmos w=0.60u l=0.13u    ; parallel pull-up, drives four NOR gates
xprehigh1na high1_n code2 prehigh1 vss sg13_lv_nmos w=0.60u l=0.13u ; series pair, twice the inverter NMOS
xprehigh1nb prehigh1 code3_n vss vss sg13_lv_nmos w=0.60u l=0.13u   ; series pair, twice the inverter NMOS
xprehigh1pa high1_n code2 vdd vdd sg13_lv_pmos w=0.60u l=0.13u      ; parallel pull-up, drives four NOR gates
xprehigh1pb high1_n code3_n vdd vdd sg13_lv_pmos w=0.60u l=0.13u    ; parallel pull-up, drives four NOR gates
xprehigh2na high2_n code2_n prehigh2 vss sg13_lv_nmos w=0.60u l=0.13u ; series pair, twice the inverter NMOS
xprehigh2nb prehigh2 code3 vss vss sg13_lv_nmos w=0.60u l=0.13u     ; series pair, twice the inverter NMOS
xprehigh2pa high2_n code2_n vdd vdd sg13_lv_pmos w=0.60u l=0.13u    ; parallel pull-up, drives four NOR gates
xprehigh2pb high2_n code3 vdd vdd sg13_lv_pmos w=0.60u l=0.13u      ; parallel pull-up, drives four NOR gates
xprehigh3na high3_n code2 prehigh3 vss sg13_lv_nmos w=0.60u l=0.13u ; series pair, twice the inverter NMOS
xprehigh3nb prehigh3 code3 vss vss sg13_lv_nmos w=0.60u l=0.13u     ; series pair, twice the inverter NMOS
xprehigh3pa high3_n code2 vdd vdd sg13_lv_pmos w=0.60u l=0.13u      ; parallel pull-up, drives four NOR gates
xprehigh3pb high3_n code3 vdd vdd sg13_lv_pmos w=0.60u l=0.13u      ; parallel pull-up, drives four NOR gates

* tap selects, one high for each code
xsel0pa sel0_p low0_n vdd vdd sg13_lv_pmos w=1.20u l=0.13u          ; series pair, only one switch gate to drive
xsel0pb sel0 high0_n sel0_p vdd sg13_lv_pmos w=1.20u l=0.13u        ; series pair, only one switch gate to drive
xsel0na sel0 low0_n vss vss sg13_lv_nmos w=0.30u l=0.13u            ; parallel pull-down, minimum
xsel0nb sel0 high0_n vss vss sg13_lv_nmos w=0.30u l=0.13u           ; parallel pull-down, minimum
xsel1pa sel1_p low1_n vdd vdd sg13_lv_pmos w=1.20u l=0.13u          ; series pair, only one switch gate to drive
xsel1pb sel1 high0_n sel1_p vdd sg13_lv_pmos w=1.20u l=0.13u        ; series pair, only one switch gate to drive
xsel1na sel1 low1_n vss vss sg13_lv_nmos w=0.30u l=0.13u            ; parallel pull-down, minimum
xsel1nb sel1 high0_n vss vss sg13_lv_nmos w=0.30u l=0.13u           ; parallel pull-down, minimum
xsel2pa sel2_p low2_n vdd vdd sg13_lv_pmos w=1.20u l=0.13u          ; series pair, only one switch gate to drive
xsel2pb sel2 high0_n sel2_p vdd sg13_lv_pmos w=1.20u l=0.13u        ; series pair, only one switch gate to drive
xsel2na sel2 low2_n vss vss sg13_lv_nmos w=0.30u l=0.13u            ; parallel pull-down, minimum
xsel2nb sel2 high0_n vss vss sg13_lv_nmos w=0.30u l=0.13u           ; parallel pull-down, minimum
xsel3pa sel3_p low3_n vdd vdd sg13_lv_pmos w=1.20u l=0.13u          ; series pair, only one switch gate to drive
xsel3pb sel3 high0_n sel3_p vdd sg13_lv_pmos w=1.20u l=0.13u        ; series pair, only one switch gate to drive
xsel3na sel3 low3_n vss vss sg13_lv_nmos w=0.30u l=0.13u            ; parallel pull-down, minimum
xsel3nb sel3 high0_n vss vss sg13_lv_nmos w=0.30u l=0.13u           ; parallel pull-down, minimum
xsel4pa sel4_p low0_n vdd vdd sg13_lv_pmos w=1.20u l=0.13u          ; series pair, only one switch gate to drive
xsel4pb sel4 high1_n sel4_p vdd sg13_lv_pmos w=1.20u l=0.13u        ; series pair, only one switch gate to drive
xsel4na sel4 low0_n vss vss sg13_lv_nmos w=0.30u l=0.13u            ; parallel pull-down, minimum
xsel4nb sel4 high1_n vss vss sg13_lv_nmos w=0.30u l=0.13u           ; parallel pull-down, minimum
xsel5pa sel5_p low1_n vdd vdd sg13_lv_pmos w=1.20u l=0.13u          ; series pair, only one switch gate to drive
xsel5pb sel5 high1_n sel5_p vdd sg13_lv_pmos w=1.20u l=0.13u        ; series pair, only one switch gate to drive
xsel5na sel5 low1_n vss vss sg13_lv_nmos w=0.30u l=0.13u            ; parallel pull-down, minimum
xsel5nb sel5 high1_n vss vss sg13_lv_nmos w=0.30u l=0.13u           ; parallel pull-down, minimum
xsel6pa sel6_p low2_n vdd vdd sg13_lv_pmos w=1.20u l=0.13u          ; series pair, only one switch gate to drive
xsel6pb sel6 high1_n sel6_p vdd sg13_lv_pmos w=1.20u l=0.13u        ; series pair, only one switch gate to drive
xsel6na sel6 low2_n vss vss sg13_lv_nmos w=0.30u l=0.13u            ; parallel pull-down, minimum
xsel6nb sel6 high1_n vss vss sg13_lv_nmos w=0.30u l=0.13u           ; parallel pull-down, minimum
xsel7pa sel7_p low3_n vdd vdd sg13_lv_pmos w=1.20u l=0.13u          ; series pair, only one switch gate to drive
xsel7pb sel7 high1_n sel7_p vdd sg13_lv_pmos w=1.20u l=0.13u        ; series pair, only one switch gate to drive
xsel7na sel7 low3_n vss vss sg13_lv_nmos w=0.30u l=0.13u            ; parallel pull-down, minimum
xsel7nb sel7 high1_n vss vss sg13_lv_nmos w=0.30u l=0.13u           ; parallel pull-down, minimum
xsel8pa sel8_p low0_n vdd vdd sg13_lv_pmos w=1.20u l=0.13u          ; series pair, only one switch gate to drive
xsel8pb sel8 high2_n sel8_p vdd sg13_lv_pmos w=1.20u l=0.13u        ; series pair, only one switch gate to drive
xsel8na sel8 low0_n vss vss sg13_lv_nmos w=0.30u l=0.13u            ; parallel pull-down, minimum
xsel8nb sel8 high2_n vss vss sg13_lv_nmos w=0.30u l=0.13u           ; parallel pull-down, minimum
xsel9pa sel9_p low1_n vdd vdd sg13_lv_pmos w=1.20u l=0.13u          ; series pair, only one switch gate to drive
xsel9pb sel9 high2_n sel9_p vdd sg13_lv_pmos w=1.20u l=0.13u        ; series pair, only one switch gate to drive
xsel9na sel9 low1_n vss vss sg13_lv_nmos w=0.30u l=0.13u            ; parallel pull-down, minimum
xsel9nb sel9 high2_n vss vss sg13_lv_nmos w=0.30u l=0.13u           ; parallel pull-down, minimum
xsel10pa sel10_p low2_n vdd vdd sg13_lv_pmos w=1.20u l=0.13u        ; series pair, only one switch gate to drive
xsel10pb sel10 high2_n sel10_p vdd sg13_lv_pmos w=1.20u l=0.13u     ; series pair, only one switch gate to drive
xsel10na sel10 low2_n vss vss sg13_lv_nmos w=0.30u l=0.13u          ; parallel pull-down, minimum
xsel10nb sel10 high2_n vss vss sg13_lv_nmos w=0.30u l=0.13u         ; parallel pull-down, minimum
xsel11pa sel11_p low3_n vdd vdd sg13_lv_pmos w=1.20u l=0.13u        ; series pair, only one switch gate to drive
xsel11pb sel11 high2_n sel11_p vdd sg13_lv_pmos w=1.20u l=0.13u     ; series pair, only one switch gate to drive
xsel11na sel11 low3_n vss vss sg13_lv_nmos w=0.30u l=0.13u          ; parallel pull-down, minimum
xsel11nb sel11 high2_n vss vss sg13_lv_nmos w=0.30u l=0.13u         ; parallel pull-down, minimum
xsel12pa sel12_p low0_n vdd vdd sg13_lv_pmos w=1.20u l=0.13u        ; series pair, only one switch gate to drive
xsel12pb sel12 high3_n sel12_p vdd sg13_lv_pmos w=1.20u l=0.13u     ; series pair, only one switch gate to drive
xsel12na sel12 low0_n vss vss sg13_lv_nmos w=0.30u l=0.13u          ; parallel pull-down, minimum
xsel12nb sel12 high3_n vss vss sg13_lv_nmos w=0.30u l=0.13u         ; parallel pull-down, minimum
xsel13pa sel13_p low1_n vdd vdd sg13_lv_pmos w=1.20u l=0.13u        ; series pair, only one switch gate to drive
xsel13pb sel13 high3_n sel13_p vdd sg13_lv_pmos w=1.20u l=0.13u     ; series pair, only one switch gate to drive
xsel13na sel13 low1_n vss vss sg13_lv_nmos w=0.30u l=0.13u          ; parallel pull-down, minimum
xsel13nb sel13 high3_n vss vss sg13_lv_nmos w=0.30u l=0.13u         ; parallel pull-down, minimum
xsel14pa sel14_p low2_n vdd vdd sg13_lv_pmos w=1.20u l=0.13u        ; series pair, only one switch gate to drive
xsel14pb sel14 high3_n sel14_p vdd sg13_lv_pmos w=1.20u l=0.13u     ; series pair, only one switch gate to drive
xsel14na sel14 low2_n vss vss sg13_lv_nmos w=0.30u l=0.13u          ; parallel pull-down, minimum
xsel14nb sel14 high3_n vss vss sg13_lv_nmos w=0.30u l=0.13u         ; parallel pull-down, minimum
xsel15pa sel15_p low3_n vdd vdd sg13_lv_pmos w=1.20u l=0.13u        ; series pair, only one switch gate to drive
xsel15pb sel15 high3_n sel15_p vdd sg13_lv_pmos w=1.20u l=0.13u     ; series pair, only one switch gate to drive
xsel15na sel15 low3_n vss vss sg13_lv_nmos w=0.30u l=0.13u          ; parallel pull-down, minimum
xsel15nb sel15 high3_n vss vss sg13_lv_nmos w=0.30u l=0.13u         ; parallel pull-down, minimum

* tap switches onto the OTA gate
* The switches carry no DC current, so their resistance sets no level error. The 0.3 um length
* cuts the leakage of the fifteen open switches at ff_hot, which would move the level with code.
xsw0 tap sel0 tap0 vss sg13_lv_nmos w=1u l=0.3u                     ; a few kOhm on, against tens of fF of gate
xsw1 tap sel1 tap1 vss sg13_lv_nmos w=1u l=0.3u                     ; a few kOhm on, against tens of fF of gate
xsw2 tap sel2 tap2 vss sg13_lv_nmos w=1u l=0.3u                     ; a few kOhm on, against tens of fF of gate
xsw3 tap sel3 tap3 vss sg13_lv_nmos w=1u l=0.3u                     ; a few kOhm on, against tens of fF of gate
xsw4 tap sel4 tap4 vss sg13_lv_nmos w=1u l=0.3u                     ; a few kOhm on, against tens of fF of gate
xsw5 tap sel5 tap5 vss sg13_lv_nmos w=1u l=0.3u                     ; a few kOhm on, against tens of fF of gate
xsw6 tap sel6 tap6 vss sg13_lv_nmos w=1u l=0.3u                     ; a few kOhm on, against tens of fF of gate
xsw7 tap sel7 tap7 vss sg13_lv_nmos w=1u l=0.3u                     ; a few kOhm on, against tens of fF of gate
xsw8 tap sel8 tap8 vss sg13_lv_nmos w=1u l=0.3u                     ; a few kOhm on, against tens of fF of gate
xsw9 tap sel9 tap9 vss sg13_lv_nmos w=1u l=0.3u                     ; a few kOhm on, against tens of fF of gate
xsw10 tap sel10 tap10 vss sg13_lv_nmos w=1u l=0.3u                  ; a few kOhm on, against tens of fF of gate
xsw11 tap sel11 tap11 vss sg13_lv_nmos w=1u l=0.3u                  ; a few kOhm on, against tens of fF of gate
xsw12 tap sel12 tap12 vss sg13_lv_nmos w=1u l=0.3u                  ; a few kOhm on, against tens of fF of gate
xsw13 tap sel13 tap13 vss sg13_lv_nmos w=1u l=0.3u                  ; a few kOhm on, against tens of fF of gate
xsw14 tap sel14 tap14 vss sg13_lv_nmos w=1u l=0.3u                  ; a few kOhm on, against tens of fF of gate
xsw15 tap sel15 tap15 vss sg13_lv_nmos w=1u l=0.3u                  ; a few kOhm on, against tens of fF of gate
.ends wl_ladder
