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

Schematic, cells of commit 0f25feb (the first cut, before the linearised loop and the drawn core), working tree of 2026-12-24, one `signoff sim` a corner on two cores, which took 20 minutes. Every row was met. The crossings have not yet been run on the linearised and drawn core.

| Corner | f0, 2 MHz range, corner / all points (MHz) | f0, 20 MHz range, corner / all points (MHz) | trim code, 2 / 20 MHz | held Q, 2 MHz | held Q, 20 MHz | start-up | dac_step | tail |
|---|---|---|---|---|---|---|---|---|
| ss_bcs_hot | 2.375 / 2.375 to 2.470 | 22.83 / 22.83 to 23.65 | 32 / 30 | 9.33 to 10.16 | 9.35 to 9.95 | 0 us | 0.3968 % | 1.729 V |
| ff_wcs_cold | 1.664 / 1.587 to 1.664 | 15.86 / 15.21 to 15.86 | 40 / 35 | 8.36 to 11.44 | 8.69 to 10.95 | 0 us | 0.3966 % | 2.015 V |
| ff_bcs_hot_low | 2.384 / 2.384 to 2.485 | 22.89 / 22.89 to 23.73 | 31 / 29 | 8.98 to 9.75 | 9.00 to 9.56 | 0 us | 0.3967 % | 1.729 V |
| ss_wcs_hot | 1.580 / 1.580 to 1.654 | 15.18 / 15.18 to 15.80 | 40 / 35 | 8.33 to 11.38 | 8.65 to 10.90 | 0 us | 0.3968 % | 1.710 V |
| ff_bcs_cold | 2.485 / 2.384 to 2.485 | 23.73 / 22.89 to 23.73 | 31 / 29 | 8.98 to 9.75 | 9.00 to 9.56 | 0 us | 0.3966 % | 2.027 V |

No block stopped working and no row was missed. The margins are small in two places, both set by the passives and temperature and hardly by the MOS process:

- the 20 MHz range at ss_wcs_hot sits at 15.18 MHz, 1.2 % over the 15 MHz limit;
- the 2 MHz range at ff_bcs_cold sits at 2.485 MHz, 0.6 % under the 2.5 MHz limit.

The trimmed codes run from 29 to 40, and code 40 on the 2 MHz range with worst-case passives is the top of the band that the DAC was centred on.
