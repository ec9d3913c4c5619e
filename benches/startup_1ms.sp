klobiquad start-up from a 1 ms supply ramp
.include cells/klobiquad.spice

* supply ramp
vsup vcc_src 0 pwl(0 0 1m {vdd})
rsup vcc_src vcc 1

* input at VCC - 0.95 V, 1 kohm each side
binp inp_src 0 v = max(v(vcc) - 0.95, 0)
rinp inp_src inp 1k
rinn inp_src inn 1k

* load: 20 kohm differential, 1 pF each side
rlp outp mid 10k
rln outn mid 10k
clp outp 0 1p
cln outn 0 1p

* RANGE high, QTRIM code 32, pins following the supply through 1 kohm
bhigh high_src 0 v = v(vcc)
rrange high_src range 1k
rq5 high_src q5 1k
rq4 q4 0 1k
rq3 q3 0 1k
rq2 q2 0 1k
rq1 q1 0 1k
rq0 q0 0 1k

xdut vcc 0 inp inn outp outn range q0 q1 q2 q3 q4 q5 klobiquad

.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(vcc) v(outp) v(outn) v(xdut.xbias.sense_q) v(xdut.xbias.sense_f)
* steps of at most 2 us, so the slow ramp costs little
tran 1u 1.1m 0 2u
let vcc = v(vcc)
let outp = v(outp)
let outn = v(outn)
let sense_q = v(xdut.xbias.sense_q)
let sense_f = v(xdut.xbias.sense_f)
wrdata startup.dat vcc sense_q sense_f outp outn
.endc
.end
