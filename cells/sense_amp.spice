* sense_amp
.subckt sense_amp dl dlb sae q qb vdd vss
* isolation gate delay
* The passes open about 40 ps after the footer turns on, so the data lines hold the common
* mode while the tail falls. Without it both nodes dip to the NMOS threshold and regenerate slowly.
xd1p saen sae vdd vdd sg13_lv_pmos w=0.3u l=0.25u       ; long channel sets the isolation delay
xd1n saen sae vss vss sg13_lv_nmos w=0.15u l=0.25u      ; long channel sets the isolation delay
xd2p isog saen vdd vdd sg13_lv_pmos w=0.3u l=0.25u      ; long channel sets the isolation delay
xd2n isog saen vss vss sg13_lv_nmos w=0.15u l=0.25u     ; long channel sets the isolation delay

* isolation passes
xisl dl isog q vdd sg13_lv_pmos w=0.6u l=0.13u          ; follows the split in well under 100 ps, little junction
xisr dlb isog qb vdd sg13_lv_pmos w=0.6u l=0.13u        ; mirror of xisl

* cross-coupled latch
xpl q qb vdd vdd sg13_lv_pmos w=2u l=0.13u              ; restores the winning node after the dip
xpr qb q vdd vdd sg13_lv_pmos w=2u l=0.13u              ; mirror of xpl
xnl q qb tail vss sg13_lv_nmos w=3u l=0.3u ng=2         ; 0.9 um2 sets the offset, about 4 mV of Vt sigma
xnr qb q tail vss sg13_lv_nmos w=3u l=0.3u ng=2         ; mirror of xnl
xfoot tail sae vss vss sg13_lv_nmos w=2u l=0.13u        ; pulls the tail down within the sae edge
.ends sense_amp
