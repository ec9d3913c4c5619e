sg13_hv_nmos and sg13_hv_pmos gm/ID sweep at |VDS| 1.0 V, W 10 um
.lib cornerMOShv.lib mos_tt

vgn gn 0 1.0
vdn dn 0 1.0
vgp gp 0 -1.0
vdp dp 0 -1.0

xn0p45 dn gn 0 0 sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xn1 dn gn 0 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xn2 dn gn 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xn5 dn gn 0 0 sg13_hv_nmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xn10 dn gn 0 0 sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u

xp0p45 dp gp 0 0 sg13_hv_pmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xp1 dp gp 0 0 sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xp2 dp gp 0 0 sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xp5 dp gp 0 0 sg13_hv_pmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xp10 dp gp 0 0 sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

save @n.xn0p45.nsg13_hv_nmos[ids] @n.xn0p45.nsg13_hv_nmos[gm] @n.xn0p45.nsg13_hv_nmos[gds] @n.xn0p45.nsg13_hv_nmos[vdss] @n.xn0p45.nsg13_hv_nmos[cgg]
save @n.xn1.nsg13_hv_nmos[ids] @n.xn1.nsg13_hv_nmos[gm] @n.xn1.nsg13_hv_nmos[gds] @n.xn1.nsg13_hv_nmos[vdss] @n.xn1.nsg13_hv_nmos[cgg]
save @n.xn2.nsg13_hv_nmos[ids] @n.xn2.nsg13_hv_nmos[gm] @n.xn2.nsg13_hv_nmos[gds] @n.xn2.nsg13_hv_nmos[vdss] @n.xn2.nsg13_hv_nmos[cgg]
save @n.xn5.nsg13_hv_nmos[ids] @n.xn5.nsg13_hv_nmos[gm] @n.xn5.nsg13_hv_nmos[gds] @n.xn5.nsg13_hv_nmos[vdss] @n.xn5.nsg13_hv_nmos[cgg]
save @n.xn10.nsg13_hv_nmos[ids] @n.xn10.nsg13_hv_nmos[gm] @n.xn10.nsg13_hv_nmos[gds] @n.xn10.nsg13_hv_nmos[vdss] @n.xn10.nsg13_hv_nmos[cgg]
save @n.xp0p45.nsg13_hv_pmos[ids] @n.xp0p45.nsg13_hv_pmos[gm] @n.xp0p45.nsg13_hv_pmos[gds] @n.xp0p45.nsg13_hv_pmos[vdss] @n.xp0p45.nsg13_hv_pmos[cgg]
save @n.xp1.nsg13_hv_pmos[ids] @n.xp1.nsg13_hv_pmos[gm] @n.xp1.nsg13_hv_pmos[gds] @n.xp1.nsg13_hv_pmos[vdss] @n.xp1.nsg13_hv_pmos[cgg]
save @n.xp2.nsg13_hv_pmos[ids] @n.xp2.nsg13_hv_pmos[gm] @n.xp2.nsg13_hv_pmos[gds] @n.xp2.nsg13_hv_pmos[vdss] @n.xp2.nsg13_hv_pmos[cgg]
save @n.xp5.nsg13_hv_pmos[ids] @n.xp5.nsg13_hv_pmos[gm] @n.xp5.nsg13_hv_pmos[gds] @n.xp5.nsg13_hv_pmos[vdss] @n.xp5.nsg13_hv_pmos[cgg]
save @n.xp10.nsg13_hv_pmos[ids] @n.xp10.nsg13_hv_pmos[gm] @n.xp10.nsg13_hv_pmos[gds] @n.xp10.nsg13_hv_pmos[vdss] @n.xp10.nsg13_hv_pmos[cgg]

foreach tc -40 27 85
  option temp=$tc

  dc vgn 0.2 2.4 0.02
  wrdata hv_nmos_0p45_{$tc}.dat @n.xn0p45.nsg13_hv_nmos[ids] @n.xn0p45.nsg13_hv_nmos[gm] @n.xn0p45.nsg13_hv_nmos[gds] @n.xn0p45.nsg13_hv_nmos[vdss] @n.xn0p45.nsg13_hv_nmos[cgg]
  wrdata hv_nmos_1_{$tc}.dat @n.xn1.nsg13_hv_nmos[ids] @n.xn1.nsg13_hv_nmos[gm] @n.xn1.nsg13_hv_nmos[gds] @n.xn1.nsg13_hv_nmos[vdss] @n.xn1.nsg13_hv_nmos[cgg]
  wrdata hv_nmos_2_{$tc}.dat @n.xn2.nsg13_hv_nmos[ids] @n.xn2.nsg13_hv_nmos[gm] @n.xn2.nsg13_hv_nmos[gds] @n.xn2.nsg13_hv_nmos[vdss] @n.xn2.nsg13_hv_nmos[cgg]
  wrdata hv_nmos_5_{$tc}.dat @n.xn5.nsg13_hv_nmos[ids] @n.xn5.nsg13_hv_nmos[gm] @n.xn5.nsg13_hv_nmos[gds] @n.xn5.nsg13_hv_nmos[vdss] @n.xn5.nsg13_hv_nmos[cgg]
  wrdata hv_nmos_10_{$tc}.dat @n.xn10.nsg13_hv_nmos[ids] @n.xn10.nsg13_hv_nmos[gm] @n.xn10.nsg13_hv_nmos[gds] @n.xn10.nsg13_hv_nmos[vdss] @n.xn10.nsg13_hv_nmos[cgg]

  dc vgp -0.2 -2.4 -0.02
  wrdata hv_pmos_0p45_{$tc}.dat @n.xp0p45.nsg13_hv_pmos[ids] @n.xp0p45.nsg13_hv_pmos[gm] @n.xp0p45.nsg13_hv_pmos[gds] @n.xp0p45.nsg13_hv_pmos[vdss] @n.xp0p45.nsg13_hv_pmos[cgg]
  wrdata hv_pmos_1_{$tc}.dat @n.xp1.nsg13_hv_pmos[ids] @n.xp1.nsg13_hv_pmos[gm] @n.xp1.nsg13_hv_pmos[gds] @n.xp1.nsg13_hv_pmos[vdss] @n.xp1.nsg13_hv_pmos[cgg]
  wrdata hv_pmos_2_{$tc}.dat @n.xp2.nsg13_hv_pmos[ids] @n.xp2.nsg13_hv_pmos[gm] @n.xp2.nsg13_hv_pmos[gds] @n.xp2.nsg13_hv_pmos[vdss] @n.xp2.nsg13_hv_pmos[cgg]
  wrdata hv_pmos_5_{$tc}.dat @n.xp5.nsg13_hv_pmos[ids] @n.xp5.nsg13_hv_pmos[gm] @n.xp5.nsg13_hv_pmos[gds] @n.xp5.nsg13_hv_pmos[vdss] @n.xp5.nsg13_hv_pmos[cgg]
  wrdata hv_pmos_10_{$tc}.dat @n.xp10.nsg13_hv_pmos[ids] @n.xp10.nsg13_hv_pmos[gm] @n.xp10.nsg13_hv_pmos[gds] @n.xp10.nsg13_hv_pmos[vdss] @n.xp10.nsg13_hv_pmos[cgg]
end
.endc
.end
