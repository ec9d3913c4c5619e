klobiquad mode change: RANGE and the trim code switched while the filter runs, then a small step
.include cells/klobiquad.spice
.param edge=5n tswitch=2u tstep=27u
.param r0=0 r1=1
.param a0=1 a1=1 a2=0 a3=0 a4=0 a5=1
.param b0=1 b1=1 b2=1 b3=1 b4=1 b5=0
.param ain=0.5m

vcc vcc 0 {vdd}
xdut vcc 0 inp inn outp outn range q0 q1 q2 q3 q4 q5 klobiquad

* input at VCC - 0.95 V, 0.5 mV differential step, 1 kohm each side
vcm cm 0 {vdd-0.95}
vsp sp cm dc 0 ac 0.5 pwl(0 0 {tstep} 0 {tstep+2n} {ain/2})
vsn sn cm dc 0 ac 0.5 180 pwl(0 0 {tstep} 0 {tstep+2n} {-ain/2})
rsp sp inp 1k
rsn sn inn 1k

* RANGE and code pins move together at tswitch, each with a 5 ns edge through 1 kohm
vrange rangesrc 0 pwl(0 {r0*vdd} {tswitch} {r0*vdd} {tswitch+edge} {r1*vdd})
rrange rangesrc range 1k
vq0 qsrc0 0 pwl(0 {a0*vdd} {tswitch} {a0*vdd} {tswitch+edge} {b0*vdd})
vq1 qsrc1 0 pwl(0 {a1*vdd} {tswitch} {a1*vdd} {tswitch+edge} {b1*vdd})
vq2 qsrc2 0 pwl(0 {a2*vdd} {tswitch} {a2*vdd} {tswitch+edge} {b2*vdd})
vq3 qsrc3 0 pwl(0 {a3*vdd} {tswitch} {a3*vdd} {tswitch+edge} {b3*vdd})
vq4 qsrc4 0 pwl(0 {a4*vdd} {tswitch} {a4*vdd} {tswitch+edge} {b4*vdd})
vq5 qsrc5 0 pwl(0 {a5*vdd} {tswitch} {a5*vdd} {tswitch+edge} {b5*vdd})
rq0 qsrc0 q0 1k
rq1 qsrc1 q1 1k
rq2 qsrc2 q2 1k
rq3 qsrc3 q3 1k
rq4 qsrc4 q4 1k
rq5 qsrc5 q5 1k

* 20 kohm differential returned to the output common mode, 1 pF per side
rloadp outp ocm 10k
rloadn ocm outn 10k
clp outp 0 1p
cln outn 0 1p

.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(outp) v(outn) v(xdut.xbias.sense_q) v(xdut.xbias.sense_f) v(xdut.xbias.start)

* Code 35 is the 2 MHz range's trimmed code at tt and code 31 the 20 MHz range's, and the
* switch between them flips the four upper bits. Up is RANGE 0 to 1, where the nine switched
* IB2 gates, held at VCC, join the f core's gate line; down is the way back.
foreach range_after 1 0
  if $range_after = 1
    set name = up
    set before = ( 0 1 1 0 0 0 1 )
    set after = ( 1 1 1 1 1 1 0 )
    set sweep = ( 4meg 100meg )
  else
    set name = down
    set before = ( 1 1 1 1 1 1 0 )
    set after = ( 0 1 1 0 0 0 1 )
    set sweep = ( 0.4meg 10meg )
  end

  * f0 after the switch, for the step's windows
  alterparam r0 = $after[1]
  alterparam a0 = $after[2]
  alterparam a1 = $after[3]
  alterparam a2 = $after[4]
  alterparam a3 = $after[5]
  alterparam a4 = $after[6]
  alterparam a5 = $after[7]
  alterparam r1 = $after[1]
  alterparam b0 = $after[2]
  alterparam b1 = $after[3]
  alterparam b2 = $after[4]
  alterparam b3 = $after[5]
  alterparam b4 = $after[6]
  alterparam b5 = $after[7]
  reset
  ac dec 200 $sweep[1] $sweep[2]
  let gain = mag(v(outp) - v(outn))
  meas ac f0 max_at gain
  let period = 1 / f0
  * the step's late window ends about 4.6 envelope time constants of Q = 13 after it
  let tstop = 27u + 10 * period + 6 * 2 * 13 / (2 * pi * f0)
  let tmax = period / 50
  set f0 = $&f0
  set tstop = $&tstop
  set tmax = $&tmax
  echo "f0_hz $f0" > mode_change_{$name}.info
  echo "switch_s 2e-6" >> mode_change_{$name}.info
  echo "step_s 27e-6" >> mode_change_{$name}.info

  alterparam r0 = $before[1]
  alterparam a0 = $before[2]
  alterparam a1 = $before[3]
  alterparam a2 = $before[4]
  alterparam a3 = $before[5]
  alterparam a4 = $before[6]
  alterparam a5 = $before[7]
  reset
  tran $tmax $tstop 0 $tmax
  let sense_q = v(xdut.xbias.sense_q)
  let sense_f = v(xdut.xbias.sense_f)
  let common = (v(outp) + v(outn)) / 2
  let diff = v(outp) - v(outn)
  let start = v(xdut.xbias.start)
  wrdata mode_change_{$name}.dat sense_q sense_f common diff start
  destroy all
end
.endc
.end
