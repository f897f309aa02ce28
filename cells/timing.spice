* timing
.subckt timing clk tog acc wr pre_n wlen we_p sae vddwl vdd vss

* access latch, holds the last tog while clk is high
* tog flips with the controller's other outputs at the start of an access, so a new access shows
* as tog against its held copy. The word line then waits for the same bridge and buffer delay as
* row, column and data, at every corner, and an idle cycle toggles nothing past this latch.
xckn clk_n clk vss vss sg13_lv_nmos w=0.30u l=0.13u      ; local clock complement, two gates
xckp clk_n clk vdd vdd sg13_lv_pmos w=0.60u l=0.13u      ; twice the NMOS
xtgn tog clk_n held vss sg13_lv_nmos w=0.30u l=0.13u     ; transparent while clk is low
xtgp tog clk held vdd sg13_lv_pmos w=0.30u l=0.13u       ; transparent while clk is low
xhbn held_n held vss vss sg13_lv_nmos w=0.30u l=0.13u    ; latch inverter
xhbp held_n held vdd vdd sg13_lv_pmos w=0.60u l=0.13u    ; twice the NMOS
xkfn held_f held_n vss vss sg13_lv_nmos w=0.15u l=0.13u  ; weak feedback, overridden by the transmission gate
xkfp held_f held_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u  ; weak feedback
xkgn held_f clk held vss sg13_lv_nmos w=0.15u l=0.13u    ; feedback closed while clk is high
xkgp held_f clk_n held vdd sg13_lv_pmos w=0.15u l=0.13u  ; feedback closed while clk is high

* new access, tog differs from its held copy
xtin tog_n tog vss vss sg13_lv_nmos w=0.30u l=0.13u      ; local complement
xtip tog_n tog vdd vdd sg13_lv_pmos w=0.60u l=0.13u      ; twice the NMOS
xxna same tog xa1 vss sg13_lv_nmos w=0.60u l=0.13u       ; XNOR as AOI22, pulls low when tog and held differ
xxnb xa1 held_n vss vss sg13_lv_nmos w=0.60u l=0.13u     ; two in series
xxnc same tog_n xa2 vss sg13_lv_nmos w=0.60u l=0.13u     ; other half of the AOI22
xxnd xa2 held vss vss sg13_lv_nmos w=0.60u l=0.13u       ; two in series
xxpa xp1 tog vdd vdd sg13_lv_pmos w=1.20u l=0.13u        ; pull-up pair, tog or held_n
xxpb xp1 held_n vdd vdd sg13_lv_pmos w=1.20u l=0.13u     ; two in series with the next pair
xxpc same tog_n xp1 vdd sg13_lv_pmos w=1.20u l=0.13u     ; pull-up pair, tog_n or held
xxpd same held xp1 vdd sg13_lv_pmos w=1.20u l=0.13u      ; two in series with the first pair
xnwn new same vss vss sg13_lv_nmos w=0.30u l=0.13u       ; new access, drives precharge and enable
xnwp new same vdd vdd sg13_lv_pmos w=0.60u l=0.13u       ; twice the NMOS

* enable delay, covers predecode, column select and data at ff_hot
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
.ends timing
