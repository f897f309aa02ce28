sweep of one cell made asymmetric by a series gate source
* the harness adds the models and cells/sram_cell.spice
.param vdd=1.2 vasym=0 lev=0.8 r=1 d1=0 d2=1 d3=0 d4=1 nw=4
.option method=gear reltol=1e-4

* asymmetric cell: the pass gate on the bit-line side sees the word line plus vasym
.subckt asym_cell bl blb wl vdd vss
xpgl bl wlp q vss sg13_lv_nmos w=0.15u l=0.13u
evasym wlp wl vol='vasym'
xpgr blb wl qb vss sg13_lv_nmos w=0.15u l=0.13u
xpdl q qb vss vss sg13_lv_nmos w=0.30u l=0.13u
xpdr qb q vss vss sg13_lv_nmos w=0.30u l=0.13u
xpul q qb vdd vdd sg13_lv_pmos w=0.15u l=0.30u
xpur qb q vdd vdd sg13_lv_pmos w=0.15u l=0.30u
.ends asym_cell

vdd vdd 0 {vdd}
* slot k is 10 ns, word line high from 2 ns to 5 ns, reset in slot 0 at 0.975 V
vwl wl 0 pwl(0 0 2n 0 2.1n 0.975 5n 0.975 5.1n 0
+ 12n 0 12.1n {lev*(nw>0)} 15n {lev*(nw>0)} 15.1n 0
+ 22n 0 22.1n {lev*(nw>1)} 25n {lev*(nw>1)} 25.1n 0
+ 32n 0 32.1n {lev*(nw>2)} 35n {lev*(nw>2)} 35.1n 0
+ 42n 0 42.1n {lev*(nw>3)} 45n {lev*(nw>3)} 45.1n 0)
vbl bls 0 pwl(0 {vdd*r} 10n {vdd*r} 10.1n {vdd*d1} 20n {vdd*d1} 20.1n {vdd*d2} 30n {vdd*d2} 30.1n {vdd*d3}
+ 40n {vdd*d3} 40.1n {vdd*d4})
vblb blbs 0 pwl(0 {vdd*(1-r)} 10n {vdd*(1-r)} 10.1n {vdd*(1-d1)} 20n {vdd*(1-d1)} 20.1n {vdd*(1-d2)}
+ 30n {vdd*(1-d2)} 30.1n {vdd*(1-d3)} 40n {vdd*(1-d3)} 40.1n {vdd*(1-d4)})
rbl bls bl 1k
rblb blbs blb 1k
cbl bl 0 40f
cblb blb 0 40f
x1 bl blb wl vdd 0 asym_cell
.ic v(x1.q)=0.6 v(x1.qb)=0.6

.control
set num_threads=1
echo MACRO vdd 1.2
echo CALDONE 1 0
let lev = 0.80
let index = 0
while lev > 0.62
  alterparam lev = $&lev

  * full sweep step, reset to P at 0.975 V, then ~P, P, ~P, P at the level
  alterparam r = 1
  alterparam d1 = 0
  alterparam d2 = 1
  alterparam d3 = 0
  alterparam d4 = 1
  alterparam nw = 4
  reset
  tran 50p 50n
  meas tran q1 find v(x1.q) at=19n
  meas tran q2 find v(x1.q) at=29n
  meas tran q3 find v(x1.q) at=39n
  meas tran q4 find v(x1.q) at=49n
  let fail = (q1 gt 0.6) + (q2 lt 0.6) + (q3 gt 0.6) + (q4 lt 0.6)
  echo LEVEL $&index $&lev $&lev $&fail 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0

  * one direction, 1 to 0
  alterparam nw = 1
  reset
  tran 50p 20n
  meas tran qa find v(x1.q) at=19n
  let fa = qa gt 0.6
  echo DIR10 $&lev $&fa

  * other direction, 0 to 1
  alterparam r = 0
  alterparam d1 = 1
  reset
  tran 50p 20n
  meas tran qb find v(x1.q) at=19n
  let fb = qb lt 0.6
  echo DIR01 $&lev $&fb

  let lev = lev - 0.0025
  let index = index + 1
end
echo SWEEPEND $&index
.endc
.end
