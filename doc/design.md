# klobiquad circuit

## Filter core

The core is a low-Q Gm-C biquad inside a shunt positive-feedback loop, after the system of section 3.2 of Two Proposed Techniques of Fully-Balanced, High-Q, Wide-Dynamic-Range, Current-Tunable Gm-C Bandpass Filters. The loop gain L = A_D a1 A_G raises the biquad's Q0 of about 0.71 to a loaded Q of 10, since Q = Q0/(1 - L).

The adder (kq_adder) is a pair xq1/xq2 driven by the input, whose collectors are the only load of the followers xq3/xq4 (section 3.3.1 of the same work). The VBE difference of the followers inverts the pair's tanh, so E - F = (C - D) + (INP - INN) with A_D close to 1. The pair and the followers are the same Nx = 10 device, so their emitter resistances cancel in that sum.

The biquad (kq_biquad) is the two-integrator loop of A BiCMOS Gm-C bandpass filter with Q enhancement based on symbolic design (equations 6 to 10). g1 (input) and g3 (feedback) drive node 1, which carries npn diode loads and the floating capacitor 2C1. g2 drives node 2, which carries C1 and sg13_hv_pmos current-source loads. g1 and g3 take a voltage from a capacitor node (E/F and node 2), so each is a 1:4 multi-tanh doublet whose two halves have their own tails. A doublet has 0.64 of a plain pair's gm at the same current, and its gm still goes as I/VT. g2 takes node 1, whose diode loads undo part of its tanh, and stays a plain pair.

Every tail of the biquad is a number of equal sg13_hv_nmos fingers mirrored from IB2. g1 takes 20 fingers and g3 12, so the diodes carry the same 16 fingers per side as in the first cut, and g2 takes 33. This gives a1 = 0.64 x 20/32 = 0.40 and Q0 = sqrt(2 g2 g3)/g_d = 0.70, both ratios of fingers and of capacitors. A low a1 keeps node 1 small for a given output, which is what linearises g2 and the gain stage.

Node 2 has no DC path of its own, so its common mode is held by a loop. An nmos pair with its gates on node 1 and a pair with its gates on node 2 share one tail and compare the two common modes, and a pmos mirror returns the difference to a part of the node 2 loads. The gates sit on the nodes rather than on g2's and g3's emitters, so the loop holds node 2 from about 1.6 V of supply. The larger part of the loads is fixed, mirrored from a one-finger tail, which keeps the loop's gain and the capacitance on its gate line low. A third of C1 is drawn to ground (6 pF on each side), which gives this loop its dominant pole.

The gain stage (kq_gain) is a pair of three Nx = 10 units a side with rsil loads RC of five units, npn cascodes and output followers. Its gain is A_G = I3 RC/VT, 2.34 at code 32. I3 comes from the trim DAC, whose reference is the rsil ΔVBE core of kq_bias, so A_G = k ln N RC/R_P is a ratio of 5 and 26 identical rsil units. The cascode base sits 30 mV under VCC, which leaves the pair as much collector voltage as the cascodes' own junctions allow. Nx = 1 output followers keep the output common mode under VCC - 0.73 V when hot.

Every loop transistor is made of repeated Nx = 10 instances at current densities that keep RE between 0.2 % and 0.65 % of re at the 20 MHz currents. The note on the linearised loop gives the choice of split, the measured compression of each stage and the noise.

## Operating points

The optable bench writes every core device's margin to saturation at the end of a supply ramp, on both ranges at code 32. The note on operating points holds its tables at slow_cold and fast_hot.

## Bias and trim

kq_bias holds two ΔVBE cores with N = 8 in current density. The Q path's resistor is rsil (26 units of w = 1 um, l = 10 um), and gives IB3 = nf VT ln 8/R_P and IB1. The centre-frequency path uses rppd, whose temperature coefficient is about 170 ppm/K, so that gm = ln 8/(4 R_F) and f0 follows rppd and cmim alone. IB2 is made of ten cells, nine of which RANGE switches by their cascode gates. The fixed cell is a 4 by 4 array of units 7.9 um by 5 um and the switched cells are 2 by 2 arrays of units 8.44 um by 5 um, so that the ratio of the centre frequencies is 10 against the parasitic poles and a cell's mismatch moves it by less than 0.1 % rms. Each core builds its ratio from seven npn13G2 against 128, so that its current scatters by 1.9 % under mismatch, and has a start-up of its own. Newton finds the operating point of the whole filter from zero at 71 of the 72 points of corner, temperature, supply, code and range that make opsweep runs (note on bias convergence). kq_dac sinks the gain stage tail 2 I3 = (220/21) I_ref (1 + code/220) from unit sg13_hv_nmos fingers, with current steering and a cascode on every bit.

## Model

model/ holds the filter as the loop's equations, with every term taken from block runs at the run's own corner by the model bench (benches/model.py). The bench trims the whole filter, holds the code and writes every node of its operating point and the whole filter's output noise. It then runs kq_core_open, the schematic of kq_core copied line for line with the biquad's inputs moved from the adder's outputs onto held nets. The block runs use the schematic because the extracted core is flat, so its biquad cannot be parted from the adder. The wire capacitance that the run's netlist puts on node 1 and node 2 is added to the node capacitances instead, and every whole-filter run (trim, AC, operating point and noise) is on the run's own netlist, which in the sign-off holds the extracted core. The inputs and the biquad's inputs are held at their operating point on each side, and so are the bias outputs IB1, IB2 and IB3, which gives every tail mirror and the DAC the current that kq_bias gives them in the filter. kq_bias itself is left out of this deck. It was left out because Newton found no operating point of the earlier kq_bias from zero at -40 C, and holding its outputs keeps every current at the filter's own. Node 1 and node 2 are each driven by one floating source, so that their common mode is left to the circuit as it is in the filter. Each DC sweep runs from the operating point outward in two halves.

| Term | Meaning | Source |
|---|---|---|
| g1, g3, g2, gain, adder | transfer curves of the stages | DC sweeps of the held drives about the operating point |
| g_d, g_o | conductance of node 1 (the diode loads) and of node 2 | slopes of the load curves |
| s_g1, s_g2, s_g3, A_G, A_D | small-signal slopes | cubic through the seven points nearest the operating point |
| RE/re | shortfall of each pair's slope against an ideal pair or 1:4 doublet of its own current limit, which holds the emitter and base resistance | curves of g1, g3 and g2 |
| lags | excess phase of g1, g3, g2 and the gain stage at f0 against f0/20, as a first-order lag | AC runs of the held drives |
| C1, C2 | node capacitances at f0, plus the wire capacitance that the extracted netlist puts on each node | AC runs and the netlist |
| A_G against code | gain stage slope at codes 0, 63 and the trimmed code | short DC sweeps |

From these, ω0² = (g_d g_o − s_g2 s_g3)/(C1 C2), Q0 = ω0/(g_d/C1 + g_o/C2), a1 = s_g1/g_d, the loop gain is L = A_D a1 A_G, and Q = Q0/(1 − L). The model's Q and f0 are read from the peak of the loop's linear response with every lag as a state of its own, and Q0/(1 − L) is printed beside them.

The large-signal part drives the loop at the model's f0 and solves it in time (DOP853) through the measured curves and the node capacitances, for six envelope time constants and then nine periods. THD is read from harmonics 2 to 5 over the last eight periods. The input is stepped by 1.4 from the level that gives 10 mV at the output, and then bisected to 0.1 % on the level at which THD passes 1 %. Lags under 0.05 rad at f0 are taken as static in the time solve, where they only make it stiff (note on model failures). DC curves alone would read the level about 3.6 dB high, because the diodes' logarithm cancels the tanh of g2 and the gain stage at DC. The time solve keeps the node capacitances between them.

The noise is the whole filter's .noise run at the trimmed code and the run's corner, integrated from 0.1 to 10 f0. The source resistors' share (2 kohm in all) is taken out in power through the filter's own gain and printed beside it. The dynamic range is the output level of 1 % THD, as rms, over that noise.

The agreement benches (benches/model_check.py, one for each range) rerun the model's block runs, then sweep a tone at f0 through transient runs of the whole filter at the same code until THD passes 1 %, and integrate a .noise run of their own. Because the model's noise is itself a transistor .noise run, its row checks the hand-off (band, code, corner and source share) rather than a prediction.

## Departures from the architecture

| Architecture | This design | Reason |
|---|---|---|
| a small emitter-area offset in the gain stage | plain gain-stage pair | a low a1 keeps node 1 small, and the gain at 20 mV stays within 2 % of small-signal on the 20 MHz range without it |
| C1 of 12 pF floating | 9 pF floating and 6 pF to ground on each side | a dominant pole for the node 2 common-mode loop |
| I_LSB of 0.4 % of I3_0 | 1/220 of I3_0 (0.455 %) | the main current is 220 unit fingers, so that the corners trim mid-span |
| range ratio of 10 from equal cells | switched IB2 cells 5.75 % wider | the parasitic poles lower the 20 MHz range more than the 2 MHz range |
| npn13G2 with the kit's self-heating | selft=0 on every npn13G2 | the thermal network gives NaN at these currents and when cold; a pair run with selft=1 bounds the effect (note on self-heating) |
