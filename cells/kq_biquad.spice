* klobiquad low-Q biquad: two npn integrators with diode loads on node 1 and a
* high-impedance node 2 whose common mode is held to node 1's

.subckt kq_biquad VCC GND EP EN N1P N1N N2P N2N TAIL1 TAIL2 TAIL3 TAILCM
* g1, input stage into node 1
xq1a N1N EP TAIL1 GND npn13G2 Nx=10 selft=0 ; I2/4 = 54 uA, RE/re 0.55 % (npn13g2_nx10.csv row 69), same density as the diodes
xq1b N1N EP TAIL1 GND npn13G2 Nx=10 selft=0
xq1c N1P EN TAIL1 GND npn13G2 Nx=10 selft=0
xq1d N1P EN TAIL1 GND npn13G2 Nx=10 selft=0

* diode loads, g_d = 2 g from the g1 and g3 collector currents
xd1a VCC VCC N1P GND npn13G2 Nx=10 selft=0 ; I2/4 each, as xq1a
xd1b VCC VCC N1P GND npn13G2 Nx=10 selft=0
xd1c VCC VCC N1P GND npn13G2 Nx=10 selft=0
xd1d VCC VCC N1P GND npn13G2 Nx=10 selft=0
xd2a VCC VCC N1N GND npn13G2 Nx=10 selft=0
xd2b VCC VCC N1N GND npn13G2 Nx=10 selft=0
xd2c VCC VCC N1N GND npn13G2 Nx=10 selft=0
xd2d VCC VCC N1N GND npn13G2 Nx=10 selft=0

* g2, integrator from node 1 into node 2
xq2a N2N N1P TAIL2 GND npn13G2 Nx=10 selft=0 ; same density as g1
xq2b N2N N1P TAIL2 GND npn13G2 Nx=10 selft=0
xq2c N2P N1N TAIL2 GND npn13G2 Nx=10 selft=0
xq2d N2P N1N TAIL2 GND npn13G2 Nx=10 selft=0

* g3, feedback from node 2 into node 1
xq3a N1P N2P TAIL3 GND npn13G2 Nx=10 selft=0 ; same density as g1
xq3b N1P N2P TAIL3 GND npn13G2 Nx=10 selft=0
xq3c N1N N2N TAIL3 GND npn13G2 Nx=10 selft=0
xq3d N1N N2N TAIL3 GND npn13G2 Nx=10 selft=0

* node 2 loads
xmp1 N2P GP VCC VCC sg13_hv_pmos w=60u l=2u ng=6 ad=24p as=24p pd=126u ps=126u ; 109 uA, gm/ID 4 at 1.7 uA/um (hv_pmos.csv row 825) for low noise, VSD 0.7 V
xmp2 N2N GP VCC VCC sg13_hv_pmos w=60u l=2u ng=6 ad=24p as=24p pd=126u ps=126u ; mirror of xmp1
xmp3 GP GP VCC VCC sg13_hv_pmos w=15u l=2u ng=2 ad=6p as=6p pd=32u ps=32u ; quarter of a load

* common-mode feedback: g3's emitter follows node 2's common mode and g2's
* follows node 1's, so comparing the two sets node 2 to node 1
xmn1 GP TAIL2 TAILCM GND sg13_hv_nmos w=20u l=1u ng=2 ad=8p as=8p pd=42u ps=42u ; 27 uA, gm/ID 8 (hv_nmos.csv row 699)
xmn2 VCC TAIL3 TAILCM GND sg13_hv_nmos w=20u l=1u ng=2 ad=8p as=8p pd=42u ps=42u ; mirror of xmn1
.ends kq_biquad
