* klobiquad node 2 common-mode loop, current step on both ranges
.include ../cells/klobiquad.spice
.param vdd=3.3 rng=1 istep=5u

vcc vcc 0 {vdd}
xdut vcc 0 inp inn outp outn range q0 q1 q2 q3 q4 q5 klobiquad

* quiet input at mid window, trim code 32
vcm cm 0 {vdd-0.95}
rsp cm inp 1k
rsn cm inn 1k
vrange rangeg 0 {rng*vdd}
rrange rangeg range 1k
vlow low 0 0
vhigh high 0 {vdd}
rq0 low q0 1k
rq1 low q1 1k
rq2 low q2 1k
rq3 low q3 1k
rq4 low q4 1k
rq5 high q5 1k

rload outp outn 20k
clp outp 0 1p
cln outn 0 1p

* equal currents drawn from both sides of node 2, about 5 % of its load current
istepp xdut.xcore.n2p 0 pwl(0 0 1u 0 1.002u {istep})
istepn xdut.xcore.n2n 0 pwl(0 0 1u 0 1.002u {istep})

.control
tran 1n 4u
let common = (v(xdut.xcore.n2p)+v(xdut.xcore.n2n))/2
meas tran before_20m avg common from=0.5u to=1u
meas tran lowest_20m min common from=1u to=4u
meas tran after_20m avg common from=3.5u to=4u
let overshoot_20m_pct = 100*(after_20m-lowest_20m)/(before_20m-after_20m)
print overshoot_20m_pct

alterparam rng=0
alterparam istep=0.5u
reset
tran 5n 20u
let common = (v(xdut.xcore.n2p)+v(xdut.xcore.n2n))/2
meas tran before_2m avg common from=0.5u to=1u
meas tran lowest_2m min common from=1u to=20u
meas tran after_2m avg common from=18u to=20u
let overshoot_2m_pct = 100*(after_2m-lowest_2m)/(before_2m-after_2m)
print overshoot_2m_pct
let overshoot_pct = overshoot_2m_pct
if tran1.overshoot_20m_pct > overshoot_pct
  let overshoot_pct = tran1.overshoot_20m_pct
end
print overshoot_pct
.endc
.end
