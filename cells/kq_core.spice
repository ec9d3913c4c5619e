* klobiquad filter core: adder, biquad, gain stage, C1 and 2C1, tail sinks

.include kq_adder.spice
.include kq_biquad.spice
.include kq_gain.spice

* Every npn13G2 here and in the blocks carries selft=0. The kit's self-heating network
* returns NaN at these currents and when cold, and no device dissipates over 0.1 mW.

.subckt kq_core VCC GND INP INN OUTP OUTN IB1 IB2 ITAIL
xadder VCC GND INP INN C D E F TADD kq_adder
xbiquad VCC GND E F N1P N1N N2P N2N T1 T2 T3 TCM kq_biquad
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

* I2 sinks, 8 units each from IB2 = I2/8
xmb2 IB2 IB2 GND GND sg13_hv_nmos w=24u l=4u ng=2 ad=9.6p as=9.6p pd=50u ps=50u ; 26.5 uA, gm/ID 6 (hv_nmos.csv row 814 at L 2), L 4 for a 2 % range-to-range ratio
xmt1 T1 IB2 GND GND sg13_hv_nmos w=192u l=4u ng=16 ad=77p as=77p pd=396u ps=396u ; g1 tail, I2
xmt2 T2 IB2 GND GND sg13_hv_nmos w=192u l=4u ng=16 ad=77p as=77p pd=396u ps=396u ; g2 tail, I2
xmt3 T3 IB2 GND GND sg13_hv_nmos w=192u l=4u ng=16 ad=77p as=77p pd=396u ps=396u ; g3 tail, I2
xmtc TCM IB2 GND GND sg13_hv_nmos w=48u l=4u ng=4 ad=19p as=19p pd=100u ps=100u ; common-mode loop tail, I2/4

* IB1 sinks, 10 uA finger
xmb1 IB1 IB1 GND GND sg13_hv_nmos w=10u l=2u ng=2 ad=4p as=4p pd=22u ps=22u ; 20 uA
xmta TADD IB1 GND GND sg13_hv_nmos w=50u l=2u ng=10 ad=20p as=20p pd=108u ps=108u ; adder tail, 100 uA
xmfp OUTP IB1 GND GND sg13_hv_nmos w=25u l=2u ng=5 ad=10p as=10p pd=54u ps=54u ; output follower, 50 uA
xmfn OUTN IB1 GND GND sg13_hv_nmos w=25u l=2u ng=5 ad=10p as=10p pd=54u ps=54u ; output follower, 50 uA
xmcs VCAS IB1 GND GND sg13_hv_nmos w=5u l=2u ng=1 ad=2p as=2p pd=11u ps=11u ; cascode bias, 10 uA

* cascode base, 0.2 V below VCC
xrcas VCC VCAS GND rppd w=1u l=76u ; 20 kohm at 10 uA

* estimated wire loads
xwn1p N1P GND cparasitic c=150f
xwn1n N1N GND cparasitic c=150f
xwn2p N2P GND cparasitic c=150f
xwn2n N2N GND cparasitic c=150f
xwe E GND cparasitic c=40f
xwf F GND cparasitic c=40f
xwc C GND cparasitic c=40f
xwd D GND cparasitic c=40f
xwt ITAIL GND cparasitic c=30f
.ends kq_core
