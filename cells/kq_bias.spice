* kq_bias: rsil and rppd delta-VBE references, range switch, start-up
* size notes cite the tables that tables/build.py writes in build/tables, by file and row

.subckt kq_bias VCC GND RANGE IB1 IB2 IB3

* q core: I = nf VT ln 8 / R_P
* xmx_q takes an eighth of the left branch, and its copy xmf_q feeds the reference, which closes
* the loop with a gain of about 16 and leaves no node without a diode or resistor to conduct
xmpd_q xd_q pg_q VCC VCC sg13_hv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; reference, an eighth of xmp1_q, 1.7 uA
xmpdc_q pg_q pc_q xd_q VCC sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xrb_q pg_q pc_q GND rppd w=0.5u l=510u ; 265 kohm, 0.45 V cascode bias at 1.7 uA
xmf_q pc_q a_q GND GND sg13_hv_nmos w=1.3u l=5u as=0.44p ad=0.44p ps=3.28u pd=3.28u ; hv_nmos.csv row 927 (27 C, L 5, 1.32 uA/um at 0.96 V)
xmx_q a_q a_q GND GND sg13_hv_nmos w=1.378u l=5u as=0.4685p ad=0.4685p ps=3.436u pd=3.436u ; 6 % wider than xmf_q, whose drain sits 0.9 V higher: IB3 at tt as before the split
xmp1_q x1_q pg_q VCC VCC sg13_hv_pmos w=40u l=5u as=13.6p ad=13.6p ps=80.68u pd=80.68u ; hv_pmos.csv row 929 (27 C, L 5, gm/ID 5.5, 0.33 uA/um): low gm/ID keeps mirror offset small
xmp1c_q a_q pc_q x1_q VCC sg13_hv_pmos w=40u l=2u as=13.6p ad=13.6p ps=80.68u pd=80.68u ; hv_pmos.csv row 812 (27 C, L 2, gm/ID 7.6)
xmp2a_q x2_q pg_q VCC VCC sg13_hv_pmos w=40u l=5u as=13.6p ad=13.6p ps=80.68u pd=80.68u ; as xmp1_q, two units for 2:1
xmp2b_q x2_q pg_q VCC VCC sg13_hv_pmos w=40u l=5u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xmp2ca_q b_q pc_q x2_q VCC sg13_hv_pmos w=40u l=2u as=13.6p ad=13.6p ps=80.68u pd=80.68u ; as xmp1c_q
xmp2cb_q b_q pc_q x2_q VCC sg13_hv_pmos w=40u l=2u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xcb_q pg_q pc_q cap_cmim w=36.5u l=36.5u ; 2 pF across xrb_q, so the cascode line is no second slow pole
* q core npn: seven left devices at 7/16 I against 128 right devices at I, N = 8 in current density;
* ten percent of area on each instance gives 0.1 sqrt(1/7 + 1/128) over ln 8, 1.9 % of I
xq1_1_q a_q b_q GND GND npn13G2 Nx=1 selft=0 ; npn13g2_nx1.csv row 54 (27 C, 1.6 uA): RE/re 0.0017
xq1_2_q a_q b_q GND GND npn13G2 Nx=1 selft=0
xq1_3_q a_q b_q GND GND npn13G2 Nx=1 selft=0
xq1_4_q a_q b_q GND GND npn13G2 Nx=1 selft=0
xq1_5_q a_q b_q GND GND npn13G2 Nx=1 selft=0
xq1_6_q a_q b_q GND GND npn13G2 Nx=1 selft=0
xq1_7_q a_q b_q GND GND npn13G2 Nx=1 selft=0
xq2_1_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0 ; npn13g2_nx1.csv row 45 (27 C, 0.2 uA): RE/re 0.0002
xq2_2_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_3_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_4_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_5_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_6_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_7_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_8_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_9_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_10_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_11_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_12_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_13_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_14_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_15_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_16_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_17_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_18_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_19_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_20_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_21_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_22_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_23_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_24_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_25_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_26_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_27_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_28_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_29_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_30_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_31_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_32_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_33_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_34_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_35_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_36_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_37_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_38_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_39_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_40_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_41_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_42_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_43_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_44_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_45_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_46_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_47_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_48_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_49_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_50_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_51_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_52_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_53_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_54_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_55_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_56_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_57_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_58_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_59_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_60_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_61_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_62_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_63_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_64_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_65_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_66_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_67_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_68_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_69_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_70_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_71_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_72_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_73_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_74_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_75_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_76_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_77_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_78_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_79_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_80_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_81_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_82_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_83_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_84_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_85_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_86_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_87_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_88_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_89_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_90_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_91_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_92_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_93_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_94_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_95_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_96_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_97_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_98_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_99_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_100_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_101_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_102_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_103_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_104_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_105_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_106_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_107_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_108_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_109_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_110_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_111_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_112_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_113_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_114_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_115_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_116_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_117_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_118_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_119_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_120_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_121_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_122_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_123_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_124_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_125_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_126_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_127_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0
xq2_128_q b_q b_q sense_q GND npn13G2 Nx=1 selft=0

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

* f core: I = nf VT ln 8 / R_F, the same loop at 5.3 uA
xmpd_f xd_f pg_f VCC VCC sg13_hv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; reference, an eighth of xmp1_f, 0.33 uA
xmpdc_f pg_f pc_f xd_f VCC sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrb_f pg_f pc_f GND rppd w=0.5u l=2600u ; 1.36 Mohm, 0.45 V cascode bias at 0.33 uA
xmf_f pc_f a_f GND GND sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; hv_nmos.csv row 1038 (27 C, L 10, 0.67 uA/um at 0.96 V)
xmx_f a_f a_f GND GND sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xmf_f
xmp1_f x1_f pg_f VCC VCC sg13_hv_pmos w=8u l=5u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; hv_pmos.csv row 929 (L 5, gm/ID 5.5), one 2.65 uA unit
xmp1c_f a_f pc_f x1_f VCC sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; hv_pmos.csv row 812 (L 2, gm/ID 7.6)
xmp2a_f x2_f pg_f VCC VCC sg13_hv_pmos w=8u l=5u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as xmp1_f
xmp2b_f x2_f pg_f VCC VCC sg13_hv_pmos w=8u l=5u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as xmp1_f
xmp2ca_f b_f pc_f x2_f VCC sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as xmp1c_f
xmp2cb_f b_f pc_f x2_f VCC sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as xmp1c_f

* f core npn, as the q core
xq1_1_f a_f b_f GND GND npn13G2 Nx=1 selft=0 ; npn13g2_nx1.csv row 47 (27 C, 0.32 uA): RE/re 0.0003
xq1_2_f a_f b_f GND GND npn13G2 Nx=1 selft=0
xq1_3_f a_f b_f GND GND npn13G2 Nx=1 selft=0
xq1_4_f a_f b_f GND GND npn13G2 Nx=1 selft=0
xq1_5_f a_f b_f GND GND npn13G2 Nx=1 selft=0
xq1_6_f a_f b_f GND GND npn13G2 Nx=1 selft=0
xq1_7_f a_f b_f GND GND npn13G2 Nx=1 selft=0
xq2_1_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0 ; under npn13g2_nx1.csv row 42 (27 C, 0.1 uA): RE/re under 0.0001
xq2_2_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_3_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_4_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_5_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_6_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_7_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_8_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_9_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_10_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_11_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_12_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_13_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_14_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_15_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_16_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_17_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_18_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_19_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_20_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_21_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_22_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_23_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_24_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_25_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_26_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_27_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_28_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_29_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_30_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_31_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_32_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_33_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_34_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_35_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_36_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_37_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_38_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_39_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_40_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_41_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_42_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_43_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_44_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_45_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_46_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_47_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_48_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_49_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_50_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_51_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_52_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_53_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_54_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_55_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_56_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_57_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_58_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_59_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_60_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_61_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_62_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_63_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_64_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_65_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_66_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_67_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_68_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_69_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_70_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_71_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_72_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_73_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_74_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_75_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_76_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_77_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_78_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_79_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_80_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_81_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_82_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_83_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_84_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_85_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_86_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_87_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_88_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_89_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_90_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_91_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_92_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_93_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_94_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_95_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_96_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_97_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_98_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_99_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_100_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_101_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_102_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_103_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_104_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_105_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_106_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_107_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_108_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_109_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_110_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_111_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_112_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_113_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_114_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_115_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_116_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_117_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_118_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_119_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_120_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_121_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_122_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_123_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_124_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_125_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_126_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_127_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xq2_128_f b_f b_f sense_f GND npn13G2 Nx=1 selft=0
xcb_f pg_f pc_f cap_cmim w=21.6u l=21.6u ; 0.7 pF, as xcb_q

* R_F sets the centre frequency: tune I2 here, by this length alone
xrf sense_f GND GND rppd w=1u l=38.75u ; 10.1 kohm, each range of the extracted core centred in its window over corners, temperature and supply

* ib2, ten cells; the cascodes of cells 2 to 10 follow RANGE, so the mirror line sees the same gates in both ranges
xmp5_1_11_f x5_1_11 pg_f VCC VCC sg13_hv_pmos w=7.9u l=5u as=2.686p ad=2.686p ps=16.48u pd=16.48u ; a 4 by 4 series-parallel array of units 1.25 % narrower than xmp1_f, one unit of current on sixteen units of area, so cell 1 moves the range ratio by about 0.09 %
xmp5_1_12_f x5_1_12 pg_f x5_1_11 VCC sg13_hv_pmos w=7.9u l=5u as=2.686p ad=2.686p ps=16.48u pd=16.48u
xmp5_1_13_f x5_1_13 pg_f x5_1_12 VCC sg13_hv_pmos w=7.9u l=5u as=2.686p ad=2.686p ps=16.48u pd=16.48u
xmp5_1_14_f x5_1 pg_f x5_1_13 VCC sg13_hv_pmos w=7.9u l=5u as=2.686p ad=2.686p ps=16.48u pd=16.48u
xmp5_1_21_f x5_1_21 pg_f VCC VCC sg13_hv_pmos w=7.9u l=5u as=2.686p ad=2.686p ps=16.48u pd=16.48u
xmp5_1_22_f x5_1_22 pg_f x5_1_21 VCC sg13_hv_pmos w=7.9u l=5u as=2.686p ad=2.686p ps=16.48u pd=16.48u
xmp5_1_23_f x5_1_23 pg_f x5_1_22 VCC sg13_hv_pmos w=7.9u l=5u as=2.686p ad=2.686p ps=16.48u pd=16.48u
xmp5_1_24_f x5_1 pg_f x5_1_23 VCC sg13_hv_pmos w=7.9u l=5u as=2.686p ad=2.686p ps=16.48u pd=16.48u
xmp5_1_31_f x5_1_31 pg_f VCC VCC sg13_hv_pmos w=7.9u l=5u as=2.686p ad=2.686p ps=16.48u pd=16.48u
xmp5_1_32_f x5_1_32 pg_f x5_1_31 VCC sg13_hv_pmos w=7.9u l=5u as=2.686p ad=2.686p ps=16.48u pd=16.48u
xmp5_1_33_f x5_1_33 pg_f x5_1_32 VCC sg13_hv_pmos w=7.9u l=5u as=2.686p ad=2.686p ps=16.48u pd=16.48u
xmp5_1_34_f x5_1 pg_f x5_1_33 VCC sg13_hv_pmos w=7.9u l=5u as=2.686p ad=2.686p ps=16.48u pd=16.48u
xmp5_1_41_f x5_1_41 pg_f VCC VCC sg13_hv_pmos w=7.9u l=5u as=2.686p ad=2.686p ps=16.48u pd=16.48u
xmp5_1_42_f x5_1_42 pg_f x5_1_41 VCC sg13_hv_pmos w=7.9u l=5u as=2.686p ad=2.686p ps=16.48u pd=16.48u
xmp5_1_43_f x5_1_43 pg_f x5_1_42 VCC sg13_hv_pmos w=7.9u l=5u as=2.686p ad=2.686p ps=16.48u pd=16.48u
xmp5_1_44_f x5_1 pg_f x5_1_43 VCC sg13_hv_pmos w=7.9u l=5u as=2.686p ad=2.686p ps=16.48u pd=16.48u
xmp5_2_11_f x5_2_11 pg_f VCC VCC sg13_hv_pmos w=8.44u l=5u as=2.87p ad=2.87p ps=17.56u pd=17.56u ; switched cells 2 by 2 arrays of units 6.8 % wider than those of cell 1, so the f0 ratio of the ranges on the extracted core is 10 against the parasitic poles
xmp5_2_12_f x5_2 pg_f x5_2_11 VCC sg13_hv_pmos w=8.44u l=5u as=2.87p ad=2.87p ps=17.56u pd=17.56u
xmp5_2_21_f x5_2_21 pg_f VCC VCC sg13_hv_pmos w=8.44u l=5u as=2.87p ad=2.87p ps=17.56u pd=17.56u
xmp5_2_22_f x5_2 pg_f x5_2_21 VCC sg13_hv_pmos w=8.44u l=5u as=2.87p ad=2.87p ps=17.56u pd=17.56u
xmp5_3_11_f x5_3_11 pg_f VCC VCC sg13_hv_pmos w=8.44u l=5u as=2.87p ad=2.87p ps=17.56u pd=17.56u
xmp5_3_12_f x5_3 pg_f x5_3_11 VCC sg13_hv_pmos w=8.44u l=5u as=2.87p ad=2.87p ps=17.56u pd=17.56u
xmp5_3_21_f x5_3_21 pg_f VCC VCC sg13_hv_pmos w=8.44u l=5u as=2.87p ad=2.87p ps=17.56u pd=17.56u
xmp5_3_22_f x5_3 pg_f x5_3_21 VCC sg13_hv_pmos w=8.44u l=5u as=2.87p ad=2.87p ps=17.56u pd=17.56u
xmp5_4_11_f x5_4_11 pg_f VCC VCC sg13_hv_pmos w=8.44u l=5u as=2.87p ad=2.87p ps=17.56u pd=17.56u
xmp5_4_12_f x5_4 pg_f x5_4_11 VCC sg13_hv_pmos w=8.44u l=5u as=2.87p ad=2.87p ps=17.56u pd=17.56u
xmp5_4_21_f x5_4_21 pg_f VCC VCC sg13_hv_pmos w=8.44u l=5u as=2.87p ad=2.87p ps=17.56u pd=17.56u
xmp5_4_22_f x5_4 pg_f x5_4_21 VCC sg13_hv_pmos w=8.44u l=5u as=2.87p ad=2.87p ps=17.56u pd=17.56u
xmp5_5_11_f x5_5_11 pg_f VCC VCC sg13_hv_pmos w=8.44u l=5u as=2.87p ad=2.87p ps=17.56u pd=17.56u
xmp5_5_12_f x5_5 pg_f x5_5_11 VCC sg13_hv_pmos w=8.44u l=5u as=2.87p ad=2.87p ps=17.56u pd=17.56u
xmp5_5_21_f x5_5_21 pg_f VCC VCC sg13_hv_pmos w=8.44u l=5u as=2.87p ad=2.87p ps=17.56u pd=17.56u
xmp5_5_22_f x5_5 pg_f x5_5_21 VCC sg13_hv_pmos w=8.44u l=5u as=2.87p ad=2.87p ps=17.56u pd=17.56u
xmp5_6_11_f x5_6_11 pg_f VCC VCC sg13_hv_pmos w=8.44u l=5u as=2.87p ad=2.87p ps=17.56u pd=17.56u
xmp5_6_12_f x5_6 pg_f x5_6_11 VCC sg13_hv_pmos w=8.44u l=5u as=2.87p ad=2.87p ps=17.56u pd=17.56u
xmp5_6_21_f x5_6_21 pg_f VCC VCC sg13_hv_pmos w=8.44u l=5u as=2.87p ad=2.87p ps=17.56u pd=17.56u
xmp5_6_22_f x5_6 pg_f x5_6_21 VCC sg13_hv_pmos w=8.44u l=5u as=2.87p ad=2.87p ps=17.56u pd=17.56u
xmp5_7_11_f x5_7_11 pg_f VCC VCC sg13_hv_pmos w=8.44u l=5u as=2.87p ad=2.87p ps=17.56u pd=17.56u
xmp5_7_12_f x5_7 pg_f x5_7_11 VCC sg13_hv_pmos w=8.44u l=5u as=2.87p ad=2.87p ps=17.56u pd=17.56u
xmp5_7_21_f x5_7_21 pg_f VCC VCC sg13_hv_pmos w=8.44u l=5u as=2.87p ad=2.87p ps=17.56u pd=17.56u
xmp5_7_22_f x5_7 pg_f x5_7_21 VCC sg13_hv_pmos w=8.44u l=5u as=2.87p ad=2.87p ps=17.56u pd=17.56u
xmp5_8_11_f x5_8_11 pg_f VCC VCC sg13_hv_pmos w=8.44u l=5u as=2.87p ad=2.87p ps=17.56u pd=17.56u
xmp5_8_12_f x5_8 pg_f x5_8_11 VCC sg13_hv_pmos w=8.44u l=5u as=2.87p ad=2.87p ps=17.56u pd=17.56u
xmp5_8_21_f x5_8_21 pg_f VCC VCC sg13_hv_pmos w=8.44u l=5u as=2.87p ad=2.87p ps=17.56u pd=17.56u
xmp5_8_22_f x5_8 pg_f x5_8_21 VCC sg13_hv_pmos w=8.44u l=5u as=2.87p ad=2.87p ps=17.56u pd=17.56u
xmp5_9_11_f x5_9_11 pg_f VCC VCC sg13_hv_pmos w=8.44u l=5u as=2.87p ad=2.87p ps=17.56u pd=17.56u
xmp5_9_12_f x5_9 pg_f x5_9_11 VCC sg13_hv_pmos w=8.44u l=5u as=2.87p ad=2.87p ps=17.56u pd=17.56u
xmp5_9_21_f x5_9_21 pg_f VCC VCC sg13_hv_pmos w=8.44u l=5u as=2.87p ad=2.87p ps=17.56u pd=17.56u
xmp5_9_22_f x5_9 pg_f x5_9_21 VCC sg13_hv_pmos w=8.44u l=5u as=2.87p ad=2.87p ps=17.56u pd=17.56u
xmp5_10_11_f x5_10_11 pg_f VCC VCC sg13_hv_pmos w=8.44u l=5u as=2.87p ad=2.87p ps=17.56u pd=17.56u
xmp5_10_12_f x5_10 pg_f x5_10_11 VCC sg13_hv_pmos w=8.44u l=5u as=2.87p ad=2.87p ps=17.56u pd=17.56u
xmp5_10_21_f x5_10_21 pg_f VCC VCC sg13_hv_pmos w=8.44u l=5u as=2.87p ad=2.87p ps=17.56u pd=17.56u
xmp5_10_22_f x5_10 pg_f x5_10_21 VCC sg13_hv_pmos w=8.44u l=5u as=2.87p ad=2.87p ps=17.56u pd=17.56u
xmp5c_1_f IB2 pc_f x5_1 VCC sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as xmp1c_f, one cascode per cell
xmp5c_2_f IB2 pc_sw x5_2 VCC sg13_hv_pmos w=8.46u l=2u as=2.876p ad=2.876p ps=17.6u pd=17.6u
xmp5c_3_f IB2 pc_sw x5_3 VCC sg13_hv_pmos w=8.46u l=2u as=2.876p ad=2.876p ps=17.6u pd=17.6u
xmp5c_4_f IB2 pc_sw x5_4 VCC sg13_hv_pmos w=8.46u l=2u as=2.876p ad=2.876p ps=17.6u pd=17.6u
xmp5c_5_f IB2 pc_sw x5_5 VCC sg13_hv_pmos w=8.46u l=2u as=2.876p ad=2.876p ps=17.6u pd=17.6u
xmp5c_6_f IB2 pc_sw x5_6 VCC sg13_hv_pmos w=8.46u l=2u as=2.876p ad=2.876p ps=17.6u pd=17.6u
xmp5c_7_f IB2 pc_sw x5_7 VCC sg13_hv_pmos w=8.46u l=2u as=2.876p ad=2.876p ps=17.6u pd=17.6u
xmp5c_8_f IB2 pc_sw x5_8 VCC sg13_hv_pmos w=8.46u l=2u as=2.876p ad=2.876p ps=17.6u pd=17.6u
xmp5c_9_f IB2 pc_sw x5_9 VCC sg13_hv_pmos w=8.46u l=2u as=2.876p ad=2.876p ps=17.6u pd=17.6u
xmp5c_10_f IB2 pc_sw x5_10 VCC sg13_hv_pmos w=8.46u l=2u as=2.876p ad=2.876p ps=17.6u pd=17.6u

* range switch
xmrp rangeb RANGE VCC VCC sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; logic inverter
xmrn rangeb RANGE GND GND sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic inverter
xmsw pc_sw rangeb pc_f VCC sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cascode line only, no dc current
xmswn pc_sw RANGE pc_f GND sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nmos half of the switch
xmoff pc_sw RANGE VCC VCC sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds cells 2 to 10 off

* start-up, one for each core: a weak source holds the start node high, and so the kick on, until
* the core mirrors out current; the q core's node is start, the f core's start_f
* The weak source is a short pmos copy of a resistor-fed diode. A stack of long pmos with its
* gates on GND was used before, and on a 1 us ramp its inner nodes swung to -16 V in ngspice.
xmwd wg wg VCC VCC sg13_hv_pmos w=18u l=2u as=6.12p ad=6.12p ps=36.68u pd=36.68u ; 36 units
xrw wg GND GND rppd w=0.5u l=2600u ; 1.36 Mohm as xrb_f, 1.8 uA at 3.3 V
xmw_q start wg VCC VCC sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; a 36th, about 50 nA
xcs_q VCC start cap_cmim w=12u l=12u ; 0.22 pF: start follows a fast ramp
xmd_q seen_q pg_q VCC VCC sg13_hv_pmos w=0.5u l=15u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; a q unit over 240, 57 nA
xmdd_q seen_q seen_q GND GND sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; detector diode
xmc_q start seen_q GND GND sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 8:1, outruns the weak source ninefold
xmip_q kick_q wg VCC VCC sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xmw_q, holds the kick off once start falls
* A full inverter here (pmos gate on start) cost Newton a second point at -40 C and 3.0 V.
xmin_q kick_q start GND GND sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; turns the kick on while start is high
* The kick feeds the left collector node, not the mirror line. The left devices take the extra
* current, so the core runs only ln(8 + 18 Ik/I)/ln 8 times high and the loop never opens. A kick
* on the mirror line opened it at four times the current, and the core came back in 10 us.
xms_q a_q kick_q VCC VCC sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; a few uA, the core at most 1.5 times high while kicked

xmw_f start_f wg VCC VCC sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as the q core
xcs_f VCC start_f cap_cmim w=12u l=12u
xmd_f seen_f pg_f VCC VCC sg13_hv_pmos w=0.5u l=15u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; an f unit over 48, 55 nA
xmdd_f seen_f seen_f GND GND sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; detector diode
xmc_f start_f seen_f GND GND sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmip_f kick_f wg VCC VCC sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmin_f kick_f start_f GND GND sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms_f a_f kick_f VCC VCC sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
xwpg_q pg_q GND cparasitic c=40f
xwpc_q pc_q GND cparasitic c=40f
xwa_q a_q GND cparasitic c=20f
xwb_q b_q GND cparasitic c=20f
xws_q sense_q GND cparasitic c=20f
xwpg_f pg_f GND cparasitic c=40f
xwpc_f pc_f GND cparasitic c=40f
xwa_f a_f GND cparasitic c=20f
xwb_f b_f GND cparasitic c=20f
xws_f sense_f GND cparasitic c=20f
xwsw pc_sw GND cparasitic c=20f
xwst start GND cparasitic c=10f
xwst_f start_f GND cparasitic c=10f
xwib1 IB1 GND cparasitic c=50f
xwib2 IB2 GND cparasitic c=50f
xwib3 IB3 GND cparasitic c=50f

.ends kq_bias
