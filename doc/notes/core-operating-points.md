# Core operating points at slow_cold and fast_hot

The optable bench (benches/optable.py) ramps the supply from zero, runs the whole filter for 40 us at code 32 and then reads every device of the core with ngspice's show. It writes one line a device to optable.md in its run folder under build/, and prints the least npn and MOS margin of each range. The figures below come from `signoff sim signoff/klobiquad.toml optable --corner slow_cold,fast_hot --schematic --samples 0` on the cells of commit 4ae4fda, schematic, so that the devices keep their schematic names. The same bench on the extracted core gave the same least margins to within 0.1 mV, since extraction adds only capacitance. The core has changed since (the doublets and the gain pair split into more units, note on the doublet splits) at the same current densities, and the bench was not run again.

An npn counts as saturating once its base-collector junction is forward-biased by 0.4 V, so its margin is 0.4 V less VBC. A MOS's margin is VDS less VDSsat. The headroom budgets are 0.35 V for every npn and 0.3 V for every sink.

| Least margin | slow_cold, 2 MHz | slow_cold, 20 MHz | fast_hot, 2 MHz | fast_hot, 20 MHz |
|---|---|---|---|---|
| npn (V, budget 0.35) | 0.304 | 0.351 | 0.274 | 0.348 |
| MOS (V, budget 0.3) | 0.585 | 0.331 | 0.402 | 0.323 |

The npn budget is missed by the gain pair (xgain.xq11a to xq12c). Its bases are node 1, one diode drop under VCC, and its collectors sit one cascode VBE under the cascode base, which is already 30 mV under VCC. On the 2 MHz range the diode loads carry a tenth of the current, so node 1 sits 60 to 70 mV higher and the pair is left 0.27 to 0.30 V from saturation. On the 20 MHz range it misses by 2 mV at fast_hot. This is listed in signoff/pending. The node 2 pmos loads, whose source-drain voltage is one VBE, keep 0.32 V or more over VDSsat at 85 C.

## Least margin of each device group

Each line gives the least margin (V) of any device of the group, at code 32 and the corner's temperature and supply (slow_cold at -40 C and 3.0 V, fast_hot at 85 C and 3.6 V). The dummies, whose terminals are all on GND, are left out.

| Group | Budget (V) | slow_cold, 2 MHz | slow_cold, 20 MHz | fast_hot, 2 MHz | fast_hot, 20 MHz |
|---|---|---|---|---|---|
| gain pair | 0.35 | 0.304 | 0.351 | 0.274 | 0.348 |
| gain cascodes | 0.35 | 0.383 | 0.383 | 0.360 | 0.360 |
| output followers | 0.35 | 0.444 | 0.444 | 0.471 | 0.471 |
| adder pair | 0.35 | 0.508 | 0.508 | 0.642 | 0.642 |
| adder followers | 0.35 | 0.447 | 0.447 | 0.475 | 0.475 |
| g1 doublet | 0.35 | 0.511 | 0.463 | 0.564 | 0.489 |
| g2 | 0.35 | 0.390 | 0.402 | 0.387 | 0.403 |
| g3 doublet | 0.35 | 0.410 | 0.398 | 0.413 | 0.396 |
| diode loads | 0.35 | 0.400 | 0.400 | 0.400 | 0.400 |
| node-2 loads | 0.30 | 0.642 | 0.595 | 0.403 | 0.323 |
| node-2 references | 0.30 | 0.701 | 0.810 | 0.446 | 0.620 |
| common-mode pairs | 0.30 | 1.424 | 1.359 | 1.226 | 1.116 |
| I2 sinks and reference | 0.30 | 0.585 | 0.331 | 0.402 | 0.552 |
| IB1 sinks and reference | 0.30 | 0.722 | 0.722 | 0.544 | 0.544 |
