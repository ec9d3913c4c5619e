* klobiquad Q trim DAC, current steering, 2 I3 = (220/21) I_ref (1 + code/220)

.subckt kq_dac VCC GND IREF ITAIL QTRIM0 QTRIM1 QTRIM2 QTRIM3 QTRIM4 QTRIM5

* Every mirror device is built from one finger of w=1u l=12u at 1.26 uA, so the reference,
* the main current and the trim bits are exact finger ratios (21 : 220 : 1 to 32). The
* reference is a wide-swing diode whose own cascode keeps its VDS equal to the outputs'.

* reference, IB3 in
* xlim passes IB3 in triode and saturates above it. A solver's shunt on the bias lines can
* overdrive IB3 many times over, and ITAIL with it would latch the Q loop (note on bias convergence).
* The ceiling is least at ss, 3.0 V and 85 C, where best-case rsil gives the most IB3.
xlim IREF VCC NIN GND sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; ceiling 1.20 times IB3 at ss, bcs, 85 C, 3.0 V (37.9 uA) up to 6.1 times at ff, wcs, -40 C, 3.6 V; 0.28 V across it at most
xmref NREF NIN GND GND sg13_hv_nmos w=21u l=12u ng=21 as=4.14p ad=4.14p ps=30.28u pd=30.28u ; 21 fingers at 1.26 uA/um, gm/ID 4.0, VGS 1.10 V, VDSsat 0.40 V (hv_nmos.csv row 1045 at L 10)
xcref NIN VCB NREF GND sg13_hv_nmos w=21u l=1u ng=21 as=4.14p ad=4.14p ps=30.28u pd=30.28u ; cascode finger w=1u l=1u, gm/ID 11.7, VGS 0.74 V (hv_nmos.csv row 694)

* main current, 220 fingers
xmmain NMAIN NIN GND GND sg13_hv_nmos w=220u l=12u ng=220 as=42.1p ad=41.8p ps=306.2u pd=303.6u ; 1/220 a step puts the corners' trim codes mid-span
xcmain ITAIL VCB NMAIN GND sg13_hv_nmos w=110u l=0.5u ng=110 as=21.2p ad=20.9p ps=154.4u pd=151.8u ; half-length fingers at the same W/L, halves the drain capacitance on ITAIL

* cascode bias, 2 fingers of I_ref/21 through a pmos mirror
xmsink NPB NIN GND GND sg13_hv_nmos w=2u l=12u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; 2.5 uA, two mirror fingers
xmpd NPB NPB VCC VCC sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; gm/ID 4.2, VSG 1.11 V
xmpm VCB NPB VCC VCC sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; copy of xmpd
xmcb VCB VCB GND GND sg13_hv_nmos w=1u l=30u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gm/ID 2.1, VGS 1.59 V, mirror VDS 0.65 to 0.82 V over corners

* trim sources, bit k is 2^k fingers of I_ref/21, 0.455 % of I3_0 each
xm0 D0 NIN GND GND sg13_hv_nmos w=1u l=12u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit, 12 um2 for about 1 % sigma at gm/ID 4.4
xm1 D1 NIN GND GND sg13_hv_nmos w=2u l=12u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; 2 units
xm2 D2 NIN GND GND sg13_hv_nmos w=4u l=12u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; 4 units
xm3 D3 NIN GND GND sg13_hv_nmos w=8u l=12u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u ; 8 units
xm4 D4 NIN GND GND sg13_hv_nmos w=16u l=12u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u ; 16 units
xm5 D5 NIN GND GND sg13_hv_nmos w=32u l=12u ng=32 as=6.38p ad=6.08p ps=46.76u pd=44.16u ; 32 units, msb

* trim cascodes, one w=1u l=1u finger per unit
xc0 C0 VCB D0 GND sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gm/ID 15, VDSsat 0.14 V
xc1 C1 VCB D1 GND sg13_hv_nmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; 2 fingers
xc2 C2 VCB D2 GND sg13_hv_nmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; 4 fingers
xc3 C3 VCB D3 GND sg13_hv_nmos w=8u l=1u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u ; 8 fingers
xc4 C4 VCB D4 GND sg13_hv_nmos w=16u l=1u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u ; 16 fingers
xc5 C5 VCB D5 GND sg13_hv_nmos w=32u l=1u ng=32 as=6.38p ad=6.08p ps=46.76u pd=44.16u ; 32 fingers

* steering pairs, to ITAIL when the bit is high, else to VCC
xsa0 ITAIL B0 C0 GND sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1.26 uA, triode when on
xsb0 VCC NB0 C0 GND sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; dump side, same size
xsa1 ITAIL B1 C1 GND sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 2.5 uA
xsb1 VCC NB1 C1 GND sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; dump side
xsa2 ITAIL B2 C2 GND sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 5.0 uA
xsb2 VCC NB2 C2 GND sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; dump side
xsa3 ITAIL B3 C3 GND sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 10 uA
xsb3 VCC NB3 C3 GND sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; dump side
xsa4 ITAIL B4 C4 GND sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 20 uA
xsb4 VCC NB4 C4 GND sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dump side
xsa5 ITAIL B5 C5 GND sg13_hv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 40 uA
xsb5 VCC NB5 C5 GND sg13_hv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; dump side

* bit buffers, two inverters so both switch gates swing rail to rail
xin0 NB0 QTRIM0 GND GND sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xip0 NB0 QTRIM0 VCC VCC sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the nmos for mobility
xjn0 B0 NB0 GND GND sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xjp0 B0 NB0 VCC VCC sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the nmos
xin1 NB1 QTRIM1 GND GND sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xip1 NB1 QTRIM1 VCC VCC sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the nmos
xjn1 B1 NB1 GND GND sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xjp1 B1 NB1 VCC VCC sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the nmos
xin2 NB2 QTRIM2 GND GND sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xip2 NB2 QTRIM2 VCC VCC sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the nmos
xjn2 B2 NB2 GND GND sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xjp2 B2 NB2 VCC VCC sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the nmos
xin3 NB3 QTRIM3 GND GND sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xip3 NB3 QTRIM3 VCC VCC sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the nmos
xjn3 B3 NB3 GND GND sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xjp3 B3 NB3 VCC VCC sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the nmos
xin4 NB4 QTRIM4 GND GND sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xip4 NB4 QTRIM4 VCC VCC sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the nmos
xjn4 B4 NB4 GND GND sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xjp4 B4 NB4 VCC VCC sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the nmos
xin5 NB5 QTRIM5 GND GND sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xip5 NB5 QTRIM5 VCC VCC sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the nmos
xjn5 B5 NB5 GND GND sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xjp5 B5 NB5 VCC VCC sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the nmos

* wire loads
xwiref NIN GND cparasitic c=30f
xwvcb VCB GND cparasitic c=20f
xwtail ITAIL GND cparasitic c=20f
xwc0 C0 GND cparasitic c=3f
xwc1 C1 GND cparasitic c=3f
xwc2 C2 GND cparasitic c=3f
xwc3 C3 GND cparasitic c=5f
xwc4 C4 GND cparasitic c=5f
xwc5 C5 GND cparasitic c=8f
.ends kq_dac
