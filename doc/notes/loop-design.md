# Linearised filter loop

The filter's large-signal limit is set by the stages that take a voltage from a capacitor node. g1 takes E/F, which carries the input plus the whole output, and g3 takes node 2. Both are 1:4 multi-tanh doublets. g2 and the gain stage take node 1, whose diode loads undo part of their tanh, and stay plain pairs. The gain stage's current was raised and its load shortened for noise, since at fixed A_G its output noise power goes as RC.

## Doublets

Each doublet is two pairs whose emitter areas are 1:4 and 4:1, collectors crossed, each on its own tail. A shared tail would make the two halves one plain pair of equal areas, so the halves' tails (T1A and T1B, T3A and T3B) are separate sinks. Every device is an Nx = 10 unit, so an area of 4 is four units in parallel, and the two sides of one half run at the same current density at balance. The doublet's gm at balance is 0.64 of a plain pair's at the same total current, and it still goes as I/VT, so f0 tuning and the DAC's authority over the loop gain are kept.

## Loop ratios

With the capacitors fixed, f0 and Q0 fix the diode conductance g_d, and every diode carries the collector current of g1 and g3. The g1 and g3 tails therefore sum to 32 fingers of IB2/2, as the plain pairs did, and their split sets a1. A low a1 keeps node 1 small, which is what linearises g2 and the gain stage. The noise of node 1, referred to E/F, goes as 1/g1, so g1 takes the larger share.

| Stage | Devices | Tail, fingers of IB2/2 | Current at 20 MHz, tt | gm, in plain-pair units of 16 fingers |
|---|---|---|---|---|
| g1 | doublet, 10 units | 10 + 10 | 283 uA | 0.80 |
| g3 | doublet, 10 units | 6 + 6 | 170 uA | 0.48 |
| g2 | plain pair, 8 units | 33 | 467 uA | 2.06 |
| diodes | 8 units per side | (g1 and g3) | 227 uA per side | g_d as before |
| node 2 loads | fixed pmos part and a controlled part | 1 (fixed reference) and 2 (common-mode pair) | 14 and 28 uA | |

This gives a1 = 0.64 x 20/32 = 0.40 and Q0 = sqrt(2 g2 g3)/g_d = 0.70, both ratios of tail fingers from the IB2 mirror and of capacitors. A_G = 0.93/a1 = 2.3 follows. Each unit stays under 1 % RE/re at the 20 MHz currents (0.3 % in g1 and the diodes, 0.19 % in g3, 0.64 % in g2, 0.55 % in the gain pair).

The choice among splits was made with a normalised numpy model of the loop (tanh pairs and doublets, node 1 with its diodes and 2C1, node 2 as an integrator), kept outside the project. It reproduces the first cut's 1 % THD level of 22.2 mV. With a plain gain stage it put 1 % THD at 45.3 mV for a 16/16 split (a1 0.32), 44.3 mV for 18/14 and 45.8 mV for 20/12, and a noise estimate scaled from the first cut's .noise breakdown favoured 20/12 by about 1 dB on the 20 MHz range. A 1:2 doublet in the gain stage added about 1.3 dB in the model, but it needs two tail sinks from the DAC and was left out.

## Gain stage

The pair has three units per side at 52 uA each, with three cascode units per side at the same density. RC is five rsil units (388 ohm) against six before, and I3 is 1.5 times larger, so A_G = I3 RC/VT is 2.34 at code 32. The DAC's reference was cut from 36 to 24 fingers for this, which leaves the code step at 1/252 of I3_0. The cascode base sits 30 mV below VCC, set by a 3 kohm rppd at 10 uA, so the pair's collectors are as high as the cascodes' own base-collector junctions allow.

## Node 2 loads and common mode

g2's larger current would have doubled the gain of the node 2 common-mode loop through the load mirror and lowered the pole on its gate line. The loads are therefore split. A fixed part (xmp1, xmp2) mirrors a 14.2 uA diode on TAILF 12 times, about three quarters of g2's current, and a part on GP (xmp1c, xmp2c) carries the rest under the loop's control. Any error of the fixed part only moves the controlled share, which has a range of twice its nominal current. The sense devices first sat on g3's emitters, split over both doublet halves, and on g2's emitter, twice as wide to offset the 32 mV that g3's lower current density put between the two. They now sit on node 1 and node 2 themselves (note on bias failures), and the node-1 pair is 12 um wide against 10 um, which keeps node 2 within 4 mV of node 1.

## Results

Every figure below is from the schematic, made with `signoff sim signoff/klobiquad.toml BENCH --corner CORNER --samples 0` on the working tree of 2026-12-24 that was later committed as 4ae4fda. The dr_est, hd3 and optable runs were made with the cascode base 25 mV below VCC, one step before the final 30 mV. At 30 mV the optable bench gave 0.349 V (tt), 0.351 V (slow_cold) and 0.348 V (fast_hot) as the least npn margin on the 20 MHz range, in the run before the node 2 loads were widened, and cm2_step at slow_cold only converges with 30 mV (see the failures note). The VCE figures come from a copy of the vce bench that leaves out the dummy devices, whose collector and emitter are both on GND, on the same netlist. The first cut's figures are from the project's recorded runs.

| Figure | Bench | First cut | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| dynamic range estimate, 2 MHz range (dB) | dr_est_2m | 41.5 / 40.1 / not recorded | 47.4 | 45.8 | 47.9 |
| dynamic range estimate, 20 MHz range (dB) | dr_est_20m | 37.8 / 36.9 / 38.0 | 44.2 | 43.5 | 44.5 |
| output at 1 % THD, 20 MHz range (mV peak) | dr_est_20m | 22.3 at tt | 47.0 | 36.4 | 56.6 |
| own output noise, 20 MHz range (uV rms) | dr_est_20m | 203 at tt | 204 | 172 | 239 |
| own output noise, 2 MHz range (uV rms) | dr_est_2m | 129 at tt | 137 | 130 | 155 |
| HD3 at 20 mV peak, 2 MHz range (dBc) | hd3_2m | -37.2 worst | -51.4 | -48.6 | -53.8 |
| HD3 at 20 mV peak, 20 MHz range (dBc) | hd3_20m | -42.3 at tt, -37.6 worst | -52.0 | -49.1 | -54.6 |
| Q at 20 mV over small-signal Q, 2 MHz range | hd3_2m | not recorded | 1.010 | 0.991 | 1.010 |
| Q at 20 mV over small-signal Q, 20 MHz range | hd3_20m | 0.63 at tt | 1.003 | 0.982 | 1.006 |
| supply power, 20 MHz range (mW), final netlist | power | 4.30 at tt | 5.48 | 3.80 | 7.57 (no limit at this corner) |
| node 2 common-mode overshoot (%), final netlist | cm2_step | 27.1 at fast_hot | 0.010 | 0.017 | 0.000 |
| least npn margin, 20 MHz range (V, budget 0.35) | optable |  | 0.354 | 0.356 | 0.353 |
| least npn margin, 2 MHz range (V, budget 0.35) | optable |  | 0.294 | 0.310 | 0.281 |
| least MOS margin, 20 MHz range (V, budget 0.3) | optable |  | 0.456 | 0.333 | 0.324 |
| least MOS margin, 2 MHz range (V, budget 0.3) | optable |  | 0.508 | 0.583 | 0.404 |
| trim code (2 MHz, 20 MHz) | hd3_2m, hd3_20m | 31 on the 20 MHz range at tt | 37, 32 | 44, 35 | 33, 30 |
| f0 at the corner's own point, 2 MHz range (MHz) | hd3_2m | | 2.010 | 1.666 | 2.469 |
| f0 at the corner's own point, 20 MHz range (MHz) | hd3_20m | 18.82 at tt | 19.20 | 16.00 | 23.47 |
| largest VCE of any npn13G2 at 3.6 V (V) | vce (copy) | 1.22 worst | 1.198 | 1.210 | 1.186 |

### make dr on the drawn core

`make dr` on commit 9081c61 ran dr_est_2m and dr_est_20m at tt, slow_cold and fast_hot with the extracted core and the schematic bias and DAC (4 min 17 s). The 1 % THD level is the output's peak at the input where THD reaches 1 %; the noise is the IP's own output noise over 0.1 to 10 f0.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| dynamic range estimate, 2 MHz range (dB) | 47.611 | 45.744 | 48.073 |
| output at 1 % THD, 2 MHz range (mV peak) | 45.6 | 36.1 | 54.5 |
| own output noise, 2 MHz range (uV rms) | 134 | 132 | 152 |
| dynamic range estimate, 20 MHz range (dB) | 44.381 | 43.419 | 44.672 |
| output at 1 % THD, 20 MHz range (mV peak) | 47.3 | 36.7 | 57.1 |
| own output noise, 20 MHz range (uV rms) | 202 | 175 | 236 |

These meet the schematic floor of 41.5 dB that the design review set (R11) at every corner on both ranges with 1.9 dB to spare at the worst (20 MHz, slow_cold). They are the transistor estimate, not the model's dr_2m and dr_20m rows, which wait for the model.

## Compression

A transient of the whole filter at tt on the 20 MHz range, trimmed (code 31 for the first cut, 32 now), was read at E/F, node 1, node 2, C/D and the output. Each stage's gain at the fundamental is given relative to its gain at 0.2 mV input, so a figure under 1 is compression. The first cut is the committed netlist of the previous landing run on the same models.

| Design, input | Output (mV peak) | E/F to node 1 (g1 with node 1) | node 1 to node 2 (g2) | node 1 to C/D (gain stage) | input to output |
|---|---|---|---|---|---|
| first cut, 3.3 mV | 21.2 | 0.960 | 0.987 | 0.987 | 0.571 |
| doublets, 3.3 mV | 33.8 | 1.017 | 0.979 | 0.979 | 0.899 |
| doublets, 6.5 mV | 46.2 | 1.015 | 0.959 | 0.960 | 0.624 |

In the first cut g1 limited, losing 4 % of its gain at 21 mV out, and the loop turned that into a 43 % loss of the filter's gain. With the doublet g1 expands slightly, and at the 1 % THD level the gain stage and g2 lose 4 % each on a node 1 swing of 22 mV. The HD3 at E/F fell from -41.9 dBc to -46.5 dBc at the same input of 3.3 mV.

## Noise

The .noise breakdown of the whole filter at tt on the 20 MHz range (sum of the generators' spectra of the noise1 plot over 0.1 to 10 f0, source resistors left out) gives about the same own noise as the first cut, with the same shares. The signal at 1 % THD doubled.

| Block | First cut, code 31 (203 uV) | Doublets, code 32 (204 uV) |
|---|---|---|
| gain stage with output followers | 52 % | 49 % |
| biquad | 28 % | 30 % |
| adder | 19 % | 19 % |

The gain stage's share is about half rsil and half the pair's collector shot noise, as kT RC (4 + 2 A_G) says. On the 2 MHz range the own noise rose from 129 to 137 uV at tt, because node 1's noise referred to E/F goes as 1/g1 and g1's gm is 0.8 of the first cut's.

## Earlier runs

The held-Q sweeps and the step benches were last run on earlier netlists of this loop, before the sense-device ratio, the 40 uA output followers and the wider node 2 loads (ac_2m and ac_20m with the sense ratio in place, step_2m and step_20m before it). Over -40 to 85 C and 3.0 to 3.6 V with the code held, Q spanned 8.71 to 10.81 (tt), 8.13 to 12.27 (slow_cold) and 9.14 to 10.21 (fast_hot) on the 2 MHz range, and 8.87 to 10.08, 8.35 to 10.55 and 9.14 to 9.77 on the 20 MHz range. The worst late-over-early envelope ratio of the step benches was 0.019 (2 MHz range, slow_cold). On the 2 MHz range f0 reached 2.547 MHz at fast_hot, -40 C and 3.6 V.

## Not done

The held-Q sweeps and step benches were not repeated on the final netlist. No mismatch sample, crossing of the corners or extracted layout was run with this loop. The doublets' 1:4 ratio and the finger splits come from the normalised model and were not swept on transistors. The gain-stage doublet and the held Q's temperature slope (design review R15, from +29 % to -14 % of the trimmed Q on the 2 MHz range at slow_cold) were not worked on. The gain pair keeps 0.28 to 0.31 V of the 0.35 V npn budget on the 2 MHz range. The 2 MHz range's f0 at fast_hot and -40 C lies above 2.5 MHz, since R_F was shortened for the 20 MHz range while the range ratio is still 9.55.
