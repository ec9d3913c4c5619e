* klobiquad filter core: adder, biquad, gain stage, C1 and 2C1, tail sinks

.include kq_adder.spice
.include kq_biquad.spice
.include kq_gain.spice

* Every npn13G2 here and in the blocks carries selft=0. The kit's self-heating network
* returns NaN at these currents and when cold, and no device dissipates over 0.1 mW.

.subckt kq_core VCC GND INP INN OUTP OUTN IB1 IB2 ITAIL
xadder VCC GND INP INN C D E F TADD kq_adder
xbiquad VCC GND E F N1P N1N N2P N2N T1A T1B T2 T3A T3B TCM TF kq_biquad
xgain VCC GND N1P N1N C D OUTP OUTN ITAIL VCAS kq_gain

* 2C1 on node 1, 24 pF floating in anti-parallel halves
xca1 N1P N1N cap_cmim w=31.6u l=31.6u ; 1.5 pF unit
xca2 N1P N1N cap_cmim w=31.6u l=31.6u
xca3 N1P N1N cap_cmim w=31.6u l=31.6u
xca4 N1P N1N cap_cmim w=31.6u l=31.6u
xca5 N1P N1N cap_cmim w=31.6u l=31.6u
xca6 N1P N1N cap_cmim w=31.6u l=31.6u
xca7 N1P N1N cap_cmim w=31.6u l=31.6u
xca8 N1P N1N cap_cmim w=31.6u l=31.6u
xca9 N1N N1P cap_cmim w=31.6u l=31.6u
xca10 N1N N1P cap_cmim w=31.6u l=31.6u
xca11 N1N N1P cap_cmim w=31.6u l=31.6u
xca12 N1N N1P cap_cmim w=31.6u l=31.6u
xca13 N1N N1P cap_cmim w=31.6u l=31.6u
xca14 N1N N1P cap_cmim w=31.6u l=31.6u
xca15 N1N N1P cap_cmim w=31.6u l=31.6u
xca16 N1N N1P cap_cmim w=31.6u l=31.6u

* C1 on node 2: 9 pF floating plus 6 pF per side to ground, 12 pF differential.
* The grounded part gives the common-mode loop of node 2 its dominant pole.
xcb1 N2P N2N cap_cmim w=31.6u l=31.6u ; 1.5 pF unit
xcb2 N2P N2N cap_cmim w=31.6u l=31.6u
xcb3 N2P N2N cap_cmim w=31.6u l=31.6u
xcb4 N2N N2P cap_cmim w=31.6u l=31.6u
xcb5 N2N N2P cap_cmim w=31.6u l=31.6u
xcb6 N2N N2P cap_cmim w=31.6u l=31.6u
xcg1 N2P GND cap_cmim w=31.6u l=31.6u
xcg2 N2P GND cap_cmim w=31.6u l=31.6u
xcg3 N2P GND cap_cmim w=31.6u l=31.6u
xcg4 N2P GND cap_cmim w=31.6u l=31.6u
xcg5 N2N GND cap_cmim w=31.6u l=31.6u
xcg6 N2N GND cap_cmim w=31.6u l=31.6u
xcg7 N2N GND cap_cmim w=31.6u l=31.6u
xcg8 N2N GND cap_cmim w=31.6u l=31.6u

* I2 sinks, fingers of IB2/2 (14.2 uA on the 20 MHz range at tt)
* g1 takes 20 fingers and g3 12, so the diodes carry 16 per side as the plain pairs did and
* g_d is unchanged. a1 = 0.64 x 20/32 = 0.40 and Q0 = sqrt(2 g2 g3)/g_d = 0.70 with g2 at 33.
xmb2 IB2 IB2 GND GND sg13_hv_nmos w=24u l=4u ng=2 ad=9.6p as=9.6p pd=50u ps=50u ; 26.5 uA, gm/ID 6 (hv_nmos.csv row 814 at L 2), L 4 for a 2 % range-to-range ratio
xmt1a T1A IB2 GND GND sg13_hv_nmos w=120u l=4u ng=10 ad=48p as=48p pd=248u ps=248u ; g1 doublet half, 10 fingers of IB2/2
xmt1b T1B IB2 GND GND sg13_hv_nmos w=120u l=4u ng=10 ad=48p as=48p pd=248u ps=248u
xmt2 T2 IB2 GND GND sg13_hv_nmos w=396u l=4u ng=33 ad=158p as=158p pd=818u ps=818u ; g2, 33 fingers
xmt3a T3A IB2 GND GND sg13_hv_nmos w=72u l=4u ng=6 ad=29p as=29p pd=149u ps=149u ; g3 doublet half, 6 fingers
xmt3b T3B IB2 GND GND sg13_hv_nmos w=72u l=4u ng=6 ad=29p as=29p pd=149u ps=149u
xmtc TCM IB2 GND GND sg13_hv_nmos w=24u l=4u ng=2 ad=9.6p as=9.6p pd=50u ps=50u ; common-mode loop tail, 2 fingers
* xmtf has two half-width fingers rather than one, so that its centroid can lie on xmb2's.
xmtf TF IB2 GND GND sg13_hv_nmos w=12u l=4u ng=2 ad=4.8p as=4.8p pd=25u ps=25u ; fixed part of the node 2 loads, one finger's width

* IB1 sinks, 10 uA finger
xmb1 IB1 IB1 GND GND sg13_hv_nmos w=10u l=2u ng=2 ad=4p as=4p pd=22u ps=22u ; 20 uA
xmta TADD IB1 GND GND sg13_hv_nmos w=50u l=2u ng=10 ad=20p as=20p pd=108u ps=108u ; adder tail, 100 uA
xmfp OUTP IB1 GND GND sg13_hv_nmos w=20u l=2u ng=4 ad=8p as=8p pd=44u ps=44u ; output follower, 40 uA
xmfn OUTN IB1 GND GND sg13_hv_nmos w=20u l=2u ng=4 ad=8p as=8p pd=44u ps=44u ; output follower, 40 uA
xmcs VCAS IB1 GND GND sg13_hv_nmos w=5u l=2u ng=1 ad=2p as=2p pd=11u ps=11u ; cascode bias, 10 uA

* cascode base 30 mV below VCC, so that neither the gain pair nor its cascodes sees VBC above
* about 50 mV on the 20 MHz range. The pair's bases sit one diode drop under VCC.
xrcas VCC VCAS GND rppd w=1u l=11.5u ; 3 kohm at 10 uA

* dummies as drawn, every terminal on GND
xdq1 GND GND GND GND npn13G2 Nx=5 selft=0
xdq2 GND GND GND GND npn13G2 Nx=5 selft=0
xdq3 GND GND GND GND npn13G2 Nx=5 selft=0
xdq4 GND GND GND GND npn13G2 Nx=5 selft=0
xdq5 GND GND GND GND npn13G2 Nx=10 selft=0
xdq6 GND GND GND GND npn13G2 Nx=10 selft=0
xdq7 GND GND GND GND npn13G2 Nx=10 selft=0
xdq8 GND GND GND GND npn13G2 Nx=10 selft=0
xdq9 GND GND GND GND npn13G2 Nx=10 selft=0
xdq10 GND GND GND GND npn13G2 Nx=10 selft=0
xdq11 GND GND GND GND npn13G2 Nx=10 selft=0
xdq12 GND GND GND GND npn13G2 Nx=10 selft=0
xdq13 GND GND GND GND npn13G2 Nx=2 selft=0
xdq14 GND GND GND GND npn13G2 Nx=2 selft=0
xdq15 GND GND GND GND npn13G2 Nx=2 selft=0
xdq16 GND GND GND GND npn13G2 Nx=2 selft=0
xdq17 GND GND GND GND npn13G2 Nx=2 selft=0
xdq18 GND GND GND GND npn13G2 Nx=2 selft=0
xdq19 GND GND GND GND npn13G2 Nx=2 selft=0
xdq20 GND GND GND GND npn13G2 Nx=2 selft=0
xdq21 GND GND GND GND npn13G2 Nx=2 selft=0
xdq22 GND GND GND GND npn13G2 Nx=2 selft=0
xdq23 GND GND GND GND npn13G2 Nx=10 selft=0
xdq24 GND GND GND GND npn13G2 Nx=10 selft=0
xdq25 GND GND GND GND npn13G2 Nx=10 selft=0
xdq26 GND GND GND GND npn13G2 Nx=10 selft=0
xcd1 GND GND cap_cmim w=31.6u l=31.6u
xcd2 GND GND cap_cmim w=31.6u l=31.6u
xcd3 GND GND cap_cmim w=31.6u l=31.6u
xcd4 GND GND cap_cmim w=31.6u l=31.6u
xcd5 GND GND cap_cmim w=31.6u l=31.6u
xcd6 GND GND cap_cmim w=31.6u l=31.6u
xcd7 GND GND cap_cmim w=31.6u l=31.6u
xcd8 GND GND cap_cmim w=31.6u l=31.6u
xcd9 GND GND cap_cmim w=31.6u l=31.6u
xcd10 GND GND cap_cmim w=31.6u l=31.6u
xcd11 GND GND cap_cmim w=31.6u l=31.6u
xcd12 GND GND cap_cmim w=31.6u l=31.6u
xcd13 GND GND cap_cmim w=31.6u l=31.6u
xcd14 GND GND cap_cmim w=31.6u l=31.6u
xcd15 GND GND cap_cmim w=31.6u l=31.6u
xcd16 GND GND cap_cmim w=31.6u l=31.6u
xcd17 GND GND cap_cmim w=31.6u l=31.6u
xcd18 GND GND cap_cmim w=31.6u l=31.6u
xcd19 GND GND cap_cmim w=31.6u l=31.6u
xcd20 GND GND cap_cmim w=31.6u l=31.6u
xcd21 GND GND cap_cmim w=31.6u l=31.6u
xcd22 GND GND cap_cmim w=31.6u l=31.6u
xcd23 GND GND cap_cmim w=31.6u l=31.6u
xcd24 GND GND cap_cmim w=31.6u l=31.6u
xcd25 GND GND cap_cmim w=31.6u l=31.6u
xcd26 GND GND cap_cmim w=31.6u l=31.6u
.ends kq_core
