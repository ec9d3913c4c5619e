klobiquad Q trim DAC, all 64 codes in one transient staircase

* benches/dac.py puts the corner's header and the cells before this and sets tail_v to
* the gain stage tail voltage of a whole filter at code 0 on the 20 MHz range.
.param tail_v=0

* The run starts from a 4 us supply ramp, as the bias does in use. A 2 us ramp lost the
* timestep at ff, -40 C and 3.6 V with best-case passives.
vcc VCC 0 pwl(0 0 4u {vdd})
xbias VCC 0 RANGE IB1 IB2 IB3 kq_bias
xdac VCC 0 IB3 ITAIL QTRIM0 QTRIM1 QTRIM2 QTRIM3 QTRIM4 QTRIM5 kq_dac

* core loads for IB1 and IB2
xmb1 IB1 IB1 0 0 sg13_hv_nmos w=10u l=2u ng=2 ad=4p as=4p pd=22u ps=22u
xmb2 IB2 IB2 0 0 sg13_hv_nmos w=24u l=4u ng=2 ad=9.6p as=9.6p pd=50u ps=50u

* The gain stage tail is held at the voltage that a whole filter of the same corner and sample
* gives it at code 0, the lowest loop gain. Across the codes the real tail rises by up to
* VT ln 1.25 (6 mV at 27 C) over this.
vtail TAILSRC 0 dc {tail_v}
vsense TAILSRC ITAIL 0

* 20 MHz range
brange RANGESRC 0 v = v(VCC)
rrange RANGESRC RANGE 1k

* Code c is held from 8 us + 2 us c to 8 us + 2 us (c + 1), with 20 ns edges centred on the
* boundaries. Code 0 gets 10 us so that the bias settles first.
vq0 QSRC0 0 pulse(0 {vdd} 9.99u 20n 20n 1.98u 4u)
vq1 QSRC1 0 pulse(0 {vdd} 11.99u 20n 20n 3.98u 8u)
vq2 QSRC2 0 pulse(0 {vdd} 15.99u 20n 20n 7.98u 16u)
vq3 QSRC3 0 pulse(0 {vdd} 23.99u 20n 20n 15.98u 32u)
vq4 QSRC4 0 pulse(0 {vdd} 39.99u 20n 20n 31.98u 64u)
vq5 QSRC5 0 pulse(0 {vdd} 71.99u 20n 20n 63.98u 128u)
rq0 QSRC0 QTRIM0 1k
rq1 QSRC1 QTRIM1 1k
rq2 QSRC2 QTRIM2 1k
rq3 QSRC3 QTRIM3 1k
rq4 QSRC4 QTRIM4 1k
rq5 QSRC5 QTRIM5 1k

.control
set num_threads=1
save i(vsense) v(TAILSRC)
tran 20n 136u

* sample 100 ns before the end of each code
linearize
set staircase = $curplot
setplot new
let step = 20n
let settle = 100n
let code = vector(64)
* A code that is not sampled keeps -1, which measure.dac refuses.
let itail = code * 0 - 1
let c = 0
while c < 64
  let index = floor((8u + 2u * (c + 1) - settle) / step + 0.5)
  let itail[c] = {$staircase}.vsense#branch[index]
  let c = c + 1
end
setscale code
set wr_singlescale
wrdata dac_codes.txt itail
.endc

.end
