# Bias (kq_bias)

kq_bias holds two delta-VBE cores that share one start-up circuit. The q core sets IB3 and IB1 through an rsil resistor R_P, and the f core sets IB2 through an rppd resistor R_F. Each core gives

I = nf VT ln 8 / R,

where the factor 8 is a ratio of current densities in npn13G2 devices of equal size. In the q core, R_P is 26 series units of rsil w=1u l=10u (2018 ohm at tt and 27 C), the unit of the gain stage's load, so that A_G = I3 RC/VT is a resistor ratio. In the f core, R_F is one rppd w=1u (its length is set in the cell, 38.75 um at present), so that the biquad's gm follows ln 8/R_F and the centre frequency depends on rppd and cmim only. I2 is tuned by the length of xrf alone.

## Circuit

Both cores have the same loop. The left branch carries I/2 into one npn13G2 (diode-connected under an sg13_hv_nmos diode), and the right branch carries I into sixteen npn13G2 whose common emitter drives R. The two nmos devices hold the sixteen collectors 0.3 V above their bases, by the drop on an rppd resistor in the diode branch (xrv_q, xrv_f), so every npn13G2 sees at most one VBE and 0.3 V between collector and emitter. An sg13_hv_pmos mirror of two units against one, cascoded, forces the 2:1 branch currents. The cascode gates come from an rppd resistor in the diode branch (0.45 V at the branch current), which gives the mirror devices about 0.45 V of VSD and keeps their VDS equal to that of every output.

The q core's npn13G2 are Nx=10, and those of the f core Nx=2. RE/re is 0.0014 in the left device and 0.0002 in the others, so RE shifts I by about 0.06 %. The pmos mirror devices are long (L 5 um) and run at gm/ID 5.5, so a mirror offset enters I divided by ln 8 and multiplied by that low gm/ID, with little change over temperature.

Every output is a cascoded sg13_hv_pmos pair on the core's own mirror and cascode lines. IB3 is two q units (1:1 with the right branch), and IB1 is one device of 59 um (20 uA at tt). IB2 is ten f cells, each a unit source with its own cascode. Cell 1 is always on, and the gates of cells 2 to 10 are joined to the mirror line by an sg13_hv_pmos switch when RANGE is high and tied to VCC when RANGE is low. The switches carry no DC current, and each cell keeps its own cascode in both ranges. The nine switched cells are 8.46 um wide against 8 um for cell 1, so the current ratio of the ranges is 10.52. The extra 5.2 % makes up for the parasitic poles, which lower the 20 MHz range more than the 2 MHz range, and brings the ratio of the centre frequencies to 10.

## Start-up

A stack of four long sg13_hv_pmos (about 0.2 uA) pulls the node start up, helped during a fast ramp by a 0.22 pF cap_cmim from VCC. While start is high, an sg13_hv_nmos on each core (w 4 um, l 1 um) pulls the mirror line down and forces current into both loops. A small pmos copy of each mirror (0.7 uA from the q core, 1.3 uA from the f core) feeds an nmos diode, and the two 4:1 copies of these diodes are in series between start and GND. start therefore falls only once both cores run, and the kicks are then off (start sits at about 10 mV). After start-up the circuit draws about 2.2 uA by its sizes (detectors and stack), which was not measured on its own.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VCC, GND | supply | 3.0 to 3.6 V | |
| RANGE | input | 0 or VCC | high for the 20 MHz range (IB2 26.5 uA), low for 2 MHz (2.65 uA) |
| IB1 | current out | 0.6 to 1.5 V | 20 uA general bias, from the q core |
| IB2 | current out | 0.6 to 1.5 V | I2/8, from the f core |
| IB3 | current out | 0.6 to 1.5 V | Q-path reference for kq_dac, from the q core |

The start-up bench reads the cores through two nets: xbias.sense_q (the voltage across R_P, I3 R_P) and xbias.sense_f (I_F R_F). Both equal nf VT ln 8 when the cores run.

## Performance

The figures in this section and the next were measured before the 0.3 V collector margin, the stronger kick and the 2.5 % shorter R_F were added, and were not repeated on the block alone since. The sign-off benches startup, bias_step, dac and vce pass with the block as it is now. The figures are from the schematic with the outputs into diode-connected sg13_hv_nmos (w=4u l=1u), with the supply ramped from 0 to 3.0 V, held, then taken to 3.6 V. Supply current includes the three outputs, RANGE high.

| Quantity | tt, 27 C | slow_cold | fast_hot |
|---|---|---|---|
| IB1 | 20.03 uA | 17.26 uA | 23.35 uA |
| IB2, RANGE high | 26.506 uA | 18.692 uA | 35.116 uA |
| IB2, RANGE low | 2.6507 uA | 1.8693 uA | 3.5117 uA |
| IB3 | 27.176 uA | 23.411 uA | 31.674 uA |
| IB3 change, 3.0 to 3.6 V | +0.0011 % | +0.0011 % | +0.0013 % |
| output current change, output 0.6 to 1.5 V | 0.0006 % | 0.0005 % | 0.0013 % |
| supply current, 3.0 V / 3.6 V | 124.7 / 124.8 uA | 101.9 / 102.0 uA | 151.0 / 151.0 uA |
| largest npn13G2 VCE, ramp included | 0.68 V | 0.77 V | 0.60 V |

IB3 R_P over nf VT ln 8 with nf = 1.018 is 0.9924, 1.0018 and 1.0101 at -40, 27 and 85 C (tt). Most of that slope is the model's own temperature coefficient of nf (tnf = 1.5e-4 /K), which the gain stage's gm shares. Against nf(T) the ratio is 1.0024, 1.0018 and 1.0014, so with the trim taken at 27 C the Q core drifts by +0.06 % at -40 C and -0.04 % at 85 C.

A 2 mV offset in series with the gate of the left mirror device (xmp1_q) changes IB3 by -0.61, -0.52 and -0.46 % at -40, 27 and 85 C. After a trim at 27 C that leaves -0.09 % and +0.06 %. The same offset on the nmos clamp (xmn2) changes IB3 by less than 0.001 %. A 2 mV offset in series with the base of the left npn13G2 changes IB3 by +4.7, +3.6 and +3.0 %, so npn13G2 VBE matching is the loop's main offset term.

## Stability and start-up

benches/bias_step.sp injects 1 uA into the q core's clamp node and 0.2 uA into the f core's, each with a 50 ns edge, and then drops the supply by 100 mV in 100 ns. Both loops respond without overshoot (under 0.001 % at every corner run) and settle within 2 % of their step in 0.27 to 0.29 us (IB3) and 0.59 to 0.63 us (IB2). The supply step moves IB3 by at most 0.96 % while it lasts and by 0.0002 % after it, and start stays under 25 mV.

From a 10 us ramp the cores reach half their current at VCC between 1.8 and 2.1 V (q) and 1.4 and 1.7 V (f), and every signal of the start-up bench lies within 1 % of its 100 us value before the ramp ends. From a 1 ms ramp (ss at 85 C and slow_cold) the cores start by 2.1 V on the stack alone.

| Run | Corners and crossings | Result |
|---|---|---|
| start-up, stand-in top level | tt at -40, 27 and 85 C, slow_cold at 3.0 and 3.6 V, fast_hot, ss with wcs and with bcs passives at 85 C and 3.0 V, ff with wcs passives at -40 C and 3.0 and 3.6 V, ff at 85 C and 3.0 V | settle_us 0 everywhere |
| start-up, klobiquad (signoff sim) | tt, slow_cold, fast_hot | settle_us 0 |
| bias_step | tt, slow_cold, fast_hot, ss bcs 85 C 3.0 V, ff wcs -40 C 3.6 V, ff 85 C 3.0 V | figures above |

No mismatch run of kq_bias has been made.

## Operating point

The operating point is treated in the note on convergence. As first drawn, an ngspice operating point of kq_bias alone failed to converge at 2 of 32 points (slow_cold at 3.0 V and -40 C, fast_hot models at 3.0 V and -20 C), and the operating point of the whole filter failed at 3.0 V and -40 C (tt and slow_cold), with the project's options reltol=1e-4 and method=gear. With rshunt=1e12 added, all 32 points and the filter's failing points converge, with both cores running. Benches that start from a supply ramp are not affected.
