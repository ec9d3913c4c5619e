# Bias: share of the mismatch spread

Each delta-VBE core builds its ratio from seven npn13G2 instances against 128, and cell 1 of IB2 from sixteen pmos units (note on the bias design). This note gives the share of each group of kq_bias in the spread of Q and f0 of the whole filter.

## Method

As in the note on mismatch attribution: the cells copied to a scratch folder outside the repository, `mm_ok=0` put on every kit device except one group, and the whole filter's AC run at tt, 27 C, 3.3 V with the trim code held at 32, seeds 1 to 12. The core is the extraction that `make extract` wrote from commit 1d8783f, and the bias and DAC are schematics, kq_bias as in this change. The figure is the rms change against the run with every device at `mm_ok=0` (2 MHz range: f0 1.9166 MHz, Q 7.718; 20 MHz range: f0 19.185 MHz, Q 9.411). Every run converged without ngspice's transient fallback. Runs of 2026-12-25. The random draws follow the instance order, so these are not the sign-off's samples.

## Results, 2 MHz range

| Devices that keep their mismatch | rms change of 1/Q | rms change of f0 | Before the split (note on mismatch attribution, code 37) |
|---|---|---|---|
| q core npn13G2 (sets I1 and I3) | 0.0220 | 0.005 % | 0.057 and 0.03 % |
| f core npn13G2 (sets I2) | 0.0005 | 1.69 % | 0.001 and 4.5 % |
| every other device of kq_bias (MOS, resistors, capacitors) | 0.0036 | 0.65 % | 0.004 and 0.7 % |

The q core's share is 0.022 against the 0.025 aimed at, and the f core's 1.7 % against 2 %. Both follow the count of instances: one against sixteen scattered I by 0.1 sqrt(1 + 1/16) / ln 8 = 5.0 %, seven against 128 by 1.9 %, and the earlier 0.057 and 4.5 % scaled by that ratio give 0.021 and 1.7 %. The rest of kq_bias moves f0 by 0.65 %, about a third of the f core's share.

## Range ratio

The ratio of f0 on the 20 MHz range to f0 on the 2 MHz range, both at code 32, taken for each seed from the two runs with the same seed.

| IB2 cells that keep their mismatch | rms change of the ratio | largest of 12 |
|---|---|---|
| all ten cells and their cascodes, as drawn | 0.089 % | 0.17 % |
| cell 1 and its cascode, as drawn | 0.099 % | 0.19 % |
| all ten cells, before (cell 1 one 8 by 5 um device) | 0.320 % | 0.66 % |
| cell 1, before | 0.287 % | 0.62 % |

The nominal ratio at code 32 is 10.0096 as drawn and 10.0101 before. These runs switched the gates of cells 2 to 10, before their cascodes were switched instead; the devices and their order in the netlist are the same.

With the switched cells at 8.44 um and the schematic core of commit a7c3f2a the ten cells gave 0.090 % (largest 0.17 %, seeds 1 to 12), the same share. The ratio's spread in the sign-off samples comes from the core's I2 sinks instead, which give 0.65 % on the same method, while the f core and every other part of kq_bias give 0.04 % or less (note on the spread under mismatch). No device of kq_bias was changed for it.
