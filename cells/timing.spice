* timing
.subckt timing clk acc wr pre_n wlen we_p sae open open_n clk_n vddwl vdd vss

* new access at the rising edge of clk while the latched acc is high
* acc comes from a port latch that closes right after the edge, so it is settled when clk rises and
* the access starts from the clock alone. An idle cycle toggles nothing past this gate.
xnwa new_n clk nwm vss sg13_lv_nmos w=0.60u l=0.13u    ; NAND2, clk nearest the output for the fast edge
xnwb nwm acc vss vss sg13_lv_nmos w=0.60u l=0.13u      ; NAND2, two in series
xnpa new_n clk vdd vdd sg13_lv_pmos w=0.45u l=0.13u    ; parallel pull-up
xnpb new_n acc vdd vdd sg13_lv_pmos w=0.45u l=0.13u    ; parallel pull-up
xnwn new new_n vss vss sg13_lv_nmos w=0.60u l=0.13u    ; new access, drives precharge, enable and the two latch-enable NOR gates, about 15 fF
xnwp new new_n vdd vdd sg13_lv_pmos w=1.20u l=0.13u    ; twice the NMOS

* enable delay, keeps the word line behind the precharge release
xe1n e1 new vss vss sg13_lv_nmos w=0.30u l=0.13u         ; about 30 ps a stage at tt
xe1p e1 new vdd vdd sg13_lv_pmos w=0.60u l=0.13u         ; twice the NMOS
xe2n newd e1 vss vss sg13_lv_nmos w=0.30u l=0.13u        ; as xe1n
xe2p newd e1 vdd vdd sg13_lv_pmos w=0.60u l=0.13u        ; as xe1p

* precharge hold-off, about 0.5 ns past the end of the access at tt
xd1n d1 newd vss vss sg13_lv_nmos w=0.15u l=0.40u       ; long channel, about 0.1 ns a stage
xd1p d1 newd vdd vdd sg13_lv_pmos w=0.30u l=0.40u       ; twice the NMOS for a balanced edge
xd2n d2 d1 vss vss sg13_lv_nmos w=0.15u l=0.40u         ; as xd1n
xd2p d2 d1 vdd vdd sg13_lv_pmos w=0.30u l=0.40u         ; as xd1p
xd3n d3 d2 vss vss sg13_lv_nmos w=0.15u l=0.40u         ; as xd1n
xd3p d3 d2 vdd vdd sg13_lv_pmos w=0.30u l=0.40u         ; as xd1p
xd4n newh d3 vss vss sg13_lv_nmos w=0.30u l=0.13u       ; last stage sharp
xd4p newh d3 vdd vdd sg13_lv_pmos w=0.60u l=0.13u       ; twice the NMOS

* access decode, rd = acc and not wr
xiwn wr_n wr vss vss sg13_lv_nmos w=0.30u l=0.13u     ; local complement
xiwp wr_n wr vdd vdd sg13_lv_pmos w=0.60u l=0.13u     ; twice the NMOS
xrdna rd_n acc rdm vss sg13_lv_nmos w=0.60u l=0.13u   ; NAND2, two in series
xrdnb rdm wr_n vss vss sg13_lv_nmos w=0.60u l=0.13u   ; NAND2, two in series
xrdpa rd_n acc vdd vdd sg13_lv_pmos w=0.45u l=0.13u   ; parallel pull-up
xrdpb rd_n wr_n vdd vdd sg13_lv_pmos w=0.45u l=0.13u  ; parallel pull-up
xrdin rd rd_n vss vss sg13_lv_nmos w=0.30u l=0.13u    ; restores rd
xrdip rd rd_n vdd vdd sg13_lv_pmos w=0.60u l=0.13u    ; twice the NMOS

* precharge off from the new access until the held copy falls
xorna orn new vss vss sg13_lv_nmos w=0.30u l=0.13u     ; NOR2, parallel pull-down
xornb orn newh vss vss sg13_lv_nmos w=0.30u l=0.13u    ; NOR2, parallel pull-down
xorpa orn new orpm vdd sg13_lv_pmos w=1.20u l=0.13u    ; NOR2, two PMOS in series
xorpb orpm newh vdd vdd sg13_lv_pmos w=1.20u l=0.13u   ; NOR2, two PMOS in series
xpna pre_i orn vss vss sg13_lv_nmos w=0.30u l=0.13u    ; restores the sense
xppa pre_i orn vdd vdd sg13_lv_pmos w=0.60u l=0.13u    ; twice the NMOS
xpb1n pre_b pre_i vss vss sg13_lv_nmos w=0.60u l=0.13u ; buffer stage one, fan-out of four
xpb1p pre_b pre_i vdd vdd sg13_lv_pmos w=1.20u l=0.13u ; twice the NMOS
xpb2n pre_n pre_b vss vss sg13_lv_nmos w=2.00u l=0.13u ; drives 17 precharge cells, about 60 fF
xpb2p pre_n pre_b vdd vdd sg13_lv_pmos w=4.00u l=0.13u ; twice the NMOS

* word-line enable, clk and newd, ended by SAE on a read
xkna kill sae_i kim vss sg13_lv_nmos w=0.60u l=0.13u   ; NAND2 of sae_i and rd, two in series
xknb kim rd vss vss sg13_lv_nmos w=0.60u l=0.13u       ; NAND2, two in series
xkpa kill sae_i vdd vdd sg13_lv_pmos w=0.45u l=0.13u   ; parallel pull-up
xkpb kill rd vdd vdd sg13_lv_pmos w=0.45u l=0.13u      ; parallel pull-up
xena wlen_n clk em1 vss sg13_lv_nmos w=0.90u l=0.13u   ; NAND3, three in series
xenb em1 newd em2 vss sg13_lv_nmos w=0.90u l=0.13u     ; NAND3, three in series
xenc em2 kill vss vss sg13_lv_nmos w=0.90u l=0.13u     ; NAND3, three in series
xepa wlen_n clk vdd vdd sg13_lv_pmos w=0.45u l=0.13u   ; parallel pull-up
xepb wlen_n newd vdd vdd sg13_lv_pmos w=0.45u l=0.13u  ; parallel pull-up
xepc wlen_n kill vdd vdd sg13_lv_pmos w=0.45u l=0.13u  ; parallel pull-up
xewn wlen wlen_n vss vss sg13_lv_nmos w=1.00u l=0.13u  ; drives 16 decoder NAND gates and the replica, about 30 fF
xewp wlen wlen_n vdd vdd sg13_lv_pmos w=2.00u l=0.13u  ; twice the NMOS

* write pulse, wlen and wr
xwna wep_n wlen wm vss sg13_lv_nmos w=0.60u l=0.13u    ; NAND2, two in series
xwnb wm wr vss vss sg13_lv_nmos w=0.60u l=0.13u        ; NAND2, two in series
xwpa wep_n wlen vdd vdd sg13_lv_pmos w=0.45u l=0.13u   ; parallel pull-up
xwpb wep_n wr vdd vdd sg13_lv_pmos w=0.45u l=0.13u     ; parallel pull-up
xwbn we_p wep_n vss vss sg13_lv_nmos w=1.50u l=0.13u   ; drives eight write drivers, about 45 fF
xwbp we_p wep_n vdd vdd sg13_lv_pmos w=3.00u l=0.13u   ; twice the NMOS

* replica word line on VDD_WL, raised on reads only
xrwna rwlb wlen rwm vss sg13_lv_nmos w=0.60u l=0.13u   ; NAND2 as the decoder's last gate
xrwnb rwm rd vss vss sg13_lv_nmos w=0.60u l=0.13u      ; NAND2, two in series
xrwpa rwlb wlen vdd vdd sg13_lv_pmos w=0.45u l=0.13u   ; parallel pull-up
xrwpb rwlb rd vdd vdd sg13_lv_pmos w=0.45u l=0.13u     ; parallel pull-up
xrwd rwlb rwl vddwl vss wl_driver                      ; the word-line driver itself
xrwload rwl vss vss vss sg13_lv_nmos w=4.20u l=0.13u ng=28 ; the other 28 pass gates of a word line, gate load
xcrwl rwl vss cparasitic c=8.8f                        ; word-line wire estimate as in the array

* replica bit line, four cells storing 0 pull it down four times faster than a real bit line
xrp1 rbl rwl rx1 vss sg13_lv_nmos w=0.15u l=0.13u      ; replica pass gate, same as sram_cell
xrd1 rx1 vdd vss vss sg13_lv_nmos w=0.30u l=0.13u      ; replica pull-down, same as sram_cell
xrp2 rbl rwl rx2 vss sg13_lv_nmos w=0.15u l=0.13u      ; as xrp1
xrd2 rx2 vdd vss vss sg13_lv_nmos w=0.30u l=0.13u      ; as xrd1
xrp3 rbl rwl rx3 vss sg13_lv_nmos w=0.15u l=0.13u      ; as xrp1
xrd3 rx3 vdd vss vss sg13_lv_nmos w=0.30u l=0.13u      ; as xrd1
xrp4 rbl rwl rx4 vss sg13_lv_nmos w=0.15u l=0.13u      ; as xrp1
xrd4 rx4 vdd vss vss sg13_lv_nmos w=0.30u l=0.13u      ; as xrd1
xroff rbl vss vdd vss sg13_lv_nmos w=1.80u l=0.13u     ; twelve unselected pass gates, junction and leakage load
xcrbl rbl vss cparasitic c=6.4f                        ; bit-line wire estimate as in the array
xrpc rbl pre_n vdd vdd sg13_lv_pmos w=0.60u l=0.13u    ; replica precharge, same as precharge

* sense enable when the replica bit line crosses the inverter threshold
xsdn sae_i rbl vss vss sg13_lv_nmos w=0.30u l=0.13u    ; detector, threshold near VDD/2
xsdp sae_i rbl vdd vdd sg13_lv_pmos w=0.60u l=0.13u    ; twice the NMOS
xsb1n sae_b sae_i vss vss sg13_lv_nmos w=0.60u l=0.13u ; buffer stage one
xsb1p sae_b sae_i vdd vdd sg13_lv_pmos w=1.20u l=0.13u ; twice the NMOS
xsb2n sae sae_b vss vss sg13_lv_nmos w=2.00u l=0.13u   ; drives eight sense amplifiers and latches
xsb2p sae sae_b vdd vdd sg13_lv_pmos w=4.00u l=0.13u   ; twice the NMOS

* clock complement for the acc latch, which closes at every rising edge
xckn clk_n clk vss vss sg13_lv_nmos w=0.30u l=0.13u     ; one latch's gates and 10 fF of wire, about 12 fF
xckp clk_n clk vdd vdd sg13_lv_pmos w=0.60u l=0.13u     ; twice the NMOS

* data latch enable, open while new, wlen and we_p are all low
* The row, column, data and wr latches close only for an access and reopen after the word-line
* enable and the write pulse have fallen, so a port change right after the falling edge cannot
* reach a running write. In an idle cycle they stay open and their enable does not toggle, so the
* clock drives only the acc latch. open and open_n come from two NOR gates
* side by side, so that both halves of every latch input gate close soon after new rises.
xopa open new vss vss sg13_lv_nmos w=1.00u l=0.13u     ; NOR3, closes 15 latches' NMOS gates and 20 fF of wire, about 30 fF
xopb open wlen vss vss sg13_lv_nmos w=1.00u l=0.13u    ; NOR3, parallel pull-down
xopc open we_p vss vss sg13_lv_nmos w=1.00u l=0.13u    ; NOR3, parallel pull-down
xoppa op1 new vdd vdd sg13_lv_pmos w=2.00u l=0.13u     ; NOR3, three PMOS in series, the reopening is not timed
xoppb op2 wlen op1 vdd sg13_lv_pmos w=2.00u l=0.13u    ; NOR3, three PMOS in series
xoppc open we_p op2 vdd sg13_lv_pmos w=2.00u l=0.13u   ; NOR3, we_p falls last so it sits nearest the output
xoma opm new vss vss sg13_lv_nmos w=0.60u l=0.13u      ; NOR3 for open_n, drives one inverter of 4.5 um
xomb opm wlen vss vss sg13_lv_nmos w=0.60u l=0.13u     ; NOR3, parallel pull-down
xomc opm we_p vss vss sg13_lv_nmos w=0.60u l=0.13u     ; NOR3, parallel pull-down
xompa om1 new vdd vdd sg13_lv_pmos w=1.20u l=0.13u     ; NOR3, three PMOS in series
xompb om2 wlen om1 vdd sg13_lv_pmos w=1.20u l=0.13u    ; NOR3, three PMOS in series
xompc opm we_p om2 vdd sg13_lv_pmos w=1.20u l=0.13u    ; NOR3, as xoppc
xobn open_n opm vss vss sg13_lv_nmos w=1.50u l=0.13u   ; 15 latches' PMOS gates and 20 fF of wire, about 38 fF, closes with open
xobp open_n opm vdd vdd sg13_lv_pmos w=3.00u l=0.13u   ; twice the NMOS
.ends timing
