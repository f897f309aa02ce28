moswlvm model bench: sense amplifier offsets, one bisection a copy
* model/model_bench.py fills the marked fields and repeats the copy lines, then runs this deck.
.include @@HEADER@@
.include @@NETLIST@@
.option method=gear reltol=1e-4

* supply, and the precharge and fire edges that every copy's own inverters receive
vsup vdd 0 {vdd}
vpre prein 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vfire firein 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)

@@COPIES@@

.control
set num_threads=1
option numdgt=7
let ncopy = @@NCOPY@@
let lo = vector(ncopy) * 0 - 0.06
let hi = vector(ncopy) * 0 + 0.06
let dv = vector(ncopy) * 0
let qd = vector(ncopy) * 0

* bisect every copy at once, each on its own split
let trial = 0
while trial lt @@NSTEP@@
  let dv = (lo + hi) / 2
@@ALTER@@
  reset
  tran 5p 5n
  let last = length(time) - 1
@@DECIDE@@
  let hi = qd * dv + (1 - qd) * hi
  let lo = (1 - qd) * dv + qd * lo
  let trial = trial + 1
end
let k = 0
while k lt ncopy
  let low = lo[k]
  let high = hi[k]
  echo OFFSET $&k $&low $&high
  let k = k + 1
end
rusage time
.endc
.end
