# klobiquad circuit

## Filter core

The core is a low-Q Gm-C biquad inside a shunt positive-feedback loop, after the system of section 3.2 of Two Proposed Techniques of Fully-Balanced, High-Q, Wide-Dynamic-Range, Current-Tunable Gm-C Bandpass Filters. The loop gain L = A_D a1 A_G raises the biquad's Q0 of about 0.71 to a loaded Q of 10, since Q = Q0/(1 - L).

The adder (kq_adder) is a pair xq1/xq2 driven by the input, whose collectors are the only load of the followers xq3/xq4 (section 3.3.1 of the same work). The VBE difference of the followers inverts the pair's tanh, so E - F = (C - D) + (INP - INN) with A_D close to 1. The pair and the followers are the same Nx = 10 device, so their emitter resistances cancel in that sum.

The biquad (kq_biquad) is the two-integrator loop of A BiCMOS Gm-C bandpass filter with Q enhancement based on symbolic design (equations 6 to 10). g1 (input) and g3 (feedback) drive node 1, which carries npn diode loads and the floating capacitor 2C1. g2 drives node 2, which carries C1 and sg13_hv_pmos current-source loads. g1 and g3 take a voltage from a capacitor node (E/F and node 2), so each is a 1:4 multi-tanh doublet whose two halves have their own tails. A doublet has 0.64 of a plain pair's gm at the same current, and its gm still goes as I/VT. g2 takes node 1, whose diode loads undo part of its tanh, and stays a plain pair.

Every tail of the biquad is a number of equal sg13_hv_nmos fingers mirrored from IB2. g1 takes 20 fingers and g3 12, so the diodes carry the same 16 fingers per side as in the first cut, and g2 takes 33. This gives a1 = 0.64 x 20/32 = 0.40 and Q0 = sqrt(2 g2 g3)/g_d = 0.70, both ratios of fingers and of capacitors. A low a1 keeps node 1 small for a given output, which is what linearises g2 and the gain stage.

Node 2 has no DC path of its own, so its common mode is held by a loop. The common emitters of g3 follow node 2's common mode and that of g2 follows node 1's. An nmos pair compares the two and a pmos mirror returns the difference to a part of the node 2 loads. The larger part of the loads is fixed, mirrored from a one-finger tail, which keeps the loop's gain and the capacitance on its gate line low. A third of C1 is drawn to ground (6 pF on each side), which gives this loop its dominant pole.

The gain stage (kq_gain) is a pair of three Nx = 10 units a side with rsil loads RC of five units, npn cascodes and output followers. Its gain is A_G = I3 RC/VT, 2.34 at code 32. I3 comes from the trim DAC, whose reference is the rsil ΔVBE core of kq_bias, so A_G = k ln N RC/R_P is a ratio of 5 and 26 identical rsil units. The cascode base sits 30 mV under VCC, which leaves the pair as much collector voltage as the cascodes' own junctions allow. Nx = 1 output followers keep the output common mode under VCC - 0.73 V when hot.

Every loop transistor is made of repeated Nx = 10 instances at current densities that keep RE between 0.2 % and 0.65 % of re at the 20 MHz currents. The note on the linearised loop gives the choice of split, the measured compression of each stage and the noise.

## Operating points

The optable bench writes every core device's margin to saturation at the end of a supply ramp, on both ranges at code 32. The note on operating points holds its tables at slow_cold and fast_hot.

## Bias and trim

kq_bias holds two ΔVBE cores with N = 8 in current density. The Q path's resistor is rsil (26 units of w = 1 um, l = 10 um), and gives IB3 = nf VT ln 8/R_P and IB1. The centre-frequency path uses rppd, whose temperature coefficient is about 170 ppm/K, so that gm = ln 8/(4 R_F) and f0 follows rppd and cmim alone. IB2 is made of ten cells, nine of which RANGE switches. The switched cells are 5.75 % wider than the fixed one, which brings the ratio of the centre frequencies to 10 against the parasitic poles. The cores share one start-up circuit. kq_dac sinks the gain stage tail 2 I3 = 10.5 I_ref (1 + code/252) from unit sg13_hv_nmos fingers, with current steering and a cascode on every bit.

## Departures from the architecture

| Architecture | This design | Reason |
|---|---|---|
| a small emitter-area offset in the gain stage | plain gain-stage pair | a low a1 keeps node 1 small, and the gain at 20 mV stays within 2 % of small-signal on the 20 MHz range without it |
| C1 of 12 pF floating | 9 pF floating and 6 pF to ground on each side | a dominant pole for the node 2 common-mode loop |
| I_LSB of 0.4 % of I3_0 | 1/252 of I3_0 (0.397 %) | the main current is 252 unit fingers |
| range ratio of 10 from equal cells | switched IB2 cells 5.75 % wider | the parasitic poles lower the 20 MHz range more than the 2 MHz range |
| npn13G2 with the kit's self-heating | selft=0 on every npn13G2 | the thermal network gives NaN at these currents and when cold; a pair run with selft=1 bounds the effect (note on self-heating) |
