* timing
.subckt timing clk acc wr pre_n wlen we_p sae vddwl vdd vss

* clock delay for the decode, about 0.6 ns at tt
xd1n d1 clk vss vss sg13_lv_nmos w=0.15u l=0.40u     ; long channel, about 0.1 ns a stage
xd1p d1 clk vdd vdd sg13_lv_pmos w=0.30u l=0.40u     ; twice the NMOS for a balanced edge
xd2n d2 d1 vss vss sg13_lv_nmos w=0.15u l=0.40u      ; as xd1n
xd2p d2 d1 vdd vdd sg13_lv_pmos w=0.30u l=0.40u      ; as xd1p
xd3n d3 d2 vss vss sg13_lv_nmos w=0.15u l=0.40u      ; as xd1n
xd3p d3 d2 vdd vdd sg13_lv_pmos w=0.30u l=0.40u      ; as xd1p
xd4n d4 d3 vss vss sg13_lv_nmos w=0.15u l=0.40u      ; as xd1n
xd4p d4 d3 vdd vdd sg13_lv_pmos w=0.30u l=0.40u      ; as xd1p
xd5n d5 d4 vss vss sg13_lv_nmos w=0.15u l=0.40u      ; as xd1n
xd5p d5 d4 vdd vdd sg13_lv_pmos w=0.30u l=0.40u      ; as xd1p
xd6n clkd d5 vss vss sg13_lv_nmos w=0.30u l=0.13u    ; last stage sharp, drives three gates
xd6p clkd d5 vdd vdd sg13_lv_pmos w=0.60u l=0.13u    ; twice the NMOS for a balanced edge

* access decode, rd = acc and not wr
xian acc_n acc vss vss sg13_lv_nmos w=0.30u l=0.13u   ; local complement
xiap acc_n acc vdd vdd sg13_lv_pmos w=0.60u l=0.13u   ; twice the NMOS
xiwn wr_n wr vss vss sg13_lv_nmos w=0.30u l=0.13u     ; local complement
xiwp wr_n wr vdd vdd sg13_lv_pmos w=0.60u l=0.13u     ; twice the NMOS
xrdna rd_n acc rdm vss sg13_lv_nmos w=0.60u l=0.13u   ; NAND2, two in series
xrdnb rdm wr_n vss vss sg13_lv_nmos w=0.60u l=0.13u   ; NAND2, two in series
xrdpa rd_n acc vdd vdd sg13_lv_pmos w=0.45u l=0.13u   ; parallel pull-up
xrdpb rd_n wr_n vdd vdd sg13_lv_pmos w=0.45u l=0.13u  ; parallel pull-up
xrdin rd rd_n vss vss sg13_lv_nmos w=0.30u l=0.13u    ; restores rd
xrdip rd rd_n vdd vdd sg13_lv_pmos w=0.60u l=0.13u    ; twice the NMOS

* precharge off while (clk or clkd) and acc, so it stays off until clkd falls
xorna orn clk vss vss sg13_lv_nmos w=0.30u l=0.13u     ; NOR2, parallel pull-down
xornb orn clkd vss vss sg13_lv_nmos w=0.30u l=0.13u    ; NOR2, parallel pull-down
xorpa orn clk orpm vdd sg13_lv_pmos w=1.20u l=0.13u    ; NOR2, two PMOS in series
xorpb orpm clkd vdd vdd sg13_lv_pmos w=1.20u l=0.13u   ; NOR2, two PMOS in series
xpna pre_i orn vss vss sg13_lv_nmos w=0.30u l=0.13u    ; NOR2 of orn and acc_n gives pre_i
xpnb pre_i acc_n vss vss sg13_lv_nmos w=0.30u l=0.13u  ; NOR2, parallel pull-down
xppa pre_i orn prpm vdd sg13_lv_pmos w=1.20u l=0.13u   ; NOR2, two PMOS in series
xppb prpm acc_n vdd vdd sg13_lv_pmos w=1.20u l=0.13u   ; NOR2, two PMOS in series
xpb1n pre_b pre_i vss vss sg13_lv_nmos w=0.60u l=0.13u ; buffer stage one, fan-out of four
xpb1p pre_b pre_i vdd vdd sg13_lv_pmos w=1.20u l=0.13u ; twice the NMOS
xpb2n pre_n pre_b vss vss sg13_lv_nmos w=2.00u l=0.13u ; drives 17 precharge cells, about 60 fF
xpb2p pre_n pre_b vdd vdd sg13_lv_pmos w=4.00u l=0.13u ; twice the NMOS

* word-line enable, clk and clkd and acc, ended by SAE on a read
xkna kill sae_i kim vss sg13_lv_nmos w=0.60u l=0.13u   ; NAND2 of sae_i and rd, two in series
xknb kim rd vss vss sg13_lv_nmos w=0.60u l=0.13u       ; NAND2, two in series
xkpa kill sae_i vdd vdd sg13_lv_pmos w=0.45u l=0.13u   ; parallel pull-up
xkpb kill rd vdd vdd sg13_lv_pmos w=0.45u l=0.13u      ; parallel pull-up
xena wlen_n clk em1 vss sg13_lv_nmos w=1.20u l=0.13u   ; NAND4, four in series
xenb em1 clkd em2 vss sg13_lv_nmos w=1.20u l=0.13u     ; NAND4, four in series
xenc em2 acc em3 vss sg13_lv_nmos w=1.20u l=0.13u      ; NAND4, four in series
xend em3 kill vss vss sg13_lv_nmos w=1.20u l=0.13u     ; NAND4, four in series
xepa wlen_n clk vdd vdd sg13_lv_pmos w=0.45u l=0.13u   ; parallel pull-up
xepb wlen_n clkd vdd vdd sg13_lv_pmos w=0.45u l=0.13u  ; parallel pull-up
xepc wlen_n acc vdd vdd sg13_lv_pmos w=0.45u l=0.13u   ; parallel pull-up
xepd wlen_n kill vdd vdd sg13_lv_pmos w=0.45u l=0.13u  ; parallel pull-up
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
xrwdn rwl rwlb vss vss sg13_lv_nmos w=0.60u l=0.13u    ; same as wl_driver
xrwdp rwl rwlb vddwl vddwl sg13_lv_pmos w=1.50u l=0.13u ; same as wl_driver, source and well on VDD_WL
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
