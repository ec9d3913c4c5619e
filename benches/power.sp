* klobiquad supply power, 20 MHz range, highest trim code, specified load
.include ../cells/klobiquad.spice
.param vdd=3.3

vcc vcc 0 {vdd}
xdut vcc 0 inp inn outp outn range q0 q1 q2 q3 q4 q5 klobiquad

* input tone at 20 MHz, 1 mV peak differential, common mode VCC - 0.95 V
vcm cm 0 {vdd-0.95}
vsigp sp cm sin(0 0.5m 20meg)
vsign sn cm sin(0 -0.5m 20meg)
rsp sp inp 1k
rsn sn inn 1k

* range and code pins, code 63 draws the most gain-stage current of any code
vrange rangeg 0 pwl(0 0 5n {vdd})
rrange rangeg range 1k
vq0 qg 0 pwl(0 0 5n {vdd})
rq0 qg q0 1k
rq1 qg q1 1k
rq2 qg q2 1k
rq3 qg q3 1k
rq4 qg q4 1k
rq5 qg q5 1k

* load, 20 kohm differential and 1 pF per side
rload outp outn 20k
clp outp 0 1p
cln outn 0 1p

.tran 1n 4u 0 1n
.meas tran isupply avg i(vcc) from=2u to=4u
.meas tran power_mw param='-isupply*vdd*1e3'
.end
