* klobiquad node 2 common-mode loop, current step on both ranges
.include ../cells/klobiquad.spice
.param vdd=3.3 rng=1 istep=5u

* The run starts from a 10 us supply ramp and the step comes at 30 us, since Newton finds no
* operating point of the whole filter at ss, 3.0 V and -40 C.
vcc vcc 0 pwl(0 0 10u {vdd})
xdut vcc 0 inp inn outp outn range q0 q1 q2 q3 q4 q5 klobiquad

* quiet input at mid window, trim code 32
bcm cm 0 v = max(v(vcc) - 0.95, 0)
rsp cm inp 1k
rsn cm inn 1k
brange rangeg 0 v = {rng} * v(vcc)
rrange rangeg range 1k
vlow low 0 0
bhigh high 0 v = v(vcc)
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
istepp xdut.xcore.n2p 0 pwl(0 0 30u 0 30.002u {istep})
istepn xdut.xcore.n2n 0 pwl(0 0 30u 0 30.002u {istep})

.control
tran 1n 34u 0 20n
let common = (v(xdut.xcore.n2p)+v(xdut.xcore.n2n))/2
meas tran before_20m avg common from=29.5u to=30u
meas tran lowest_20m min common from=30u to=34u
meas tran after_20m avg common from=33.5u to=34u
let overshoot_20m_pct = 100*(after_20m-lowest_20m)/(before_20m-after_20m)
print overshoot_20m_pct

alterparam rng=0
alterparam istep=0.5u
reset
tran 5n 50u 0 50n
let common = (v(xdut.xcore.n2p)+v(xdut.xcore.n2n))/2
meas tran before_2m avg common from=29.5u to=30u
meas tran lowest_2m min common from=30u to=50u
meas tran after_2m avg common from=48u to=50u
let overshoot_2m_pct = 100*(after_2m-lowest_2m)/(before_2m-after_2m)
print overshoot_2m_pct
let overshoot_pct = overshoot_2m_pct
if tran1.overshoot_20m_pct > overshoot_pct
  let overshoot_pct = tran1.overshoot_20m_pct
end
print overshoot_pct
.endc
.end
