* klobiquad low-Q biquad: two npn integrators with diode loads on node 1 and a
* high-impedance node 2 whose common mode is held to node 1's

.subckt kq_biquad VCC GND EP EN N1P N1N N2P N2N TAIL1A TAIL1B TAIL2 TAIL3A TAIL3B TAILCM TAILF
* g1, input stage into node 1, a 1:4 multi-tanh doublet
* Each half has its own tail, since a shared emitter would make the doublet one plain pair.
* The 1:4 halves have equal current density at balance and together give 0.64 of a plain
* pair's gm, so the doublet's current sets a1 and Q0 as before.
* The kit draws one area error for every npn13G2 instance whatever its Nx, so each half is
* built from many units to average the ratio's error: eleven Nx=1 for area 1 and twenty-two
* Nx=2 for area 4, at one current density. With ten Nx=1 the extraction wrote the area-1 side
* as one nx=10 device, which draws one area error (note on the doublet splits).
xq1a1 N1N EP TAIL1A GND npn13G2 Nx=1 selft=0 ; half A, area 1, 2.5 uA, npn13g2_nx1.csv row 56
xq1a2 N1N EP TAIL1A GND npn13G2 Nx=1 selft=0
xq1a3 N1N EP TAIL1A GND npn13G2 Nx=1 selft=0
xq1a4 N1N EP TAIL1A GND npn13G2 Nx=1 selft=0
xq1a5 N1N EP TAIL1A GND npn13G2 Nx=1 selft=0
xq1a6 N1N EP TAIL1A GND npn13G2 Nx=1 selft=0
xq1a7 N1N EP TAIL1A GND npn13G2 Nx=1 selft=0
xq1a8 N1N EP TAIL1A GND npn13G2 Nx=1 selft=0
xq1a9 N1N EP TAIL1A GND npn13G2 Nx=1 selft=0
xq1a10 N1N EP TAIL1A GND npn13G2 Nx=1 selft=0
xq1a11 N1N EP TAIL1A GND npn13G2 Nx=1 selft=0
xq1b1 N1P EN TAIL1A GND npn13G2 Nx=2 selft=0 ; half A, area 4, 5.1 uA, the density of npn13g2_nx1.csv row 56
xq1b2 N1P EN TAIL1A GND npn13G2 Nx=2 selft=0
xq1b3 N1P EN TAIL1A GND npn13G2 Nx=2 selft=0
xq1b4 N1P EN TAIL1A GND npn13G2 Nx=2 selft=0
xq1b5 N1P EN TAIL1A GND npn13G2 Nx=2 selft=0
xq1b6 N1P EN TAIL1A GND npn13G2 Nx=2 selft=0
xq1b7 N1P EN TAIL1A GND npn13G2 Nx=2 selft=0
xq1b8 N1P EN TAIL1A GND npn13G2 Nx=2 selft=0
xq1b9 N1P EN TAIL1A GND npn13G2 Nx=2 selft=0
xq1b10 N1P EN TAIL1A GND npn13G2 Nx=2 selft=0
xq1b11 N1P EN TAIL1A GND npn13G2 Nx=2 selft=0
xq1b12 N1P EN TAIL1A GND npn13G2 Nx=2 selft=0
xq1b13 N1P EN TAIL1A GND npn13G2 Nx=2 selft=0
xq1b14 N1P EN TAIL1A GND npn13G2 Nx=2 selft=0
xq1b15 N1P EN TAIL1A GND npn13G2 Nx=2 selft=0
xq1b16 N1P EN TAIL1A GND npn13G2 Nx=2 selft=0
xq1b17 N1P EN TAIL1A GND npn13G2 Nx=2 selft=0
xq1b18 N1P EN TAIL1A GND npn13G2 Nx=2 selft=0
xq1b19 N1P EN TAIL1A GND npn13G2 Nx=2 selft=0
xq1b20 N1P EN TAIL1A GND npn13G2 Nx=2 selft=0
xq1b21 N1P EN TAIL1A GND npn13G2 Nx=2 selft=0
xq1b22 N1P EN TAIL1A GND npn13G2 Nx=2 selft=0
xq1c1 N1N EP TAIL1B GND npn13G2 Nx=2 selft=0 ; half B, area 4
xq1c2 N1N EP TAIL1B GND npn13G2 Nx=2 selft=0
xq1c3 N1N EP TAIL1B GND npn13G2 Nx=2 selft=0
xq1c4 N1N EP TAIL1B GND npn13G2 Nx=2 selft=0
xq1c5 N1N EP TAIL1B GND npn13G2 Nx=2 selft=0
xq1c6 N1N EP TAIL1B GND npn13G2 Nx=2 selft=0
xq1c7 N1N EP TAIL1B GND npn13G2 Nx=2 selft=0
xq1c8 N1N EP TAIL1B GND npn13G2 Nx=2 selft=0
xq1c9 N1N EP TAIL1B GND npn13G2 Nx=2 selft=0
xq1c10 N1N EP TAIL1B GND npn13G2 Nx=2 selft=0
xq1c11 N1N EP TAIL1B GND npn13G2 Nx=2 selft=0
xq1c12 N1N EP TAIL1B GND npn13G2 Nx=2 selft=0
xq1c13 N1N EP TAIL1B GND npn13G2 Nx=2 selft=0
xq1c14 N1N EP TAIL1B GND npn13G2 Nx=2 selft=0
xq1c15 N1N EP TAIL1B GND npn13G2 Nx=2 selft=0
xq1c16 N1N EP TAIL1B GND npn13G2 Nx=2 selft=0
xq1c17 N1N EP TAIL1B GND npn13G2 Nx=2 selft=0
xq1c18 N1N EP TAIL1B GND npn13G2 Nx=2 selft=0
xq1c19 N1N EP TAIL1B GND npn13G2 Nx=2 selft=0
xq1c20 N1N EP TAIL1B GND npn13G2 Nx=2 selft=0
xq1c21 N1N EP TAIL1B GND npn13G2 Nx=2 selft=0
xq1c22 N1N EP TAIL1B GND npn13G2 Nx=2 selft=0
xq1d1 N1P EN TAIL1B GND npn13G2 Nx=1 selft=0 ; half B, area 1
xq1d2 N1P EN TAIL1B GND npn13G2 Nx=1 selft=0
xq1d3 N1P EN TAIL1B GND npn13G2 Nx=1 selft=0
xq1d4 N1P EN TAIL1B GND npn13G2 Nx=1 selft=0
xq1d5 N1P EN TAIL1B GND npn13G2 Nx=1 selft=0
xq1d6 N1P EN TAIL1B GND npn13G2 Nx=1 selft=0
xq1d7 N1P EN TAIL1B GND npn13G2 Nx=1 selft=0
xq1d8 N1P EN TAIL1B GND npn13G2 Nx=1 selft=0
xq1d9 N1P EN TAIL1B GND npn13G2 Nx=1 selft=0
xq1d10 N1P EN TAIL1B GND npn13G2 Nx=1 selft=0
xq1d11 N1P EN TAIL1B GND npn13G2 Nx=1 selft=0

* diode loads at the density of g1, carrying the collector currents of g1 and g3
xd1a VCC VCC N1P GND npn13G2 Nx=10 selft=0 ; 28 uA each, RE/re 0.3 %, g1 units at 10 % less density
xd1b VCC VCC N1P GND npn13G2 Nx=10 selft=0
xd1c VCC VCC N1P GND npn13G2 Nx=10 selft=0
xd1d VCC VCC N1P GND npn13G2 Nx=10 selft=0
xd1e VCC VCC N1P GND npn13G2 Nx=10 selft=0
xd1f VCC VCC N1P GND npn13G2 Nx=10 selft=0
xd1g VCC VCC N1P GND npn13G2 Nx=10 selft=0
xd1h VCC VCC N1P GND npn13G2 Nx=10 selft=0
xd2a VCC VCC N1N GND npn13G2 Nx=10 selft=0
xd2b VCC VCC N1N GND npn13G2 Nx=10 selft=0
xd2c VCC VCC N1N GND npn13G2 Nx=10 selft=0
xd2d VCC VCC N1N GND npn13G2 Nx=10 selft=0
xd2e VCC VCC N1N GND npn13G2 Nx=10 selft=0
xd2f VCC VCC N1N GND npn13G2 Nx=10 selft=0
xd2g VCC VCC N1N GND npn13G2 Nx=10 selft=0
xd2h VCC VCC N1N GND npn13G2 Nx=10 selft=0

* g2, integrator from node 1 into node 2, plain pair
xq2a N2N N1P TAIL2 GND npn13G2 Nx=10 selft=0 ; 58 uA each, RE/re 0.64 % (npn13g2_nx10.csv row 69)
xq2b N2N N1P TAIL2 GND npn13G2 Nx=10 selft=0
xq2c N2N N1P TAIL2 GND npn13G2 Nx=10 selft=0
xq2d N2N N1P TAIL2 GND npn13G2 Nx=10 selft=0
xq2e N2P N1N TAIL2 GND npn13G2 Nx=10 selft=0
xq2f N2P N1N TAIL2 GND npn13G2 Nx=10 selft=0
xq2g N2P N1N TAIL2 GND npn13G2 Nx=10 selft=0
xq2h N2P N1N TAIL2 GND npn13G2 Nx=10 selft=0

* g3, feedback from node 2 into node 1, a 1:4 doublet built as g1
xq3a1 N1P N2P TAIL3A GND npn13G2 Nx=1 selft=0 ; half A, area 1, 1.5 uA, npn13g2_nx1.csv row 54
xq3a2 N1P N2P TAIL3A GND npn13G2 Nx=1 selft=0
xq3a3 N1P N2P TAIL3A GND npn13G2 Nx=1 selft=0
xq3a4 N1P N2P TAIL3A GND npn13G2 Nx=1 selft=0
xq3a5 N1P N2P TAIL3A GND npn13G2 Nx=1 selft=0
xq3a6 N1P N2P TAIL3A GND npn13G2 Nx=1 selft=0
xq3a7 N1P N2P TAIL3A GND npn13G2 Nx=1 selft=0
xq3a8 N1P N2P TAIL3A GND npn13G2 Nx=1 selft=0
xq3a9 N1P N2P TAIL3A GND npn13G2 Nx=1 selft=0
xq3a10 N1P N2P TAIL3A GND npn13G2 Nx=1 selft=0
xq3a11 N1P N2P TAIL3A GND npn13G2 Nx=1 selft=0
xq3b1 N1N N2N TAIL3A GND npn13G2 Nx=2 selft=0 ; half A, area 4, 3.1 uA, the density of npn13g2_nx1.csv row 54
xq3b2 N1N N2N TAIL3A GND npn13G2 Nx=2 selft=0
xq3b3 N1N N2N TAIL3A GND npn13G2 Nx=2 selft=0
xq3b4 N1N N2N TAIL3A GND npn13G2 Nx=2 selft=0
xq3b5 N1N N2N TAIL3A GND npn13G2 Nx=2 selft=0
xq3b6 N1N N2N TAIL3A GND npn13G2 Nx=2 selft=0
xq3b7 N1N N2N TAIL3A GND npn13G2 Nx=2 selft=0
xq3b8 N1N N2N TAIL3A GND npn13G2 Nx=2 selft=0
xq3b9 N1N N2N TAIL3A GND npn13G2 Nx=2 selft=0
xq3b10 N1N N2N TAIL3A GND npn13G2 Nx=2 selft=0
xq3b11 N1N N2N TAIL3A GND npn13G2 Nx=2 selft=0
xq3b12 N1N N2N TAIL3A GND npn13G2 Nx=2 selft=0
xq3b13 N1N N2N TAIL3A GND npn13G2 Nx=2 selft=0
xq3b14 N1N N2N TAIL3A GND npn13G2 Nx=2 selft=0
xq3b15 N1N N2N TAIL3A GND npn13G2 Nx=2 selft=0
xq3b16 N1N N2N TAIL3A GND npn13G2 Nx=2 selft=0
xq3b17 N1N N2N TAIL3A GND npn13G2 Nx=2 selft=0
xq3b18 N1N N2N TAIL3A GND npn13G2 Nx=2 selft=0
xq3b19 N1N N2N TAIL3A GND npn13G2 Nx=2 selft=0
xq3b20 N1N N2N TAIL3A GND npn13G2 Nx=2 selft=0
xq3b21 N1N N2N TAIL3A GND npn13G2 Nx=2 selft=0
xq3b22 N1N N2N TAIL3A GND npn13G2 Nx=2 selft=0
xq3c1 N1P N2P TAIL3B GND npn13G2 Nx=2 selft=0 ; half B, area 4
xq3c2 N1P N2P TAIL3B GND npn13G2 Nx=2 selft=0
xq3c3 N1P N2P TAIL3B GND npn13G2 Nx=2 selft=0
xq3c4 N1P N2P TAIL3B GND npn13G2 Nx=2 selft=0
xq3c5 N1P N2P TAIL3B GND npn13G2 Nx=2 selft=0
xq3c6 N1P N2P TAIL3B GND npn13G2 Nx=2 selft=0
xq3c7 N1P N2P TAIL3B GND npn13G2 Nx=2 selft=0
xq3c8 N1P N2P TAIL3B GND npn13G2 Nx=2 selft=0
xq3c9 N1P N2P TAIL3B GND npn13G2 Nx=2 selft=0
xq3c10 N1P N2P TAIL3B GND npn13G2 Nx=2 selft=0
xq3c11 N1P N2P TAIL3B GND npn13G2 Nx=2 selft=0
xq3c12 N1P N2P TAIL3B GND npn13G2 Nx=2 selft=0
xq3c13 N1P N2P TAIL3B GND npn13G2 Nx=2 selft=0
xq3c14 N1P N2P TAIL3B GND npn13G2 Nx=2 selft=0
xq3c15 N1P N2P TAIL3B GND npn13G2 Nx=2 selft=0
xq3c16 N1P N2P TAIL3B GND npn13G2 Nx=2 selft=0
xq3c17 N1P N2P TAIL3B GND npn13G2 Nx=2 selft=0
xq3c18 N1P N2P TAIL3B GND npn13G2 Nx=2 selft=0
xq3c19 N1P N2P TAIL3B GND npn13G2 Nx=2 selft=0
xq3c20 N1P N2P TAIL3B GND npn13G2 Nx=2 selft=0
xq3c21 N1P N2P TAIL3B GND npn13G2 Nx=2 selft=0
xq3c22 N1P N2P TAIL3B GND npn13G2 Nx=2 selft=0
xq3d1 N1N N2N TAIL3B GND npn13G2 Nx=1 selft=0 ; half B, area 1
xq3d2 N1N N2N TAIL3B GND npn13G2 Nx=1 selft=0
xq3d3 N1N N2N TAIL3B GND npn13G2 Nx=1 selft=0
xq3d4 N1N N2N TAIL3B GND npn13G2 Nx=1 selft=0
xq3d5 N1N N2N TAIL3B GND npn13G2 Nx=1 selft=0
xq3d6 N1N N2N TAIL3B GND npn13G2 Nx=1 selft=0
xq3d7 N1N N2N TAIL3B GND npn13G2 Nx=1 selft=0
xq3d8 N1N N2N TAIL3B GND npn13G2 Nx=1 selft=0
xq3d9 N1N N2N TAIL3B GND npn13G2 Nx=1 selft=0
xq3d10 N1N N2N TAIL3B GND npn13G2 Nx=1 selft=0
xq3d11 N1N N2N TAIL3B GND npn13G2 Nx=1 selft=0

* node 2 loads, a fixed part from a diode on TAILF and a part set by the common-mode loop
* The fixed part carries three quarters of g2's current, which lowers the loop's gain and
* the capacitance on GP. Its error only moves the share of the controlled part.
xmp1 N2P TAILF VCC VCC sg13_hv_pmos w=240u l=2u ng=24 ad=96p as=96p pd=504u ps=504u ; 12 x xmp4, 170 uA, 0.7 uA/um, gm/ID 5.9, vdsat 0.24 V (hv_pmos.csv row 816), wide for VSD of one VBE at 85 C
xmp2 N2N TAILF VCC VCC sg13_hv_pmos w=240u l=2u ng=24 ad=96p as=96p pd=504u ps=504u ; mirror of xmp1
xmp4 TAILF TAILF VCC VCC sg13_hv_pmos w=20u l=2u ng=2 ad=8p as=8p pd=42u ps=42u ; 14.2 uA from TAILF
xmp1c N2P GP VCC VCC sg13_hv_pmos w=45u l=1u ng=9 ad=18p as=18p pd=108u ps=108u ; 4.5 x xmp3, 64 uA when the loop is balanced
xmp2c N2N GP VCC VCC sg13_hv_pmos w=45u l=1u ng=9 ad=18p as=18p pd=108u ps=108u ; mirror of xmp1c
xmp3 GP GP VCC VCC sg13_hv_pmos w=10u l=1u ng=2 ad=4p as=4p pd=24u ps=24u ; 14.2 uA, 1.4 uA/um, gm/ID 6.3 (hv_pmos.csv row 703), L 1 for a high pole on GP

* common-mode feedback: a pair on node 1 against a pair on node 2 sets node 2 to node 1
* The gates sit on the nodes, not on g2's and g3's emitters, so the loop works from about
* 1.6 V of supply, before g2 turns on; on the emitters it woke only at 2.2 V and node 2 fell
* under node 1 on a slow supply ramp (note on bias failures).
xmn1a GP N1P TAILCM GND sg13_hv_nmos w=12u l=1u ng=2 ad=4.8p as=4.8p pd=26u ps=26u ; 6.8 uA, w 12 against 10 keeps node 2 within 4 mV of node 1
xmn1b GP N1N TAILCM GND sg13_hv_nmos w=12u l=1u ng=2 ad=4.8p as=4.8p pd=26u ps=26u
xmn2a VCC N2P TAILCM GND sg13_hv_nmos w=10u l=1u ng=2 ad=4p as=4p pd=22u ps=22u ; 6.8 uA, gm/ID 13.5, VGS 0.71 V (hv_nmos.csv row 692)
xmn2b VCC N2N TAILCM GND sg13_hv_nmos w=10u l=1u ng=2 ad=4p as=4p pd=22u ps=22u
.ends kq_biquad
