# Bias (kq_bias)

kq_bias holds two delta-VBE cores, each with a start-up of its own. The q core sets IB3 and IB1 through an rsil resistor R_P, and the f core sets IB2 through an rppd resistor R_F. Each core gives

I = nf VT ln 8 / R,

where the factor 8 is a ratio of current densities in npn13G2 devices of equal size. In the q core, R_P is 26 series units of rsil w=1u l=10u (2018 ohm at tt and 27 C), the unit of the gain stage's load, so that A_G = I3 RC/VT is a resistor ratio. In the f core, R_F is one rppd w=1u (its length is set in the cell, 38.75 um at present), so that the biquad's gm follows ln 8/R_F and the centre frequency depends on rppd and cmim only. I2 is tuned by the length of xrf alone.

## Circuit

Both cores have the same loop. The right branch carries I into 128 npn13G2 (Nx=1), diode-connected, whose joined emitters drive R and whose joined collectors and bases drive the bases of the left devices. The left branch carries I/2 from the mirror. An nmos diode on the left collector node (xmx_q, xmx_f) takes an eighth of it, so the seven left npn13G2 carry 7/16 I against I in the 128 right ones, which is N = 8 in current density. A copy of that nmos diode (xmf_q, xmf_f) draws the current of the mirror's reference (I/16, an eighth of the left unit), so the reference, the left branch and the right branch close one loop. If I rises, the left devices, which have no emitter resistor, take a larger share of their branch, the nmos diode and so the reference get less, and the mirror line rises. The loop gain is about 16.

Every node has a diode or a resistor to conduct through in every state: the mirror line through the reference pmos, the left collector node through the nmos diode, the base node through the right devices and R. There is no collector clamp. The right devices see one VBE from collector to emitter and the left ones the gate voltage of the nmos diode, 0.93 to 1.03 V over the three corners, 0.25 to 0.34 V above their bases.

An sg13_hv_pmos mirror of two units against one forces the 2:1 branch currents, with long devices (L 5 um) at gm/ID 5.5, so a mirror offset enters I divided by ln 8 and multiplied by that low gm/ID. Every mirror device is cascoded. The cascode line hangs 0.45 V under the mirror line on an rppd resistor in the reference branch (xrb_q, 265 kohm at 1.7 uA, and xrb_f, 1.36 Mohm at 0.33 uA), bypassed by a cmim (2 pF and 0.7 pF) so that it adds no second slow pole to the loop.

Every output is a cascoded sg13_hv_pmos pair on the core's own mirror and cascode lines. IB3 is two q units (1:1 with the right branch), and IB1 is one device of 59 um (20 uA at tt). IB2 is ten f cells, each with its own cascode. Cell 1 is always on and is a 4 by 4 series-parallel array of units 7.9 um by 5 um, one unit of current on sixteen units of area. Cells 2 to 10 are 2 by 2 arrays of units 8.44 um by 5 um on the mirror line in both ranges. Their cascode gates are joined to the cascode line by a transmission gate when RANGE is high and tied to VCC when RANGE is low, so the switch carries no DC current and the mirror line, the loop's dominant pole, sees the same gates in both ranges. The switched cells give 6.2 % more current than cell 1, so the current ratio of the ranges is 10.51. The extra makes up for the parasitic poles, which lower the 20 MHz range more than the 2 MHz range, and brings the ratio of the centre frequencies to 10.

## Start-up

Each core has a start-up of its own, on the nodes start (q core) and start_f (f core). A short sg13_hv_pmos (xmw_q, xmw_f), a 36th copy of a diode fed by 1.36 Mohm of rppd, holds the node up with about 50 nA, helped during a fast ramp by a 0.22 pF cap_cmim from VCC. While the node is high, an nmos pulls the gate of a pmos kick (w 1 um, l 4 um) low, and the kick feeds a few uA into the core's left collector node (a_q, a_f). The left devices take that current, so a kicked core runs at most about 1.5 times high and its loop stays closed. A small pmos copy of the mirror (57 nA from the q core, 55 nA from the f core) feeds an nmos diode, whose 8:1 copy pulls the node down once the core mirrors out current. A further copy of the weak source then holds the kick's gate at VCC (the node sits at 7 to 11 mV). The state at DC does not depend on the caps. The weak source's branch draws 1.5 to 2.5 uA, and the two start-ups add about 0.2 uA by their sizes, which was not measured on its own. The note on bias failures explains why neither a long pmos stack nor a kick on the mirror line is used.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VCC, GND | supply | 3.0 to 3.6 V | |
| RANGE | input | 0 or VCC | high for the 20 MHz range (IB2 28.75 uA at tt), low for 2 MHz (2.735 uA) |
| IB1 | current out | 0.6 to 1.5 V | 20 uA general bias, from the q core |
| IB2 | current out | 0.6 to 1.5 V | I2/8, from the f core |
| IB3 | current out | 0.6 to 1.5 V | Q-path reference for kq_dac, from the q core |

The start-up bench reads the cores through two nets: xbias.sense_q (the voltage across R_P, I3 R_P) and xbias.sense_f (I_F R_F). Both equal nf VT ln 8 when the cores run.

## Performance

Operating points of the schematic alone, run by hand on 2026-12-25 from a scratch deck outside the repository, with the outputs into diode-connected sg13_hv_nmos (w=4u l=1u), RANGE high unless stated. Supply current includes the three outputs.

| Quantity | tt, 27 C, 3.3 V | slow_cold | fast_hot |
|---|---|---|---|
| IB1 | 20.05 uA | 17.27 uA | 23.34 uA |
| IB2, RANGE high | 28.752 uA | 20.231 uA | 38.089 uA |
| IB2, RANGE low | 2.7353 uA | 1.9249 uA | 3.6237 uA |
| IB2 ratio of the ranges | 10.511 | 10.510 | 10.511 |
| IB3 | 27.203 uA | 23.427 uA | 31.662 uA |
| IB3 change, 3.0 to 3.6 V | +0.047 % | +0.055 % | +0.040 % |
| supply current, 3.0 / 3.6 V | 127.30 / 127.41 uA | 103.82 / 103.92 uA | 154.12 / 154.22 uA |
| supply current with the start-up of the note on bias failures, corner's own supply | 129.47 uA | 105.44 uA | 156.92 uA |

IB3 at -40 and 85 C is 0.9673 and 1.0208 times its value at 27 C (tt, 3.3 V), against 0.9697 and 1.0189 with the cell before, which takes out part of the fall of the held Q with temperature. The same deck with the cell before the cores were redrawn gave at tt and 3.3 V IB1 20.049 uA, IB2 28.781 and 2.7378 uA, IB3 27.198 uA and 127.38 uA of supply. The outputs therefore moved by -0.1 to +0.02 %, and the supply current by -0.02 uA.

## Mismatch

The kit gives every npn13G2 instance a 10 % one-sigma area error whatever its Nx, so each core's ratio is built from many instances: seven against 128, which scatters delta-VBE by 0.1 sqrt(1/7 + 1/128) = 3.9 % of VT, 1.9 % of VT ln 8. The note on bias mismatch gives each group's share of the filter's spread.

## Stability and start-up

benches/bias_step.sp injects 1 uA into the q core's left collector node (a_q) and 0.2 uA into the f core's, each with a 50 ns edge, and then drops the supply by 100 mV in 100 ns. Figures are from `signoff sim signoff/klobiquad.toml bias_step --corner tt,slow_cold,fast_hot --samples 0` on the schematic, 2026-12-25.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| IB3 overshoot | 0.0002 % | 0 | 0.20 % |
| IB2 overshoot | 3.12 % | 2.65 % | 3.67 % |
| IB3 settling to 2 % | 0.17 us | 0.15 us | 0.18 us |
| IB2 settling to 2 % | 2.53 us | 2.40 us | 2.56 us |
| IB3 change after the supply step | 0.0068 % | 0.0092 % | 0.0050 % |
| largest start after start-up | 8.8 mV | 7.8 mV | 11.0 mV |

The bench reads the q core's start node only. With RANGE low, which the bench does not run, a scratch copy of the deck at tt gave 1.6 % overshoot and 1.2 us settling on IB2. IB2 settles more slowly than IB3 because the f core's mirror line carries the gates of all ten IB2 cells on a reference current of 0.33 uA.

Start-up from supply ramps of 1 us, 10 us and 1 ms is measured by the benches startup_1us, startup and startup_1ms, from the end of the ramp until every signal stays within 1 % of its final value. `signoff sim signoff/klobiquad.toml startup_1us startup_1ms startup bias_step --corner <corner> --samples 0` with the start-up as changed on 2026-12-25, extracted core:

| Ramp | tt | slow_cold | fast_hot |
|---|---|---|---|
| 10 us | 3.638 us | 5.15 us | 1.116 us |
| 1 us | 7.402 us | 8.499 us | 5.397 us |
| 1 ms | no value | no value | no value |

On the 1 ms ramp ngspice stops where node 2 of the core falls under node 1 or comes back (VCC 1.5 to 2.2 V). That lies in the core's common-mode loop of node 2, and a change to it is proposed in the note on bias failures.

## Operating point

A plain `op` of the whole filter from zero converges at all 72 points of `make opsweep` (row op_from_zero, 0 at tt, slow_cold and fast_hot in the clean-clone CI run of commit 8f18d60). Under the solver's shunt every output of both cores is overdriven many times, which the note on bias convergence traces and which the ceiling in kq_dac bounds for IB3 only.
