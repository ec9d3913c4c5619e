* kq_bias: rsil and rppd delta-VBE references, range switch, start-up
* size notes cite the tables that tables/build.py writes in build/tables, by file and row

.subckt kq_bias VCC GND RANGE IB1 IB2 IB3

* q core: I = nf VT ln 8 / R_P, left branch at I/2 into 1 npn, right at I into 16
xmp1_q x1_q pg_q VCC VCC sg13_hv_pmos w=40u l=5u as=13.6p ad=13.6p ps=80.68u pd=80.68u ; hv_pmos.csv row 929 (27 C, L 5, gm/ID 5.5, 0.33 uA/um): low gm/ID keeps mirror offset small
xmp1c_q at_q pc_q x1_q VCC sg13_hv_pmos w=40u l=2u as=13.6p ad=13.6p ps=80.68u pd=80.68u ; hv_pmos.csv row 812 (27 C, L 2, gm/ID 7.6): cascode, little headroom
xmn1_q a_q a_q b_q GND sg13_hv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; hv_nmos.csv row 805 (27 C, L 2, gm/ID 10, 0.62 uA/um): npn collector clamp
* the drop on xrv_q holds the sixteen collectors 0.3 V above their bases. At VCB near zero
* Newton seldom found the running state of the whole filter when cold.
xrv_q at_q a_q GND rppd w=1u l=83u ; 22 kohm at 13.6 uA
xq1_q b_q b_q GND GND npn13G2 Nx=10 selft=0 ; npn13g2_nx10.csv row 63 (27 C, 12.6 uA): RE/re 0.0014, RE moves I by 0.06 %
xmp2a_q x2_q pg_q VCC VCC sg13_hv_pmos w=40u l=5u as=13.6p ad=13.6p ps=80.68u pd=80.68u ; as xmp1_q, two units for 2:1
xmp2b_q x2_q pg_q VCC VCC sg13_hv_pmos w=40u l=5u as=13.6p ad=13.6p ps=80.68u pd=80.68u ; as xmp1_q
xmp2ca_q pg_q pc_q x2_q VCC sg13_hv_pmos w=40u l=2u as=13.6p ad=13.6p ps=80.68u pd=80.68u ; as xmp1c_q
xmp2cb_q pg_q pc_q x2_q VCC sg13_hv_pmos w=40u l=2u as=13.6p ad=13.6p ps=80.68u pd=80.68u ; as xmp1c_q
xrb_q pg_q pc_q GND rppd w=1u l=65u ; 17 kohm, 0.45 V cascode bias at 27 uA
xmn2a_q pc_q at_q d_q GND sg13_hv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; as xmn1_q, two units hold VCB of xq2 near zero
xmn2b_q pc_q at_q d_q GND sg13_hv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; as xmn1_q

* q core, N = 8 in current density: sixteen units at I/16 against one at I/2
xq2_1_q d_q b_q sense_q GND npn13G2 Nx=10 selft=0 ; npn13g2_nx10.csv row 54 (27 C, 1.6 uA): RE/re 0.0002
xq2_2_q d_q b_q sense_q GND npn13G2 Nx=10 selft=0
xq2_3_q d_q b_q sense_q GND npn13G2 Nx=10 selft=0
xq2_4_q d_q b_q sense_q GND npn13G2 Nx=10 selft=0
xq2_5_q d_q b_q sense_q GND npn13G2 Nx=10 selft=0
xq2_6_q d_q b_q sense_q GND npn13G2 Nx=10 selft=0
xq2_7_q d_q b_q sense_q GND npn13G2 Nx=10 selft=0
xq2_8_q d_q b_q sense_q GND npn13G2 Nx=10 selft=0
xq2_9_q d_q b_q sense_q GND npn13G2 Nx=10 selft=0
xq2_10_q d_q b_q sense_q GND npn13G2 Nx=10 selft=0
xq2_11_q d_q b_q sense_q GND npn13G2 Nx=10 selft=0
xq2_12_q d_q b_q sense_q GND npn13G2 Nx=10 selft=0
xq2_13_q d_q b_q sense_q GND npn13G2 Nx=10 selft=0
xq2_14_q d_q b_q sense_q GND npn13G2 Nx=10 selft=0
xq2_15_q d_q b_q sense_q GND npn13G2 Nx=10 selft=0
xq2_16_q d_q b_q sense_q GND npn13G2 Nx=10 selft=0

* R_P, the same rsil unit as the gain stage load
xrp1_q sense_q rp1_q GND rsil w=1u l=10u
xrp2_q rp1_q rp2_q GND rsil w=1u l=10u
xrp3_q rp2_q rp3_q GND rsil w=1u l=10u
xrp4_q rp3_q rp4_q GND rsil w=1u l=10u
xrp5_q rp4_q rp5_q GND rsil w=1u l=10u
xrp6_q rp5_q rp6_q GND rsil w=1u l=10u
xrp7_q rp6_q rp7_q GND rsil w=1u l=10u
xrp8_q rp7_q rp8_q GND rsil w=1u l=10u
xrp9_q rp8_q rp9_q GND rsil w=1u l=10u
xrp10_q rp9_q rp10_q GND rsil w=1u l=10u
xrp11_q rp10_q rp11_q GND rsil w=1u l=10u
xrp12_q rp11_q rp12_q GND rsil w=1u l=10u
xrp13_q rp12_q rp13_q GND rsil w=1u l=10u
xrp14_q rp13_q rp14_q GND rsil w=1u l=10u
xrp15_q rp14_q rp15_q GND rsil w=1u l=10u
xrp16_q rp15_q rp16_q GND rsil w=1u l=10u
xrp17_q rp16_q rp17_q GND rsil w=1u l=10u
xrp18_q rp17_q rp18_q GND rsil w=1u l=10u
xrp19_q rp18_q rp19_q GND rsil w=1u l=10u
xrp20_q rp19_q rp20_q GND rsil w=1u l=10u
xrp21_q rp20_q rp21_q GND rsil w=1u l=10u
xrp22_q rp21_q rp22_q GND rsil w=1u l=10u
xrp23_q rp22_q rp23_q GND rsil w=1u l=10u
xrp24_q rp23_q rp24_q GND rsil w=1u l=10u
xrp25_q rp24_q rp25_q GND rsil w=1u l=10u
xrp26_q rp25_q GND GND rsil w=1u l=10u

* ib3, two units as the right branch
xmp3a_q x3_q pg_q VCC VCC sg13_hv_pmos w=40u l=5u as=13.6p ad=13.6p ps=80.68u pd=80.68u ; as xmp1_q
xmp3b_q x3_q pg_q VCC VCC sg13_hv_pmos w=40u l=5u as=13.6p ad=13.6p ps=80.68u pd=80.68u ; as xmp1_q
xmp3ca_q IB3 pc_q x3_q VCC sg13_hv_pmos w=40u l=2u as=13.6p ad=13.6p ps=80.68u pd=80.68u ; as xmp1c_q
xmp3cb_q IB3 pc_q x3_q VCC sg13_hv_pmos w=40u l=2u as=13.6p ad=13.6p ps=80.68u pd=80.68u ; as xmp1c_q

* ib1, 20 uA from the q core
xmp4_q x4_q pg_q VCC VCC sg13_hv_pmos w=59u l=5u as=20.06p ad=20.06p ps=118.7u pd=118.7u ; as xmp1_q, W for 20 uA
xmp4c_q IB1 pc_q x4_q VCC sg13_hv_pmos w=59u l=2u as=20.06p ad=20.06p ps=118.7u pd=118.7u ; as xmp1c_q

* f core: I = nf VT ln 8 / R_F, same loop at 5.3 uA
xmp1_f x1_f pg_f VCC VCC sg13_hv_pmos w=8u l=5u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; hv_pmos.csv row 929 (L 5, gm/ID 5.5), one 2.65 uA unit
xmp1c_f at_f pc_f x1_f VCC sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; hv_pmos.csv row 812 (L 2, gm/ID 7.6)
xmn1_f a_f a_f b_f GND sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; hv_nmos.csv row 805 (L 2, gm/ID 10)
xrv_f at_f a_f GND rppd w=0.5u l=214u ; 113 kohm at 2.65 uA, 0.3 V as xrv_q
xq1_f b_f b_f GND GND npn13G2 Nx=2 selft=0 ; npn13g2_nx1.csv row 53 (27 C, 1.26 uA a unit): RE/re 0.0014, as the q core
xmp2a_f x2_f pg_f VCC VCC sg13_hv_pmos w=8u l=5u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as xmp1_f
xmp2b_f x2_f pg_f VCC VCC sg13_hv_pmos w=8u l=5u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as xmp1_f
xmp2ca_f pg_f pc_f x2_f VCC sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as xmp1c_f
xmp2cb_f pg_f pc_f x2_f VCC sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as xmp1c_f
xrb_f pg_f pc_f GND rppd w=0.5u l=165u ; 85 kohm, 0.45 V cascode bias at 5.3 uA
xmn2a_f pc_f at_f d_f GND sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as xmn1_f
xmn2b_f pc_f at_f d_f GND sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as xmn1_f

xq2_1_f d_f b_f sense_f GND npn13G2 Nx=2 selft=0 ; as xq1_f, sixteen units
xq2_2_f d_f b_f sense_f GND npn13G2 Nx=2 selft=0
xq2_3_f d_f b_f sense_f GND npn13G2 Nx=2 selft=0
xq2_4_f d_f b_f sense_f GND npn13G2 Nx=2 selft=0
xq2_5_f d_f b_f sense_f GND npn13G2 Nx=2 selft=0
xq2_6_f d_f b_f sense_f GND npn13G2 Nx=2 selft=0
xq2_7_f d_f b_f sense_f GND npn13G2 Nx=2 selft=0
xq2_8_f d_f b_f sense_f GND npn13G2 Nx=2 selft=0
xq2_9_f d_f b_f sense_f GND npn13G2 Nx=2 selft=0
xq2_10_f d_f b_f sense_f GND npn13G2 Nx=2 selft=0
xq2_11_f d_f b_f sense_f GND npn13G2 Nx=2 selft=0
xq2_12_f d_f b_f sense_f GND npn13G2 Nx=2 selft=0
xq2_13_f d_f b_f sense_f GND npn13G2 Nx=2 selft=0
xq2_14_f d_f b_f sense_f GND npn13G2 Nx=2 selft=0
xq2_15_f d_f b_f sense_f GND npn13G2 Nx=2 selft=0
xq2_16_f d_f b_f sense_f GND npn13G2 Nx=2 selft=0

* R_F sets the centre frequency: tune I2 here, by this length alone
xrf sense_f GND GND rppd w=1u l=38.75u ; 10.1 kohm, each range of the extracted core centred in its window over corners, temperature and supply

* ib2, ten unit cells; cells 2 to 10 follow RANGE
xmp5_1_f x5_1 pg_f VCC VCC sg13_hv_pmos w=8u l=5u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as xmp1_f, 2.65 uA cell
xmp5_2_f x5_2 pg_sw VCC VCC sg13_hv_pmos w=8.46u l=5u as=2.8764p ad=2.8764p ps=17.6u pd=17.6u ; switched cells 5.75 % wider, so the f0 ratio of the ranges on the extracted core is 10 against the parasitic poles
xmp5_3_f x5_3 pg_sw VCC VCC sg13_hv_pmos w=8.46u l=5u as=2.8764p ad=2.8764p ps=17.6u pd=17.6u
xmp5_4_f x5_4 pg_sw VCC VCC sg13_hv_pmos w=8.46u l=5u as=2.8764p ad=2.8764p ps=17.6u pd=17.6u
xmp5_5_f x5_5 pg_sw VCC VCC sg13_hv_pmos w=8.46u l=5u as=2.8764p ad=2.8764p ps=17.6u pd=17.6u
xmp5_6_f x5_6 pg_sw VCC VCC sg13_hv_pmos w=8.46u l=5u as=2.8764p ad=2.8764p ps=17.6u pd=17.6u
xmp5_7_f x5_7 pg_sw VCC VCC sg13_hv_pmos w=8.46u l=5u as=2.8764p ad=2.8764p ps=17.6u pd=17.6u
xmp5_8_f x5_8 pg_sw VCC VCC sg13_hv_pmos w=8.46u l=5u as=2.8764p ad=2.8764p ps=17.6u pd=17.6u
xmp5_9_f x5_9 pg_sw VCC VCC sg13_hv_pmos w=8.46u l=5u as=2.8764p ad=2.8764p ps=17.6u pd=17.6u
xmp5_10_f x5_10 pg_sw VCC VCC sg13_hv_pmos w=8.46u l=5u as=2.8764p ad=2.8764p ps=17.6u pd=17.6u
xmp5c_1_f IB2 pc_f x5_1 VCC sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as xmp1c_f, one cascode per cell
xmp5c_2_f IB2 pc_f x5_2 VCC sg13_hv_pmos w=8.46u l=2u as=2.8764p ad=2.8764p ps=17.6u pd=17.6u
xmp5c_3_f IB2 pc_f x5_3 VCC sg13_hv_pmos w=8.46u l=2u as=2.8764p ad=2.8764p ps=17.6u pd=17.6u
xmp5c_4_f IB2 pc_f x5_4 VCC sg13_hv_pmos w=8.46u l=2u as=2.8764p ad=2.8764p ps=17.6u pd=17.6u
xmp5c_5_f IB2 pc_f x5_5 VCC sg13_hv_pmos w=8.46u l=2u as=2.8764p ad=2.8764p ps=17.6u pd=17.6u
xmp5c_6_f IB2 pc_f x5_6 VCC sg13_hv_pmos w=8.46u l=2u as=2.8764p ad=2.8764p ps=17.6u pd=17.6u
xmp5c_7_f IB2 pc_f x5_7 VCC sg13_hv_pmos w=8.46u l=2u as=2.8764p ad=2.8764p ps=17.6u pd=17.6u
xmp5c_8_f IB2 pc_f x5_8 VCC sg13_hv_pmos w=8.46u l=2u as=2.8764p ad=2.8764p ps=17.6u pd=17.6u
xmp5c_9_f IB2 pc_f x5_9 VCC sg13_hv_pmos w=8.46u l=2u as=2.8764p ad=2.8764p ps=17.6u pd=17.6u
xmp5c_10_f IB2 pc_f x5_10 VCC sg13_hv_pmos w=8.46u l=2u as=2.8764p ad=2.8764p ps=17.6u pd=17.6u

* range switch
xmrp rangeb RANGE VCC VCC sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; logic inverter
xmrn rangeb RANGE GND GND sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic inverter
xmsw pg_sw rangeb pg_f VCC sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate line only, no dc current
xmswn pg_sw RANGE pg_f GND sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nmos half of the gate line switch
xmoff pg_sw RANGE VCC VCC sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds cells 2 to 10 off

* start-up, shared: a weak source holds start high, and so both kicks on, until both cores mirror out current
xmw1 w1 GND VCC VCC sg13_hv_pmos w=0.5u l=50u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; stack of four, about 0.2 uA
xmw2 w2 GND w1 VCC sg13_hv_pmos w=0.5u l=50u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmw3 w3 GND w2 VCC sg13_hv_pmos w=0.5u l=50u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmw4 start GND w3 VCC sg13_hv_pmos w=0.5u l=50u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcs VCC start cap_cmim w=12u l=12u ; 0.22 pF: the stack alone lags a 10 us ramp by about 1.5 V
xmd_q seen_q pg_q VCC VCC sg13_hv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; a twentieth of a q unit, 0.7 uA
xmdd_q seen_q seen_q GND GND sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; detector diode
xmd_f seen_f pg_f VCC VCC sg13_hv_pmos w=4u l=5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; half an f unit, 1.3 uA
xmdd_f seen_f seen_f GND GND sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; detector diode
xmc_q start seen_q clear GND sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 4:1, outruns the stack tenfold
xmc_f clear seen_f GND GND sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; in series, so both cores must run
xms_q pg_q start GND GND sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; strong kick, so a dead core is never a solution
xms_f pg_f start GND GND sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as xms_q

* wire loads
xwpg_q pg_q GND cparasitic c=40f
xwpc_q pc_q GND cparasitic c=40f
xwa_q a_q GND cparasitic c=20f
xwb_q b_q GND cparasitic c=20f
xwd_q d_q GND cparasitic c=20f
xws_q sense_q GND cparasitic c=20f
xwpg_f pg_f GND cparasitic c=40f
xwpc_f pc_f GND cparasitic c=40f
xwa_f a_f GND cparasitic c=20f
xwb_f b_f GND cparasitic c=20f
xwd_f d_f GND cparasitic c=20f
xws_f sense_f GND cparasitic c=20f
xwsw pg_sw GND cparasitic c=20f
xwst start GND cparasitic c=10f
xwib1 IB1 GND cparasitic c=50f
xwib2 IB2 GND cparasitic c=50f
xwib3 IB3 GND cparasitic c=50f

.ends kq_bias
