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

## Whole run on the redrawn core

`make mismatch` ran whole on the cells of commit 97c1860 (the node-2 common-mode loop sensing the nodes, the new start-up of kq_bias, the ceiling on IB3 in kq_dac), extracted core with the schematic bias and DAC, on all eight cores, on 2026-12-25. It took 25 min 5 s (176 CPU minutes) and exited 0. All 120 samples finished and trimmed, and build/mismatch/summary.md gave the tables below. rms is taken about the mean of the 20 samples, and f0 is taken at the corner's own temperature and supply with the trimmed code held.

| Range | Corner | 1/Q at code 32: mean, rms, least, greatest | f0 mean, rms, least, greatest | Codes, mean and rms | Codes, least and greatest | Misses |
|---|---|---|---|---|---|---|
| 2 MHz | tt | 0.0940, 0.0344, 0.0414, 0.1738 | 1.8969 MHz, 2.59 %, -3.32 %, +6.34 % | 30.1, 6.7 | 20, 46 | none |
| 2 MHz | slow_cold | 0.1200, 0.0343, 0.0666, 0.1992 | 1.5712 MHz, 2.79 %, -3.59 %, +6.68 % | 35.0, 6.8 | 25, 51 | none |
| 2 MHz | fast_hot | 0.0780, 0.0344, 0.0263, 0.1582 | 2.3247 MHz, 2.47 %, -3.17 %, +6.13 % | 27.1, 6.6 | 17, 43 | none |
| 20 MHz | tt | 0.0706, 0.0329, 0.0213, 0.1474 | 19.014 MHz, 2.18 %, -2.98 %, +5.66 % | 25.4, 6.4 | 16, 41 | none |
| 20 MHz | slow_cold | 0.0802, 0.0327, 0.0312, 0.1566 | 15.884 MHz, 2.25 %, -3.18 %, +5.86 % | 27.2, 6.3 | 18, 42 | none |
| 20 MHz | fast_hot | 0.0648, 0.0329, 0.0169, 0.1418 | 23.116 MHz, 2.14 %, -2.86 %, +5.52 % | 24.3, 6.2 | 15, 39 | none |

Every sample trimmed into 8.5 to 11.5, and no code reached 0 or 63, the nearest being 15 and 51, so the trim span holds the spread with 12 codes to spare. The rms change of 1/Q at a held code is 0.033 to 0.034 at every corner and range, under the 0.035 aimed at. f0 scatters by 2.1 to 2.8 % rms, over the 2 % aimed at. The attribution on the schematic core in the section on the range ratio puts 1.9 to 2.0 % of it on the f core of kq_bias, 0.7 % on g3, and 1.1 % on the 2 MHz range and 0.4 % on the 20 MHz range on the core's I2 sinks, which is why the 2 MHz range scatters more. The slowest sample at slow_cold lies at 1.515 MHz, 1 % over the 1.5 MHz limit of the centre-frequency rows, which are judged without mismatch, and the fastest at fast_hot at 2.467 MHz and 24.39 MHz, 1.3 and 2.4 % under 2.5 and 25 MHz. Newton from zero failed at none of the trim points (27 C, 3.3 V). It failed 26 times at the held point of 17 samples at fast_hot (85 C, 3.6 V), where another shunt or the sweep of temperature from 27 C (12 times) solved each point, and the supply ramp was never needed. The previous run on commit fdc3973, below, had three samples that never finished.

## Range ratio under mismatch

The range ratio is the centre frequency of the 20 MHz range over that of the 2 MHz range, each with its own trimmed code (found at 27 C and 3.3 V) held at the run's temperature and supply. Both the func bench and the 20 MHz AC bench take each range's f0 from Filterbench.trim_and_hold and the ratio from measure.ranges.range_ratio, so the two figures share one definition. At the trim point trim_and_hold returns the search's own response to the trimmed code rather than running the same AC analysis again. At 27 C and 3.3 V the 20 MHz AC bench trims the 2 MHz range as well and prints the ratio, and the row range_ratio_mc shares the samples of q_trim_20m_mc instead of running the func bench (65 to 80 s at tt, two trims, two AC runs and two transients) for each sample. The extra trim adds six AC runs, 16 to 20 s, to each ac_20m run at tt. In the five-sample run each sample's 2 MHz trim inside mismatch_20m found the code and f0 of the same sample in mismatch_2m, so the mismatch draws of a seed are the same in both benches.

### The two benches agree without mismatch

An earlier entry here recorded a range ratio of 9.95 from the AC bench and 10.01 from the func bench at tt on the redrawn core (switched IB2 cells at 8.39 um), with the 20 MHz f0 at 18.931 against 19.045 MHz. That pair of figures came from runs on two different netlists, not from a difference between the benches. Both benches were run by hand on the cells of the sign-off run with the switched IB2 cells set back to 8.39 um (extracted core, bias and DAC schematic, tt, 27 C, 3.3 V). Each trimmed the 20 MHz range to code 29 at 18.931 MHz and the 2 MHz range to code 34 at 1.9026 MHz, and both printed 9.95004. On the cells as they stand (8.44 um) `signoff sim signoff/klobiquad.toml func ac_20m --corner tt --samples 0` gave 19.0256 and 1.90257 MHz and a ratio of 9.99998 in both benches, as the clean-clone CI run of commit 8a956df did. The 19.045 MHz of the func bench was not reproduced on either state. The two benches build the same deck apart from the stimulus sources, whose AC parts are equal, and they trim the ranges in opposite order. Every point sets the range, the code and the supply with alterparam before a reset, so no parameter is left over from the other range's trim.

### Where the spread comes from

At tt the five sign-off samples gave 9.875, 9.989, 10.001, 10.022 and 10.147 (`signoff sim benches/mismatch.toml mismatch_20m --corner tt --samples 5`, extracted core, 2026-12-25, and the same five figures again with the shared definition above, 9 min 30 s on two cores), 0.87 % rms about 10, while the row allows 9.9 to 10.1. The shares were found as in the note on mismatch attribution. The cells were copied outside the repository with `mm_ok=0` on every kit device except one group, and the whole filter was run in AC at tt, 27 C and 3.3 V with the code held at 32, each seed on both ranges in separate ngspice runs. The core is the schematic (cells/kq_core.spice of commit a7c3f2a), since the extraction is flat and its devices cannot be grouped by name. The schematic core has no wiring poles, so its nominal ratio is 10.0974 (1.94949 and 19.6847 MHz) against 10.000 on the extraction. A run whose operating point Newton did not find was dropped, since these runs have no fallback. The draws of a seed follow the order of the devices that keep their mismatch, so runs of different groups see different draws, while runs of the same group in two variants of the cells see the same ones.

| Devices that keep their mismatch | Seeds (converged) | rms change of the ratio | Largest | rms change of f0, 2 MHz and 20 MHz |
|---|---|---|---|---|
| all | 48 (37) | 0.75 % | 1.84 % | 2.13 and 1.87 % |
| I2 sinks of the core (xmb2, xmt1a, xmt1b, xmt2, xmt3a, xmt3b, xmtc, xmtf) | 36 (36) | 0.65 % | 1.46 % | 1.08 and 0.44 % |
| xmb2 alone | 12 (12) | 0.49 % | 0.94 % | 0.82 and 0.34 % |
| the other seven I2 sinks | 12 (12) | 0.16 % | 0.25 % | 0.28 and 0.12 % |
| every device except the I2 sinks | 24 (18) | 0.12 % | 0.32 % | 2.29 and 2.28 % |
| IB2 cells of kq_bias (xmp5_*) | 12 (12) | 0.090 % | 0.17 % | 0.11 and 0.04 % |
| f core of kq_bias | 12 (12) | 0.039 % | 0.07 % | 1.96 and 1.92 % |
| g1 doublet | 12 (12) | 0.026 % | 0.05 % | 0.01 and 0.03 % |
| adder | 12 (12) | 0.022 % | 0.05 % | 0.07 and 0.06 % |
| g2 pairs | 12 (11) | 0.010 % | 0.02 % | 0.01 and 0.00 % |
| I1 sinks and cascode bias resistor | 12 (12) | 0.009 % | 0.02 % | 0.00 and 0.01 % |
| gain stage, pair, cascodes, loads and followers | 12 (10) | 0.008 % | 0.01 % | 0.04 and 0.03 % |
| g3 doublet | 12 (12) | 0.005 % | 0.01 % | 0.69 and 0.69 % |
| diode loads of node 1 | 12 (12) | 0.005 % | 0.02 % | 0.05 and 0.04 % |
| q core of kq_bias | 12 (12) | 0.003 % | 0.01 % | 0.01 and 0.01 % |
| node-2 loads and common-mode loop | 12 (12) | 0.002 % | 0.00 % | 0.00 and 0.00 % |
| kq_dac | 12 (12) | 0.001 % | 0.00 % | 0.00 and 0.00 % |
| capacitors of the core | 12 (12) | 0.000 % | 0.00 % | 0.01 and 0.01 % |
| range switch (xmrp, xmrn, xmsw, xmswn, xmoff) | 12 (12) | 0.000 % | 0.00 % | 0.00 and 0.00 % |
| rest of kq_bias (start-up, wire loads) | 12 (12) | 0.000 % | 0.00 % | 0.00 and 0.00 % |

The I2 sinks alone account for the spread. Over seeds 1 to 24 they gave 0.59 %, and 0.58 % with the f core's mismatch kept as well, seed by seed within 0.08 %, so the two do not interact. With the whole bias and DAC kept as well the figure was 0.59 %, and with the doublets, g2 and the diode loads 0.33 % (18 of 24 converged, on other draws). Their reference diode xmb2 carries most of it. Every bipolar group cancels in the ratio, because a doublet's or a pair's gm at balance is its current over VT times a ratio of areas, whatever the current. An sg13_hv_nmos mirror does not cancel. A threshold error dVT moves the output's current by gm/ID times dVT, and xmb2 (two fingers of 12 by 4 um, sigma of VT 7 mV um over the root of 96 um2, 0.71 mV) runs at gm/ID near 6 at 26.5 uA on the 20 MHz range and near 14 at 2.65 uA on the 2 MHz range (hv_nmos.csv, between its L 2 and L 5 rows at 27 C). One sigma of xmb2 alone therefore moves every I2 tail by about 1.0 % on the 2 MHz range and 0.4 % on the 20 MHz range, and the ratio by the difference, as the table shows. The switched IB2 cells (0.09 %, note on bias mismatch) and every other device together (0.12 %) are small against it.

### On the redrawn core

The cells changed after the runs above (the start-up of kq_bias, the ceiling on IB3 in kq_dac, the node-2 common-mode loop sensing the nodes), which also moves the draws that a seed gives each instance. In the clean-clone CI run of commit d2455b1 the five samples of range_ratio_mc gave 10.059, 10.034, 9.963, 10.037 and 10.036, inside 9.9 to 10.1, so that row is met and left signoff/pending. The 20 samples at tt of `make mismatch` on the same cells (section above) spread by 0.65 % rms about a mean of 10.025, from 9.912 to 10.153, and two of them lie over 10.1 (samples 7 and 18, 10.153 and 10.151). The spread is as large as before and its cause is unchanged, so it stays in signoff/pending as an open row of the project's own.

### Proposed change to the I2 sinks

The fix lies in the drawn core, so it is proposed here and was not made. Every device of the I2 group (xmb2, xmt1a, xmt1b, xmt2, xmt3a, xmt3b, xmtc, xmtf) would be drawn with each finger 24 um wide and 8 um long instead of 12 by 4 um, with the same number of fingers, and as, ad, ps and pd doubled. The density and gm/ID stay as they are and the area grows fourfold, so sigma of VT halves, and the group grows from about 3,400 to 13,400 um2, some 6 % of the core's 159,590 um2. The change was run on scratch copies of the schematic core with the method above, seeds 1 to 36 for the sinks alone and 1 to 24 for every device, against the same draws as the core as drawn.

| I2 sink fingers | Nominal f0, 2 MHz and 20 MHz | Nominal ratio | rms change of the ratio, I2 sinks alone (36 seeds) | rms change, every device (common converged seeds) |
|---|---|---|---|---|
| 12 by 4 um, as drawn | 1.94949 and 19.6847 MHz | 10.0974 | 0.651 % | 0.567 % on the 16 seeds of the next but one row, 0.582 % on the 15 of the last |
| 12 by 8 um | 1.90784 and 19.5016 MHz | 10.2218 | 0.369 % (34 converged) | not run |
| 24 by 8 um, proposed | 1.91422 and 19.5598 MHz | 10.2182 | 0.319 % | 0.291 % (16 seeds) |
| 24 by 16 um | 1.89433 and 19.4664 MHz | 10.2762 | 0.187 % | 0.205 % (15 seeds) |

Seed by seed the 24 by 8 um sinks halve the ratio's change (for example +1.34 to +0.70 % and -1.26 to -0.65 %). The 24 by 16 um fingers cut it to a third, but they raise the gate voltage of xmb2 by 0.1 V, and at slow_cold on the 20 MHz range the common-mode loop tail xmtc already sits at 0.55 V against a gate voltage of 0.93 V (schematic operating point, code 32), so they were not taken. The 24 by 8 um fingers leave every tail voltage within 2.4 mV of the core as drawn at tt, slow_cold and fast_hot on both ranges, and the gate line 5 to 10 mV lower (schematic operating points, code 32).

The longer fingers also lower the nominal f0, by 1.8 % on the 2 MHz range and 0.6 % on the 20 MHz range, which is read as the tails' smaller excess of current over the reference diode at their higher drain voltage. The nominal ratio on the schematic therefore rises by 1.2 %. After the change the switched IB2 cells of kq_bias, which carry nine tenths of the 20 MHz range's current, must be narrowed by about 1.3 % (from 8.44 to near 8.33 um) and the ratio centred again on the new extraction, and R_F checked against the f0 windows. With every device kept the proposed sinks gave 0.29 % rms on the schematic core. The change was also tried on the extracted core, in a scratch copy of the sign-off netlist with each of the 71 extracted I2 fingers at twice the width and length and the switched IB2 cells at 8.33 um, running benches/ac.py --range 20m by hand with the headers of the sign-off's tt run and its five samples. These samples draw the same normalised errors as the sign-off's, device by device.

| Sample | Range ratio, as drawn | Range ratio, proposed sinks | Change from the nominal, as drawn | Change from the nominal, proposed |
|---|---|---|---|---|
| none | 9.99998 | 10.0064 | | |
| 1 | 9.87491 | 9.9372 | -1.25 % | -0.69 % |
| 2 | 9.98874 | 10.0013 | -0.11 % | -0.05 % |
| 3 | 10.0011 | 10.0033 | +0.01 % | -0.03 % |
| 4 | 10.0219 | 10.0121 | +0.22 % | +0.06 % |
| 5 | 10.1473 | 10.1041 | +1.47 % | +0.98 % |

The rms about the nominal falls from 0.87 to 0.54 %, and the 20 MHz f0 at tt from 19.026 to 18.690 MHz and the 2 MHz f0 from 1.9026 to 1.8678 MHz. Sample 5 still lies 0.04 % over 10.1, of which the 0.06 % that the nominal sits above 10 is a part. Its change fell by a third, not by half, so about 0.5 % of it comes from a source that the schematic attribution does not show, which was not traced. The proposed sinks therefore do not by themselves make range_ratio_mc safe.
