sense amp: input offset of 16 amplifiers by bisection, resolve time at 100 mV split
vdd vdd 0 {vdd}
.csparam supply={vdd}

* one column's read path, with dv = v(bl) - v(blb) from a split source through 5 kohm onto
* 25 fF. ISO = SAE or WDEN (WDEN low) comes through a kit OR gate, so isolation turns off a
* gate delay after the latch fires, as in the core.
.subckt sa_slice vdd sae_src so sob sae q dv=0
vbl bls 0 pwl(0 {vdd} 0.2n {vdd} 0.4n {vdd-max(0,-dv)})
vblb blbs 0 pwl(0 {vdd} 0.2n {vdd} 0.4n {vdd-max(0,dv)})
rbl bls bl 5k
rblb blbs blb 5k
cbl bl 0 25f
cblb blb 0 25f
xbsae sae_src 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2
xoriso sae 0 0 0 vdd vdd iso sky130_fd_sc_hd__or2_2
xsa bl blb sae iso so sob vdd 0 sense_amp
xol so sob sae q vdd 0 out_latch
xbq q 0 0 vdd vdd qx sky130_fd_sc_hd__buf_2
cq q 0 10f
.ends

.param dv0=0 dv1=0 dv2=0 dv3=0 dv4=0 dv5=0 dv6=0 dv7=0
.param dv8=0 dv9=0 dv10=0 dv11=0 dv12=0 dv13=0 dv14=0 dv15=0
.param qinit=0
vsae sae_src 0 pwl(0 0 1.0n 0 1.1n {vdd})
xs0 vdd sae_src so0 sob0 sae0 q0 sa_slice dv={dv0}
xs1 vdd sae_src so1 sob1 sae1 q1 sa_slice dv={dv1}
xs2 vdd sae_src so2 sob2 sae2 q2 sa_slice dv={dv2}
xs3 vdd sae_src so3 sob3 sae3 q3 sa_slice dv={dv3}
xs4 vdd sae_src so4 sob4 sae4 q4 sa_slice dv={dv4}
xs5 vdd sae_src so5 sob5 sae5 q5 sa_slice dv={dv5}
xs6 vdd sae_src so6 sob6 sae6 q6 sa_slice dv={dv6}
xs7 vdd sae_src so7 sob7 sae7 q7 sa_slice dv={dv7}
xs8 vdd sae_src so8 sob8 sae8 q8 sa_slice dv={dv8}
xs9 vdd sae_src so9 sob9 sae9 q9 sa_slice dv={dv9}
xs10 vdd sae_src so10 sob10 sae10 q10 sa_slice dv={dv10}
xs11 vdd sae_src so11 sob11 sae11 q11 sa_slice dv={dv11}
xs12 vdd sae_src so12 sob12 sae12 q12 sa_slice dv={dv12}
xs13 vdd sae_src so13 sob13 sae13 q13 sa_slice dv={dv13}
xs14 vdd sae_src so14 sob14 sae14 q14 sa_slice dv={dv14}
xs15 vdd sae_src so15 sob15 sae15 q15 sa_slice dv={dv15}
.ic v(q0)={qinit} v(q1)={qinit} v(q2)={qinit} v(q3)={qinit}
+ v(q4)={qinit} v(q5)={qinit} v(q6)={qinit} v(q7)={qinit}
+ v(q8)={qinit} v(q9)={qinit} v(q10)={qinit} v(q11)={qinit}
+ v(q12)={qinit} v(q13)={qinit} v(q14)={qinit} v(q15)={qinit}

.control
set num_threads=1
let count = 16
let lo = 0*vector(count) - 0.08
let hi = 0*vector(count) + 0.08

* bisection, all 16 at once: a 1 read (SOB low) at dv means the offset lies below dv.
* An amplifier that never decides one way walks to a bound and fails the limit.
let step = 0
while step < 9
  let mid = (lo + hi)/2
  let i = 0
  while i < count
    let m = mid[i]
    alterparam dv$&i = $&m
    let i = i + 1
  end
  reset
  tran 10p 1.8n
  let i = 0
  while i < count
    let so = v(so$&i)
    let sob = v(sob$&i)
    let last = length(so) - 1
    if sob[last] < so[last]
      let hi[i] = mid[i]
    else
      let lo[i] = mid[i]
    end
    let i = i + 1
  end
  destroy
  let step = step + 1
end
let offset = 1000*(lo + hi)/2
let sa_offset_mv = vecmax(abs(offset))
let sa_offset_mean_mv = mean(offset)
let sa_offset_sigma_mv = sqrt(mean((offset - sa_offset_mean_mv)^2))
print offset
echo "sa_offset_mv = $&sa_offset_mv"
echo "sa_offset_mean_mv = $&sa_offset_mean_mv"
echo "sa_offset_sigma_mv = $&sa_offset_sigma_mv"

* resolve: 100 mV each way, SAE 50% to the falling output at 10% of VDD, and to Q at 50%;
* a measure that fails leaves its 1 s entry, so the limit fails
let half = supply/2
let tenth = supply/10
let resolve = 0*vector(2*count) + 1
let toq = 0*vector(2*count) + 1
let polarity = 0
while polarity < 2
  let i = 0
  while i < count
    if polarity = 0
      alterparam dv$&i = 0.1
    else
      alterparam dv$&i = -0.1
    end
    let i = i + 1
  end
  if polarity = 0
    alterparam qinit = 0
  else
    alterparam qinit = $&supply
  end
  reset
  tran 10p 1.8n
  let i = 0
  while i < count
    let k = polarity*count + i
    if polarity = 0
      meas tran tres$&k trig v(sae$&i) val=$&half rise=1 targ v(sob$&i) val=$&tenth fall=1 > /dev/null
      meas tran tq$&k trig v(sae$&i) val=$&half rise=1 targ v(q$&i) val=$&half rise=1 > /dev/null
    else
      meas tran tres$&k trig v(sae$&i) val=$&half rise=1 targ v(so$&i) val=$&tenth fall=1 > /dev/null
      meas tran tq$&k trig v(sae$&i) val=$&half rise=1 targ v(q$&i) val=$&half fall=1 > /dev/null
    end
    let resolve[k] = tres$&k
    let toq[k] = tq$&k
    let i = i + 1
  end
  destroy
  let polarity = polarity + 1
end
let sa_resolve_ps = 1e12*vecmax(resolve)
let sa_q_ps = 1e12*vecmax(toq)
echo "sa_resolve_ps = $&sa_resolve_ps"
echo "sa_q_ps = $&sa_q_ps"
.endc
.end
