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

Extracted core with the schematic bias and DAC, cells of commit b570998, run on 2026-12-24 by `make crossings` (one `signoff sim`, 15 minutes on 8 cores). Every row was met at every crossing. The DAC bench stopped working at one crossing and was mended, as described below the table.

| Corner | f0, 2 MHz range, corner / all points (MHz) | f0, 20 MHz range, corner / all points (MHz) | trim code, 2 / 20 MHz | held Q, 2 MHz | held Q, 20 MHz | start-up | dac_step | tail |
|---|---|---|---|---|---|---|---|---|
| ss_bcs_hot | 2.318 / 2.318 to 2.412 | 23.24 / 23.24 to 24.14 | 33 / 30 | 8.97 to 10.02 | 9.06 to 9.66 | 0 us | 0.3968 % | 1.749 V |
| ff_wcs_cold | 1.631 / 1.555 to 1.631 | 16.26 / 15.55 to 16.26 | 44 / 36 | 7.99 to 12.06 | 8.66 to 11.03 | 0 us | 0.3966 % | 2.028 V |
| ff_bcs_hot_low | 2.327 / 2.327 to 2.426 | 23.29 / 23.29 to 24.22 | 33 / 30 | 9.00 to 10.06 | 9.09 to 9.69 | 0 us | 0.3967 % | 1.749 V |
| ss_wcs_hot | 1.548 / 1.548 to 1.621 | 15.51 / 15.51 to 16.20 | 45 / 36 | 8.25 to 12.65 | 8.63 to 10.99 | 0 us | 0.3968 % | 1.730 V |
| ff_bcs_cold | 2.426 / 2.327 to 2.426 | 24.22 / 23.29 to 24.22 | 33 / 30 | 9.00 to 10.06 | 9.09 to 9.69 | 0 us | 0.3967 % | 2.040 V |

The two crossings with best-case passives and fast MOS (ff_bcs_hot_low and ff_bcs_cold) give the same trim and the same held points, since they differ only in the corner's own temperature and supply.

The DAC bench lost its timestep 1.1 us into its 2 us supply ramp at ff_bcs_cold (trouble reported in an npn of the reference filter's g2), so dac_step was not measured there. The ramp was lengthened to 4 us, which leaves 4 us for the bias before code 0 is sampled. The five crossings were run again with `signoff sim benches/crossings.toml dac` (3 minutes): ff_bcs_cold now gives 0.3967 % at a tail of 2.040 V, and the other four gave the same figures as with the 2 us ramp to four digits. After these runs the reference filter of the DAC bench was moved from code 32 to code 0 (note on the DAC bench load). At tt that left dac_step at 0.3967 %, and the crossings were not run again.

The margins of f0 are set by the passives and temperature and hardly by the MOS process. The 20 MHz range at ss_wcs_hot sits at 15.51 MHz, 3.4 % over its 15 MHz limit, and the 2 MHz range at ss_wcs_hot at 1.548 MHz, 3.2 % over its limit. The highest points, 2.426 and 24.22 MHz at ff_bcs_cold, lie 2.9 and 3.1 % under 2.5 and 25 MHz, so both ranges sit near the middle of the window. The held Q spans 7.99 to 12.65, inside the 7 to 13 rows, and the highest trimmed code is 45 (2 MHz range, ss_wcs_hot), 18 codes from the top.

The first cut's core (commit 0f25feb, schematic) had met every row at the same crossings, with the 20 MHz range at ss_wcs_hot 1.2 % over its limit and the 2 MHz range at ff_bcs_cold 0.6 % under it.
