# Core operating points at slow_cold and fast_hot

The optable bench (benches/optable.py) ramps the supply from zero, runs the whole filter for 40 us at code 32 and then reads every device of the core with ngspice's show. It writes one line a device to optable.md in its run folder under build/, and prints the least npn and MOS margin of each range. The figures below come from `signoff sim signoff/klobiquad.toml optable --corner slow_cold,fast_hot --schematic --samples 0` on the cells of commit 996bd3d (doublet halves of eleven and twenty-two units, the gain pair as six Nx=5 a side, the bias cores of seven against 128 npn13G2), schematic, so that the devices keep their schematic names, run on 2026-12-25. The group table was taken from the bench's optable.md by a scratch script outside the repository, one least margin a group. An earlier run on the extracted core of commit 4ae4fda gave the same least margins as the schematic to within 0.1 mV, since extraction adds only capacitance. Against the run of commit 4ae4fda, before the splits, no group's least margin moved by more than 10 mV (the node-2 loads at fast_hot on the 20 MHz range, 0.323 to 0.333 V).

An npn counts as saturating once its base-collector junction is forward-biased by 0.4 V, so its margin is 0.4 V less VBC. A MOS's margin is VDS less VDSsat. The headroom budgets are 0.35 V for every npn and 0.3 V for every sink.

| Least margin | slow_cold, 2 MHz | slow_cold, 20 MHz | fast_hot, 2 MHz | fast_hot, 20 MHz |
|---|---|---|---|---|
| npn (V, budget 0.35) | 0.304 | 0.351 | 0.274 | 0.348 |
| MOS (V, budget 0.3) | 0.584 | 0.329 | 0.402 | 0.333 |

The npn budget is missed by the gain pair (xgain.xq11a to xq12c). Its bases are node 1, one diode drop under VCC, and its collectors sit one cascode VBE under the cascode base, which is already 30 mV under VCC. On the 2 MHz range the diode loads carry a tenth of the current, so node 1 sits 60 to 70 mV higher and the pair is left 0.27 to 0.30 V from saturation. On the 20 MHz range it misses by 2 mV at fast_hot. This is listed in signoff/pending. The node 2 pmos loads, whose source-drain voltage is one VBE, keep 0.32 V or more over VDSsat at 85 C.

## Least margin of each device group

Each line gives the least margin (V) of any device of the group, at code 32 and the corner's temperature and supply (slow_cold at -40 C and 3.0 V, fast_hot at 85 C and 3.6 V). The dummies, whose terminals are all on GND, are left out.

| Group | Budget (V) | slow_cold, 2 MHz | slow_cold, 20 MHz | fast_hot, 2 MHz | fast_hot, 20 MHz |
|---|---|---|---|---|---|
| gain pair | 0.35 | 0.304 | 0.351 | 0.274 | 0.348 |
| gain cascodes | 0.35 | 0.383 | 0.383 | 0.359 | 0.359 |
| output followers | 0.35 | 0.445 | 0.445 | 0.472 | 0.472 |
| adder pair | 0.35 | 0.508 | 0.508 | 0.641 | 0.641 |
| adder followers | 0.35 | 0.448 | 0.448 | 0.476 | 0.476 |
| g1 doublet | 0.35 | 0.511 | 0.464 | 0.564 | 0.490 |
| g2 | 0.35 | 0.385 | 0.396 | 0.381 | 0.394 |
| g3 doublet | 0.35 | 0.415 | 0.404 | 0.419 | 0.405 |
| diode loads | 0.35 | 0.400 | 0.400 | 0.400 | 0.400 |
| node-2 loads | 0.30 | 0.647 | 0.602 | 0.410 | 0.333 |
| node-2 references | 0.30 | 0.703 | 0.813 | 0.448 | 0.625 |
| common-mode pairs | 0.30 | 1.423 | 1.354 | 1.224 | 1.109 |
| I2 sinks and reference | 0.30 | 0.584 | 0.329 | 0.402 | 0.553 |
| IB1 sinks and reference | 0.30 | 0.722 | 0.722 | 0.544 | 0.544 |
