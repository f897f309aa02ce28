* sa_offset
.param dv=0 dinit=0
.param vhigh={vdd+min(dv,0)} vlow={vdd-max(dv,0)}
.option method=gear reltol=1e-4

* supply and the two data-line sources, the lower one sits dv below VDD
vsup vdd 0 {vdd}
vdl dlsrc 0 {vhigh}
vdlb dlbsrc 0 {vlow}

* precharge and fire edges, each through an inverter
vpre prein 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
xprep pre_n prein vdd vdd sg13_lv_pmos w=1u l=0.13u     ; drives both precharge gates
xpren pre_n prein 0 0 sg13_lv_nmos w=0.5u l=0.13u       ; drives both precharge gates
vfire firein 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
xsaep sae firein vdd vdd sg13_lv_pmos w=2u l=0.13u      ; sae edge near 50 ps into the amplifier and latch
xsaen sae firein 0 0 sg13_lv_nmos w=1u l=0.13u          ; holds sae low before the edge

* data lines with precharge, 40 fF and the split source behind rppd
xpcl dl pre_n vdd vdd sg13_lv_pmos w=1u l=0.13u         ; array-sized precharge
xpcr dlb pre_n vdd vdd sg13_lv_pmos w=1u l=0.13u        ; array-sized precharge
xcl dl 0 cap_cmim w=5.1u l=5.1u                         ; 40 fF data-line load
xcr dlb 0 cap_cmim w=5.1u l=5.1u                        ; 40 fF data-line load
xrl dlsrc dl 0 rppd w=0.5u l=8u                         ; about 4.3 kOhm, 14 time constants before sae
xrr dlbsrc dlb 0 rppd w=0.5u l=8u                       ; about 4.3 kOhm, 14 time constants before sae

* sense amplifier, output latch and output buffer
xsa dl dlb sae q qb vdd 0 sense_amp
xlat q qb sae dout vdd 0 out_latch
xb1p ob1 dout vdd vdd sg13_lv_pmos w=1.2u l=0.13u       ; output buffer, about 5 fF on dout
xb1n ob1 dout 0 0 sg13_lv_nmos w=0.6u l=0.13u           ; output buffer, about 5 fF on dout
xb2p ob2 ob1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u        ; second buffer stage
xb2n ob2 ob1 0 0 sg13_lv_nmos w=0.6u l=0.13u            ; second buffer stage

* start the output latch opposite to the expected data
.ic v(dout)={vdd*dinit} v(xlat.hold)={vdd*(1-dinit)}

.control
set num_threads=1
save v(q) v(qb) v(dout) v(sae)
let lo = -0.06
let hi = 0.06
let delay = 0
let bad = 0
let trial = 0

* Trials 0 and 1 check both ends of the range, 2 to 10 bisect, and 11 and 12 time the
* latch 20 mV either side of the offset. Trials 0, 1, 11 and 12 must resolve fully and
* move dout.
while trial lt 13
  if trial eq 0
    let dvtry = lo
    let want = 0
  end
  if trial eq 1
    let dvtry = hi
    let want = 1
  end
  if trial gt 1
    let dvtry = (lo + hi) / 2
    let want = 0
  end
  if trial eq 11
    let dvtry = (lo + hi) / 2 - 0.02
    let want = 0
  end
  if trial eq 12
    let dvtry = (lo + hi) / 2 + 0.02
    let want = 1
  end

  * run one read
  let start = 1 - want
  alterparam dv = $&dvtry
  alterparam dinit = $&start
  reset
  tran 5p 5n

  * read the decision at the end
  let last = length(time) - 1
  let vq = v(q)[last]
  let vqb = v(qb)[last]
  let vdout = v(dout)[last]
  let vsupply = v(sae)[last]
  let gotq = vq gt vqb
  let gotd = vdout gt vsupply / 2
  echo "trial $&trial dv $&dvtry q $&vq qb $&vqb dout $&vdout"

  * narrow the interval
  if trial gt 1
    if trial lt 11
      if gotq
        let hi = dvtry
      else
        let lo = dvtry
      end
    end
  end

  * check and time the end and timing trials
  if trial lt 2 or trial gt 10
    if gotq ne want or gotd ne want or abs(vq - vqb) lt 0.8 * vsupply
      let bad = bad + 1
    end
    let vhalf = vsupply / 2
    meas tran t_sae when v(sae)=$&vhalf rise=1
    meas tran t_dout when v(dout)=$&vhalf cross=1
    if t_dout - t_sae gt delay
      let delay = t_dout - t_sae
    end
  end
  let trial = trial + 1
end

* report
if bad eq 0
  let offset = (lo + hi) / 2 * 1000
  let delay_ns = delay * 1e9
  echo "offset_mv = $&offset"
  echo "sae_to_dout_ns = $&delay_ns"
else
  echo "sa_offset: $&bad check trials failed, no offset reported"
end
.endc
.end
