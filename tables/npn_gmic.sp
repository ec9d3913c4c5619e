npn13G2 gm/IC sweep at VCE 0.8 V, Nx 1 and 10
.lib cornerHBT.lib hbt_typ

vce1 c1 0 0.8
vbe1 b1 0 0.7 ac 1
xq1 c1 b1 0 0 npn13G2 Nx=1

vce10 c10 0 0.8
vbe10 b10 0 0.7 ac 1
xq10 c10 b10 0 0 npn13G2 Nx=10

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

foreach tc -40 27 85
  option temp=$tc

  * collector current at 0.80 and 0.85 V, for gm, beta and ro
  alter vce1 dc=0.8
  alter vce10 dc=0.8
  dc vbe1 0.3 1.05 0.002
  let ic = -i(vce1)
  let ib = -i(vbe1)
  wrdata npn_nx1_{$tc}_lo.dat ic ib
  dc vbe10 0.3 1.05 0.002
  let ic = -i(vce10)
  let ib = -i(vbe10)
  wrdata npn_nx10_{$tc}_lo.dat ic ib
  alter vce1 dc=0.85
  alter vce10 dc=0.85
  dc vbe1 0.3 1.05 0.002
  let ic = -i(vce1)
  wrdata npn_nx1_{$tc}_hi.dat ic
  dc vbe10 0.3 1.05 0.002
  let ic = -i(vce10)
  wrdata npn_nx10_{$tc}_hi.dat ic
  alter vce1 dc=0.8
  alter vce10 dc=0.8

  * unity current gain with the collector shorted
  setplot const
  let vb = 0.45
  while const.vb < 1.0001
    alter vbe1 dc=$&const.vb
    alter vbe10 dc=$&const.vb
    ac dec 10 1e3 1e12
    let h1 = db(i(vce1)/i(vbe1))
    let h10 = db(i(vce10)/i(vbe10))
    let ft1 = -1
    let ft10 = -1
    meas ac ft1 when h1=0
    meas ac ft10 when h10=0
    echo "ftrow $tc $&const.vb $&ft1 $&ft10"
    destroy
    let const.vb = const.vb + 0.01
  end
end
.endc
.end
