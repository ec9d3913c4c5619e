# Spread under mismatch

`make mismatch` runs the AC bench of each range under mismatch at tt, slow_cold and fast_hot, 20 fixed seeds at each corner (seeds 1 to 20, so the first five are the samples of the CI rows). benches/mismatch.toml includes the sign-off configuration and adds the AC bench again as mismatch_2m and mismatch_20m, with one printed-only row for each figure, so that spec/values.csv holds every sample and the sign-off's held points are not run for each seed. measure.mismatch then reads that file and writes build/mismatch/summary.md. It fails on a missing or unreadable file, an unknown row, corner or range, a value that is no finite number, and a sample that is missing or appears twice.

| Figure | Bench figure | Summary |
|---|---|---|
| 1/Q at code 32, 27 C and 3.3 V | q_mid, the trim search's first evaluation | mean, rms about the mean, least, greatest |
| f0, trimmed code held at the corner's own temperature and supply | f0_mhz | mean, and rms and extremes as a share of the mean |
| trimmed code | trim_code | mean, rms, least, greatest |
| misses | q_trim, trim_code | samples whose trimmed Q lies outside the q_trim_2m_mc and q_trim_20m_mc window (8.5 to 11.5), and samples trimmed to code 0 or 63 |

The variables MISMATCH_RANGES, MISMATCH_CORNERS and MISMATCH_SAMPLES shorten a run. The summary is written even when a run fails, and the target then fails.

## Runs so far

Both runs used the cells of commit 1d8783f, with the extracted core and the schematic bias and DAC, on two cores. The whole target (120 runs) was not run.

`make mismatch MISMATCH_SAMPLES=2 MISMATCH_CORNERS=tt MISMATCH_RANGES=2m` took 48 s:

| Range | Corner | 1/Q at code 32: mean, rms, least, greatest | f0 mean, rms | Codes | Misses |
|---|---|---|---|---|---|
| 2 MHz | tt | 0.2050, 0.1064, 0.0986, 0.3114 | 1.8933 MHz, 8.92 % | 30 and 63 | sample 2 (Q 5.19 at code 63) |

`signoff sim benches/mismatch.toml mismatch_2m mismatch_20m --corner tt --samples 5 --out build/mismatch/tt5` took 2 min 57 s. These are the same five samples as the CI rows at tt.

| Sample | f0, 2 MHz (MHz) | code, 2 MHz | f0, 20 MHz (MHz) | code, 20 MHz | range ratio |
|---|---|---|---|---|---|
| 1 | 2.0622 | 30 | 20.590 | 26 | 9.9842 |
| 2 | 1.7245 | 63 | 17.135 | 63 | 9.9364 |
| 3 | 1.8032 | 21 | 18.129 | 15 | 10.0541 |
| 4 | 1.7937 | 1 | 18.048 | 0 | 10.0618 |
| 5 | 1.9850 | 63 | 19.656 | 63 | 9.9022 |

Every f0 lies inside its window (1.5 to 2.5 and 15 to 25 MHz), the lowest 14 % (20 MHz) and 15 % (2 MHz) above the lower limit. The range ratio keeps only 0.02 % from its 9.9 limit in sample 5, which agrees with the spread of the fixed IB2 cell. Q at code 32 runs from 3.21 to 19.6 on the 2 MHz range and from 3.51 to 39.1 on the 20 MHz range, and three samples of five reach an end code on each range.

## Range ratio under mismatch

The range ratio is the func bench's figure, and a row on func.range_ratio with five samples would run the func bench five times, 65 to 80 s each at tt (two trims, two AC runs and two transients). At 27 C and 3.3 V the 20 MHz AC bench trims the 2 MHz range as well and prints the ratio of the two trimmed centre frequencies, which is the func bench's definition at tt. The row range_ratio_mc shares the samples of q_trim_20m_mc. The extra trim adds six AC runs, 16 to 20 s, to each of the six ac_20m runs at tt (the five samples and the plain run), about 2 CPU minutes against about 6 for five func runs. At tt without mismatch it gives 10.0108, as the func bench does. In the five-sample run each sample's 2 MHz trim inside mismatch_20m found the code and f0 of the same sample in mismatch_2m, so the mismatch draws of a seed are the same in both benches.
