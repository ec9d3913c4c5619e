klobiquad overload: a 300 mV peak burst at f0 for 20 cycles, judged against a run without it
.include cells/klobiquad.spice
.param rng=1 amp=0 fb=20meg tb=1u cycles=20

vcc vcc 0 {vdd}
xdut vcc 0 inp inn outp outn range q0 q1 q2 q3 q4 q5 klobiquad

* input at VCC - 0.95 V, burst and AC source in series with 1 kohm each side.
* The burst holds whole cycles, so it ends at a zero crossing.
vcm cm 0 {vdd-0.95}
bsp burstp cm v = {amp/2} * sin(2*pi*{fb}*(time-{tb})) * (time > {tb}) * (time < {tb+cycles/fb})
bsn burstn cm v = {-amp/2} * sin(2*pi*{fb}*(time-{tb})) * (time > {tb}) * (time < {tb+cycles/fb})
vacp sp burstp dc 0 ac 0.5
vacn sn burstn dc 0 ac 0.5 180
rsp sp inp 1k
rsn sn inn 1k

* code 32, the DAC's midscale: the trimmed codes at the three corners lie from 24 to 40,
* and a plain deck cannot trim
vrange rangesrc 0 {rng*vdd}
rrange rangesrc range 1k
vlow low 0 0
vhigh high 0 {vdd}
rq0 low q0 1k
rq1 low q1 1k
rq2 low q2 1k
rq3 low q3 1k
rq4 low q4 1k
rq5 high q5 1k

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
save v(outp) v(outn)

* Each range: f0 from an AC run, then the same transient with and without the burst.
* Both transients share the deck, options and a fixed maximum step of f0/50, since 10 uV
* is below reltol on a 2.5 V node and only their difference can resolve it.
foreach level 1 0
  if $level = 1
    set name = "20m"
    set sweep = ( 4meg 100meg )
  else
    set name = "2m"
    set sweep = ( 0.4meg 10meg )
  end
  alterparam rng = $level
  alterparam amp = 0
  reset
  ac dec 200 $sweep[1] $sweep[2]
  let gain = mag(v(outp) - v(outn))
  meas ac f0 max_at gain
  let period = 1 / f0
  * twelve envelope time constants of Q = 13 after the burst, and a margin of four more
  let tau = 2 * 13 / (2 * pi * f0)
  let tstop = 1u + 20 * period + 16 * tau
  let tmax = period / 50
  set f0 = $&f0
  set tstop = $&tstop
  set tmax = $&tmax
  echo "f0_hz $f0" > overload_{$name}.info
  echo "burst_start_s 1e-6" >> overload_{$name}.info
  echo "burst_cycles 20" >> overload_{$name}.info
  print f0

  alterparam fb = $f0
  alterparam amp = 0
  reset
  tran $tmax $tstop 0 $tmax
  let diff = v(outp) - v(outn)
  let common = (v(outp) + v(outn)) / 2
  wrdata overload_{$name}_quiet.dat diff common

  alterparam amp = 0.3
  reset
  tran $tmax $tstop 0 $tmax
  let diff = v(outp) - v(outn)
  let common = (v(outp) + v(outn)) / 2
  wrdata overload_{$name}_burst.dat diff common
  destroy all
end
.endc
.end
