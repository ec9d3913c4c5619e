klobiquad self-heating: gain-stage pair at the 20 MHz currents, AC with and without the thermal network
.param pair=0 cascode=0 itail=208u

vcc vcc 0 {vdd}

* pair as in kq_gain: two Nx=10 per side, 52 uA each at code 32, bases at node 1's level
xq11a xd inp tail 0 npn13G2 Nx=10 selft={pair}
xq11b xd inp tail 0 npn13G2 Nx=10 selft={pair}
xq12a xc inn tail 0 npn13G2 Nx=10 selft={pair}
xq12b xc inn tail 0 npn13G2 Nx=10 selft={pair}
xq13 d vcas xd 0 npn13G2 Nx=10 selft={cascode}
xq14 c vcas xc 0 npn13G2 Nx=10 selft={cascode}
itail tail 0 {itail}

* six rsil units per side, as RC
xrc1a vcc rc1a 0 rsil w=1u l=10u
xrc1b rc1a rc1b 0 rsil w=1u l=10u
xrc1c rc1b rc1c 0 rsil w=1u l=10u
xrc1d rc1c rc1d 0 rsil w=1u l=10u
xrc1e rc1d rc1e 0 rsil w=1u l=10u
xrc1f rc1e c 0 rsil w=1u l=10u
xrc2a vcc rc2a 0 rsil w=1u l=10u
xrc2b rc2a rc2b 0 rsil w=1u l=10u
xrc2c rc2b rc2c 0 rsil w=1u l=10u
xrc2d rc2c rc2d 0 rsil w=1u l=10u
xrc2e rc2d rc2e 0 rsil w=1u l=10u
xrc2f rc2e d 0 rsil w=1u l=10u

* node 1 sits one diode drop under VCC, the cascode base 0.2 V under it
vcas vcas 0 {vdd-0.2}
vbase base 0 {vdd-0.72}
vinp inp base dc 0 ac 0.5
vinn inn base dc 0 ac 0.5 180

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(c) v(d) v(tail) v(xd) v(xq11a.t) v(xq13.t)

* self-heating off, in the cascodes alone, in the pair alone, in both
set first = 1
foreach heat_pair 0 1
 foreach heat_cascode 0 1
  alterparam pair = $heat_pair
  alterparam cascode = $heat_cascode
  reset
  op
  print v(xq11a.t) v(xq13.t)
  ac dec 50 10k 200meg
  let gain = mag(v(c) - v(d))
  meas ac g10k find gain at=10k
  meas ac g200k find gain at=0.2meg
  meas ac g2m find gain at=2meg
  meas ac g20m find gain at=20meg
  if $first = 1
    set first = 0
    let base = vector(4)
    let base[0] = g10k
    let base[1] = g200k
    let base[2] = g2m
    let base[3] = g20m
    set baseplot = $curplot
  else
    echo "self-heating in the pair $heat_pair, in the cascodes $heat_cascode: gain change at 10 kHz, 0.2, 2 and 20 MHz"
    let change_10k_pct = 100 * (g10k / {$baseplot}.base[0] - 1)
    let change_200k_pct = 100 * (g200k / {$baseplot}.base[1] - 1)
    let change_2m_pct = 100 * (g2m / {$baseplot}.base[2] - 1)
    let change_20m_pct = 100 * (g20m / {$baseplot}.base[3] - 1)
    print change_10k_pct change_200k_pct change_2m_pct change_20m_pct
  end
 end
end
.endc
.end
