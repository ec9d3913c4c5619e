# Core: doublet splits and the gain quad

The kit's mismatch library draws one area factor for every npn13G2 instance, with a 10 % one-sigma spread whatever its Nx, so a ratio of n1 instances against n4 scatters by 0.1 sqrt(1/n1 + 1/n4). The 1:4 ratio inside each half of the g1 and g3 doublets sets that half's transconductance, which goes as r/(1+r)^2 at r = 4, and so g1 sets the loop gain and g3 sets f0. Each half is therefore built from many units at the emitter area and current density of the single devices that it replaces.

| Group | Before | Now |
|---|---|---|
| doublet half, area 1 | one Nx = 10 | eleven Nx = 1 |
| doublet half, area 4 | four Nx = 10 | twenty-two Nx = 2 |
| gain pair, each side | three Nx = 10 in one row | six Nx = 5, a cross-coupled quad |
| fixed-load sink xmtf | one finger of 12 um | two fingers of 6 um |

The ratio inside a half thus scatters by 3.7 % instead of 11.2 %. The saturation current and every other DC parameter of npn13G2 scale linearly with Nx, so units of Nx = 1 and Nx = 2 keep the 1:4 ratio exactly. The area-1 units run at the current of npn13g2_nx1.csv rows 56 (g1) and 54 (g3) on the 20 MHz range, 10 % under the density of the Nx = 10 devices before, since eleven units share the current of ten. xmtf has two half-width fingers so that its centroid can lie on the reference xmb2's (note on the core floor plan).

## Share of the spread

Method: the cells of the working tree copied to a scratch folder under build/, `mm_ok=0` put on every kit device except one group, the whole filter's AC run at tt, 27 C, 3.3 V, 2 MHz range, code held at 32, seeds 1 to 12 and 1 to 48. The figure is the rms change of 1/Q and of f0 against the same copy with `mm_ok=0` everywhere. The runs are schematic and kq_bias and kq_dac are those of commit 1d8783f. No run took its operating point from a fallback. The first column is the core of commit 1d8783f, the second a trial with five Nx = 2 units for area 1, the third the core as drawn now.

| Group that keeps its mismatch | Single area-1 device | Five Nx = 2 | Ten Nx = 1 |
|---|---|---|---|
| g1, rms change of 1/Q, seeds 1 to 12 | 0.048 | 0.038 | 0.018 |
| g1, rms change of 1/Q, seeds 1 to 48 | 0.057 | 0.030 | 0.022 |
| g3, rms change of f0, seeds 1 to 12 | 1.80 % | 1.43 % | 0.66 % |
| g3, rms change of f0, seeds 1 to 48 | 2.22 % | 1.15 % | 0.81 % |
| nominal f0 and Q at code 32 | 1.9541 MHz, 7.766 | 1.9534 MHz, 7.767 | 1.9533 MHz, 7.765 |

The ratio scatter predicts 0.45 of the first column for five Nx = 2 units and 0.35 for ten Nx = 1 units. The 48 seeds give 0.53 and 0.38 for g1 and 0.52 and 0.37 for g3. With every other device at `mm_ok=0` the draws of one group follow each other from seed to seed, so the g1 and g3 rows of one column come from the same random numbers and are not independent samples.

## Why eleven area-1 units

The extraction that the whole filter's benches simulate (`make extract`, from `signoff extract`) writes the npn13G2 emitters that share all four nets as devices of one Nx. When their count equals an Nx that the schematic uses (1, 2, 5 or 10 here), it writes one device of that Nx, so ten Nx = 1 area-1 units, or five Nx = 2 in a trial, came out as one npn13G2 with nx=10, while Magic's own netlist of the same layout held every unit. A mismatch sample of that netlist drew one area factor for the area-1 side, as before the split. The count that no Nx matches is written as drawn, so each half now has eleven Nx = 1 area-1 units against twenty-two Nx = 2 area-4 units (emitters 11 to 44), and the extracted netlist holds eleven nx=1 and twenty-two nx=2 devices for each half (`make extract`, working tree of 2026-12-25). The shares of the spread above were measured with ten area-1 units. With eleven and twenty-two the ratio scatter predicts 0.95 of the ten-unit figures, and they were not measured again.

## The filter on the new extraction

These runs used the layout with ten area-1 units a half. The new extracted core lowers f0 by 0.7 % on the 2 MHz range and by 1.1 % on the 20 MHz range, and the trimmed code rises by one step on both ranges, because the added wiring (note on the core floor plan) lowers the loop's Q as well. Runs of `signoff sim signoff/klobiquad.toml BENCH --corner tt --samples 0` on the extracted core, kq_bias and kq_dac schematic, before (layout of commit 1d8783f) and after the change:

| Figure | Before | After |
|---|---|---|
| f0, 2 MHz range, trimmed (ac_2m) | 1.9203 MHz | 1.9075 MHz |
| trim code and Q, 2 MHz range | 37, 9.331 | 38, 9.519 |
| f0, 20 MHz range, trimmed (ac_20m) | 19.223 MHz | 19.020 MHz |
| trim code and Q, 20 MHz range | 32, 9.391 | 33, 9.582 |
| HD3 at 20 MHz (hd3_20m) | -52.04 dBc | -52.18 dBc |
| supply power at tt (power) | 5.540 mW | 5.539 mW |

At code 32 the schematic's f0 moved by 0.04 % (table above), so the fall comes with the wiring. Run by hand at code 32 (27 C, 3.3 V), the extracted core of commit 1d8783f and the one drawn now gave f0 of 1.9204 and 1.9077 MHz with Q of 7.706 and 7.564 on the 2 MHz range, and 19.223 and 19.022 MHz with Q of 9.391 and 9.187 on the 20 MHz range. Removing the wiring capacitors of E and F from the extracted netlist of a trial layout (g3 next to the axis) raised f0 at code 32 from 18.980 to 19.186 MHz on the 20 MHz range and from 1.9106 to 1.9127 MHz on the 2 MHz range, so E and F account for most of the fall on the 20 MHz range and for about a fifth of it on the 2 MHz range. The rest was not traced further. These were runs by hand in build/, outside the benches, and g1 now lies next to the axis to keep E and F short (note on the core floor plan).
