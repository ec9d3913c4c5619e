# Crossings

CI runs tt, slow_cold and fast_hot, where process, passives and HBT move together with temperature and supply. The crossings set them against each other. benches/crossings.toml includes the sign-off configuration and adds five corners, and `make crossings` runs each block's shortest bench once at each of them with `--samples 0`, in one `signoff sim` whose table is build/crossings/spec/table.md.

| Corner | MOS | rsil, rppd, cmim and HBT | Temperature | Supply |
|---|---|---|---|---|
| ss_bcs_hot | ss | bcs | 85 C | 3.0 V |
| ff_wcs_cold | ff | wcs | -40 C | 3.6 V |
| ff_bcs_hot_low | ff | bcs | 85 C | 3.0 V |
| ss_wcs_hot | ss | wcs | 85 C | 3.0 V |
| ff_bcs_cold | ff | bcs | -40 C | 3.6 V |

The HBT section follows the passives in every crossing. `signoff validate` accepts the file, and a run that names an unknown corner lists eight: the three of CI and these five.

| Block | Bench | Why |
|---|---|---|
| kq_core | ac_20m, ac_2m | the trim and one AC run a point, the shortest runs that judge f0 and Q, which the crossings threaten most |
| kq_bias | startup | one transient, and it refuses a run whose currents are more than 20 % from their hand values |
| kq_dac | dac | one transient over the 64 codes |

The AC benches also run the held-Q points (-40, 27 and 85 C at 3.0 and 3.6 V) at each crossing, so every crossing of MOS and passives is seen over the whole temperature and supply range. The f0 rows are judged at the corner's own point only, and the f0 of the other points is read from the log.

## Results

Extracted core with the schematic bias and DAC, cells of commit 288f19c (xlim in kq_dac at w=2u), run on 2026-12-25 by `make crossings` on eight cores (15 min 13 s, 110 CPU minutes). Every row of the four benches was met at every crossing, and the target exited 0.

| Corner | f0, 2 MHz range, corner / all points (MHz) | f0, 20 MHz range, corner / all points (MHz) | trim code, 2 / 20 MHz | held Q, 2 MHz | held Q, 20 MHz | start-up | dac_step | tail |
|---|---|---|---|---|---|---|---|---|
| ss_bcs_hot | 2.291 / 2.291 to 2.374 | 22.90 / 22.90 to 23.74 | 31 / 28 | 9.31 to 10.18 | 9.27 to 9.70 | 2.02 us | 0.4545 % | 1.753 V |
| ff_wcs_cold | 1.614 / 1.554 to 1.614 | 16.09 / 15.51 to 16.09 | 38 / 31 | 8.28 to 11.30 | 8.99 to 10.49 | 4.30 us | 0.4543 % | 2.030 V |
| ff_bcs_hot_low | 2.301 / 2.301 to 2.389 | 22.96 / 22.96 to 23.82 | 30 / 28 | 8.95 to 9.75 | 9.35 to 9.78 | 1.41 us | 0.4544 % | 1.753 V |
| ss_wcs_hot | 1.547 / 1.547 to 1.604 | 15.47 / 15.47 to 16.03 | 39 / 31 | 8.56 to 11.82 | 8.91 to 10.39 | 3.23 us | 0.4544 % | 1.733 V |
| ff_bcs_cold | 2.389 / 2.301 to 2.389 | 23.82 / 22.96 to 23.82 | 30 / 28 | 8.95 to 9.75 | 9.35 to 9.78 | 3.14 us | 0.4544 % | 2.043 V |

The two crossings with best-case passives and fast MOS (ff_bcs_hot_low and ff_bcs_cold) give the same trim and the same held points, since they differ only in the corner's own temperature and supply.

At ss_bcs_hot the input limiter of kq_dac carries the most IB3 with the least gate drive. The rows q_held_2m_ss_bcs_hot and q_held_20m_ss_bcs_hot of benches/crossings.toml hold the Q there at 85 C and 3.0 V, with the code trimmed at 27 C and 3.3 V, to 7 to 13, and read 9.305 and 9.275. These rows name only ss_bcs_hot, but `signoff sim` judges every row of a bench at each corner named on its command line, so the table of `make crossings` shows them over all five crossings (worst 8.282 at ff_wcs_cold, 85 C, 3.0 V). Their figure at ss_bcs_hot is the line `ac_2m ss_bcs_hot` (and `ac_20m`) of the run's log.

The margins of f0 are set by the passives and temperature and hardly by the MOS process. The 20 MHz range at ss_wcs_hot sits at 15.47 MHz, 3.1 % over its 15 MHz limit, and the 2 MHz range at 1.547 MHz, 3.1 % over its limit. The highest points, 2.389 and 23.82 MHz at ff_bcs_cold, lie 4.4 and 4.7 % under 2.5 and 25 MHz. The trimmed codes lie between 28 and 39, mid-span. The held Q spans 8.28 to 11.82 over the crossings, and with the CI corners of the clean-clone run of commit d698389 (8.56 to 11.82 and 8.91 to 10.39) every corner and crossing lies within 8 to 12. The fall of Q0 with temperature on the 2 MHz range (note on held Q over temperature) is still there, and it is this margin, not a cancellation, that keeps the held Q inside 8 to 12.

## Earlier runs

On the cells of commit 6c54b59, with xlim at w=1u and the two rows added, `signoff sim benches/crossings.toml ac_2m ac_20m --corner ss_bcs_hot --samples 0` missed both ss_bcs_hot rows: held Q 4.308 (2 MHz) and 4.367 (20 MHz) at 85 C and 3.0 V, with codes 31 and 28 and Q 9.668 and 9.533 at the trim point (note on DAC failures).

On the cells of commit 996bd3d (before xlim was added to kq_dac) `make crossings` met every row except the start-up at ff_wcs_cold, where ngspice stopped with "timestep too small" in xcore.x241 (a g3 unit of the extracted core) 3.17 us into the 10 us supply ramp, and the target failed on it. The held Q spanned 8.26 to 11.77 over the crossings, with the trimmed codes at 28 to 39.

On the cells of commit b570998 (single area-1 doublet devices, DAC at 1/252 a step) every row was met at every crossing, with the held Q at 7.99 to 12.65 and the trimmed codes at 30 to 45, 45 being the 2 MHz range at ss_wcs_hot. In that run the DAC bench lost its timestep 1.1 us into a 2 us supply ramp at ff_bcs_cold, in an npn of the reference filter's g2, and its ramp was lengthened to 4 us. The first cut's core (commit 0f25feb, schematic) had met every row at the same crossings, with the 20 MHz range at ss_wcs_hot 1.2 % over its limit and the 2 MHz range at ff_bcs_cold 0.6 % under it.
