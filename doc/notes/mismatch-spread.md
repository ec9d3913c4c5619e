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

## Run on the redrawn core and bias

`make mismatch` was started on commit fdc3973 (extracted core with eleven and twenty-two units a doublet half, bias with seven against 128 npn13G2 a core, DAC at 1/220 a step) on all eight cores, and stopped after 27 minutes, when the 2 MHz range had finished at tt and slow_cold and seven samples at fast_hot, and the 20 MHz range had not started. The split bias made each AC run several times slower, and some samples lost the operating point at the trim point (below). The summary script could not run, since the run left no values.csv, so the figures below were read from each run's command.log. The 20 MHz range was then run at tt alone with five samples (`signoff sim benches/mismatch.toml mismatch_20m --corner tt --samples 5`, 7 min).

| Range | Corner | Samples | 1/Q at code 32: mean, rms, least, greatest | f0 mean, rms, least, greatest | Codes | Misses |
|---|---|---|---|---|---|---|
| 2 MHz | tt | 17 of 20 | 0.0977, 0.0365, 0.0181, 0.1512 | 1.8849 MHz, 2.36 %, 1.8055, 1.9532 MHz | 16 to 41 | none of the 17 |
| 2 MHz | slow_cold | 20 of 20 | 0.1267, 0.0345, 0.0447, 0.1771 | 1.5605 MHz, 2.43 %, 1.4879, 1.6211 MHz | 21 to 47 | none |
| 2 MHz | fast_hot | 7 of 20 | 0.0787, 0.0207, 0.0442, 0.1064 | 2.2902 MHz, 2.30 %, 2.2219, 2.3914 MHz | 21 to 32 | none of the 7 |
| 20 MHz | tt | 5 of 5 | 10.58 to 20.65 in Q | 18.802 to 19.165 MHz | 21 to 30 | none |

Every sample that finished trimmed to a Q of 9.26 to 9.72, and no code reached 0 or 63. The rms change of 1/Q at a held code is 0.035 to 0.037 at tt and slow_cold, against 0.070 before the splits. f0 scatters by 2.3 to 2.4 % rms, against 6.1 %, short of the 2 % aimed at. f0 here is taken at the corner's own temperature and supply, so at slow_cold (-40 C, 3.0 V) the lowest sample, 1.4879 MHz, lies under the 1.5 MHz limit of the centre-frequency rows, which are judged at the corners without mismatch.

Samples 6, 18 and 19 at tt on the 2 MHz range did not finish: Newton found no operating point at the trim point (27 C, 3.3 V), and ngspice gave no answer within the bench's 600 s during the next solve. The same happened at single points of other samples, which the benches' fallbacks then solved. The sweep of make opsweep is run without mismatch, and it converges at every point.

## Range ratio under mismatch

The range ratio is the func bench's figure, and a row on func.range_ratio with five samples would run the func bench five times, 65 to 80 s each at tt (two trims, two AC runs and two transients). At 27 C and 3.3 V the 20 MHz AC bench trims the 2 MHz range as well and prints the ratio of the two trimmed centre frequencies, which is the func bench's definition at tt. The row range_ratio_mc shares the samples of q_trim_20m_mc. The extra trim adds six AC runs, 16 to 20 s, to each of the six ac_20m runs at tt (the five samples and the plain run), about 2 CPU minutes against about 6 for five func runs. At tt without mismatch it gives 10.0108, as the func bench does. In the five-sample run each sample's 2 MHz trim inside mismatch_20m found the code and f0 of the same sample in mismatch_2m, so the mismatch draws of a seed are the same in both benches.

On the redrawn core (commit fdc3973 with the switched IB2 cells at 8.39 um) the two figures no longer agree without mismatch: the ac bench gave 9.95 at tt and the func bench 10.01, with the 2 MHz range's f0 equal in both (1.9026 MHz) and the 20 MHz range's f0 at 18.931 against 19.045 MHz. Why the 20 MHz f0 of the two benches differs was not found. The five samples of the 20 MHz bench at tt give a range ratio of 9.875, 9.989, 10.001, 10.022 and 10.147 (switched cells at 8.44 um), so the row range_ratio_mc is missed on both sides and stands in signoff/pending.
