* out_latch
.subckt out_latch q qb sae dout vdd vss
* input inverters
* Only these gates load q and qb. Their load does not depend on the stored data, so the
* latch adds no offset that depends on the last read.
xqp qi q vdd vdd sg13_lv_pmos w=0.6u l=0.13u            ; strong pull-up raises qi early as q falls
xqn qi q vss vss sg13_lv_nmos w=0.3u l=0.13u            ; small, keeps the load on q low
xqbp qbi qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u         ; mirror of xqp
xqbn qbi qb vss vss sg13_lv_nmos w=0.3u l=0.13u         ; mirror of xqn

* set and reset stage, precharged high while sae is low
* It compares qi with qbi through one tail, so the common-mode dip of the amplifier cannot
* set both sides.
xps s sae vdd vdd sg13_lv_pmos w=0.3u l=0.13u           ; restores s before the next read
xpsb sb sae vdd vdd sg13_lv_pmos w=0.3u l=0.13u         ; mirror of xps
xcs s sb vdd vdd sg13_lv_pmos w=0.3u l=0.13u            ; holds the losing side high
xcsb sb s vdd vdd sg13_lv_pmos w=0.3u l=0.13u           ; mirror of xcs
xsl s qbi tail vss sg13_lv_nmos w=1u l=0.13u            ; wide, nothing fights it once sae is high
xsr sb qi tail vss sg13_lv_nmos w=1u l=0.13u            ; mirror of xsl
xfoot tail sae vss vss sg13_lv_nmos w=2u l=0.13u        ; twice one side, so the pair sets the current

* reset path inverter
xsbip sbn sb vdd vdd sg13_lv_pmos w=0.6u l=0.13u        ; drives xdn, fast rise
xsbin sbn sb vss vss sg13_lv_nmos w=0.3u l=0.13u        ; restores sbn low while sb is precharged

* output driver and keeper
xup dout s vdd vdd sg13_lv_pmos w=1u l=0.13u            ; drives the 5 fF output buffer up
xdn dout sbn vss vss sg13_lv_nmos w=0.6u l=0.13u        ; drives the 5 fF output buffer down
xkp1 hold dout vdd vdd sg13_lv_pmos w=0.15u l=0.13u     ; minimum keeper sense inverter
xkn1 hold dout vss vss sg13_lv_nmos w=0.15u l=0.13u     ; minimum keeper sense inverter
xkp2 dout hold vdd vdd sg13_lv_pmos w=0.15u l=0.4u      ; weak, xdn overrides it
xkn2 dout hold vss vss sg13_lv_nmos w=0.15u l=0.4u      ; weak, xup overrides it
.ends out_latch
