# klobiquad circuit

## Filter core

The core is a low-Q Gm-C biquad inside a shunt positive-feedback loop, after the system of section 3.2 of Two Proposed Techniques of Fully-Balanced, High-Q, Wide-Dynamic-Range, Current-Tunable Gm-C Bandpass Filters. The loop gain L = A_D a1 A_G raises the biquad's Q0 of about 0.71 to a loaded Q of 10, since Q = Q0/(1 - L).

The adder (kq_adder) is a pair xq1/xq2 driven by the input, whose collectors are the only load of the followers xq3/xq4 (section 3.3.1 of the same work). The VBE difference of the followers inverts the pair's tanh, so E - F = (C - D) + (INP - INN) with A_D close to 1. The pair and the followers are the same Nx = 10 device, so their emitter resistances cancel in that sum.

The biquad (kq_biquad) is the two-integrator loop of A BiCMOS Gm-C bandpass filter with Q enhancement based on symbolic design (equations 6 to 10). g1 (input) and g3 (feedback) drive node 1, which carries npn diode loads and the floating capacitor 2C1. g2 drives node 2, which carries C1 and sg13_hv_pmos current-source loads. The three stages carry the same tail current I2, and the diodes carry the collector currents of g1 and g3, so g_d = 2g, Q0 = 0.707 and a1 = 0.5 are current and capacitor ratios.

Node 2 has no DC path of its own, so its common mode is held by a loop. The common emitter of g3 follows node 2's common mode and that of g2 follows node 1's. An nmos pair compares the two and a pmos mirror returns the difference to the node 2 loads, which sets node 2 to node 1's common mode without loading either node. A third of C1 is drawn to ground (6 pF on each side), which gives this loop its dominant pole.

The gain stage (kq_gain) is a pair with rsil loads RC, npn cascodes and output followers. Its gain is A_G = I3 RC/VT. I3 comes from the trim DAC, whose reference is the rsil ΔVBE core of kq_bias, so A_G = k ln N RC/R_P is a ratio of 6 and 26 identical rsil units. Nx = 1 output followers keep the output common mode under VCC - 0.73 V when hot.

Every loop transistor is made of repeated Nx = 10 instances with pairs and diodes at the same current density, so that RE stays near 0.55 % of re at the 20 MHz currents.

## Operating points

The values were read from an operating point of the schematic at tt, made while the core was designed with ideal PTAT current sources in place of kq_bias and kq_dac. That run was not repeated with the final bias.

| Node | tt, 3.3 V, 27 C | Note |
|---|---|---|
| C, D | VCC - 0.05 V | I3 RC |
| E, F | VCC - 0.76 V | adder output |
| node 1 | VCC - 0.71 V | diode loads |
| node 2 | node 1 less about 17 mV | common-mode loop |
| OUTP, OUTN | VCC - 0.82 V | output window VCC - 1.0 V to VCC - 0.73 V |
| cascode base | VCC - 0.2 V | 20 kohm rppd at 10 uA |

## Bias and trim

kq_bias holds two ΔVBE cores with N = 8 in current density. The Q path's resistor is rsil (26 units of w = 1 um, l = 10 um), and gives IB3 = nf VT ln 8/R_P and IB1. The centre-frequency path uses rppd, whose temperature coefficient is about 170 ppm/K, so that gm = ln 8/(4 R_F) and f0 follows rppd and cmim alone. IB2 is made of ten unit cells, nine of which RANGE switches, so the range ratio is a count of cells. The cores share one start-up circuit. kq_dac sinks the gain stage tail 2 I3 = 7 I_ref (1 + code/252) from unit sg13_hv_nmos fingers, with current steering and a cascode on every bit.

## Departures from the architecture

| Architecture | This design | Reason |
|---|---|---|
| multi-tanh doublets in g1, g3 and the gain stage | plain pairs | first cut; the transistor-level HD3 at 20 mV meets its row with margin at tt, and the dynamic-range rows wait for the model |
| C1 of 12 pF floating | 9 pF floating and 6 pF to ground on each side | a dominant pole for the node 2 common-mode loop |
| I_LSB of 0.4 % of I3_0 | 1/252 of I3_0 (0.397 %) | the reference is 36 unit fingers and the main current 252 |
| npn13G2 with the kit's self-heating | selft=0 on every npn13G2 | the thermal network gives NaN at these currents and when cold, as the design notes record |
