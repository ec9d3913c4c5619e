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

Extracted core with the schematic bias and DAC, cells of commit 996bd3d (doublet halves of eleven and twenty-two units, bias cores of seven against 128 npn13G2, DAC at 1/220 a step, the DAC bench's reference filter solved as an operating point), run on 2026-12-25 by `make crossings` on two cores (20 minutes). Every row of the four benches was met at every crossing except the start-up at ff_wcs_cold, where ngspice stopped with "timestep too small" in xcore.x241 (a g3 unit of the extracted core) 3.17 us into the 10 us supply ramp, so no start-up time was measured there. That is the failure of the start-up rows from 1 us and 1 ms ramps (note on bias failures), and the make target fails on it.

| Corner | f0, 2 MHz range, corner / all points (MHz) | f0, 20 MHz range, corner / all points (MHz) | trim code, 2 / 20 MHz | held Q, 2 MHz | held Q, 20 MHz | start-up | dac_step | tail |
|---|---|---|---|---|---|---|---|---|
| ss_bcs_hot | 2.293 / 2.293 to 2.376 | 22.92 / 22.92 to 23.77 | 31 / 28 | 9.26 to 10.12 | 9.20 to 9.62 | 0.01 us | 0.4545 % | 1.753 V |
| ff_wcs_cold | 1.615 / 1.555 to 1.615 | 16.10 / 15.52 to 16.10 | 38 / 31 | 8.26 to 11.26 | 8.93 to 10.42 | not measured | 0.4544 % | 2.030 V |
| ff_bcs_hot_low | 2.303 / 2.303 to 2.390 | 22.99 / 22.99 to 23.86 | 31 / 28 | 9.35 to 10.22 | 9.28 to 9.70 | 0.04 us | 0.4544 % | 1.753 V |
| ss_wcs_hot | 1.548 / 1.548 to 1.605 | 15.48 / 15.48 to 16.05 | 39 / 31 | 8.54 to 11.77 | 8.86 to 10.32 | 0.53 us | 0.4547 % | 1.733 V |
| ff_bcs_cold | 2.390 / 2.303 to 2.390 | 23.86 / 22.99 to 23.86 | 31 / 28 | 9.35 to 10.22 | 9.28 to 9.70 | 1.74 us | 0.4544 % | 2.043 V |

The two crossings with best-case passives and fast MOS (ff_bcs_hot_low and ff_bcs_cold) give the same trim and the same held points, since they differ only in the corner's own temperature and supply.

The margins of f0 are set by the passives and temperature and hardly by the MOS process. The 20 MHz range at ss_wcs_hot sits at 15.48 MHz, 3.2 % over its 15 MHz limit, and the 2 MHz range at 1.548 MHz, 3.2 % over its limit. The highest points, 2.390 and 23.86 MHz at ff_bcs_cold, lie 4.4 and 4.6 % under 2.5 and 25 MHz. The trimmed codes lie between 28 and 39, mid-span. The held Q spans 8.26 to 11.77 over the crossings, and with the CI corners of the clean-clone run of commit 8a956df (8.54 to 11.77 and 8.86 to 10.32) every corner and crossing lies within 8 to 12. The fall of Q0 with temperature on the 2 MHz range (note on held Q over temperature) is still there, and it is this margin, not a cancellation, that keeps the held Q inside 8 to 12.

## Earlier runs

On the cells of commit b570998 (single area-1 doublet devices, DAC at 1/252 a step) every row was met at every crossing, with the held Q at 7.99 to 12.65 and the trimmed codes at 30 to 45, 45 being the 2 MHz range at ss_wcs_hot. In that run the DAC bench lost its timestep 1.1 us into a 2 us supply ramp at ff_bcs_cold, in an npn of the reference filter's g2, and its ramp was lengthened to 4 us. The first cut's core (commit 0f25feb, schematic) had met every row at the same crossings, with the 20 MHz range at ss_wcs_hot 1.2 % over its limit and the 2 MHz range at ff_bcs_cold 0.6 % under it.
