# klobiquad datasheet

klobiquad is a fully balanced, current-tunable Gm-C bandpass filter for the IF strip of a low-power radio on IHP SG13G2. A low-Q npn13G2 biquad in a shunt positive-feedback loop gives a loaded Q of 10 at 2 MHz or 20 MHz, selected by RANGE. A 6-bit code on QTRIM0 to QTRIM5 sets the gain stage current and so the Q. The design is described in doc/design.md.

Unless a figure says otherwise, it comes from `signoff run signoff/klobiquad.toml` on commit 08804d6, run by .ci/run in a clean clone, with the filter core simulated from its extracted layout (capacitance only) and the bias and the trim DAC as schematics.

## Operating conditions

| Quantity | Value |
|---|---|
| supply VCC | 3.0 to 3.6 V |
| temperature | -40 to 85 C |
| input common mode | VCC - 1.25 V to VCC - 0.70 V, source 1 kohm per side |
| output load | 20 kohm differential returned to the output common mode, 1 pF per side |
| corners | tt (3.3 V, 27 C), slow_cold (ss, wcs passives and HBT, 3.0 V, -40 C), fast_hot (ff, bcs passives and HBT, 3.6 V, 85 C) |

## Trim

The code is found once per part and range at 27 C and 3.3 V, by AC analyses on the code, aiming at Q = 9.5. A code whose peak is inverted (loop gain above 1) counts as too high. The code is then held over supply and temperature. At tt the trim gives code 37 on the 2 MHz range and code 32 on the 20 MHz range.

Under mismatch the trim does not always reach its target. In the five fixed-seed samples at tt one sample reached only Q 5.2 (2 MHz) and 6.0 (20 MHz) at code 63, and another needed code 0 or 1. The mismatch rows are listed as missed in signoff/pending.

## Electrical characteristics

Min and max are over tt, slow_cold and fast_hot with the held-Q points of temperature and supply (-40, 27 and 85 C at 3.0 and 3.6 V). Typical is tt at 3.3 V and 27 C.

| Parameter | Range | Min | Typ | Max | Unit |
|---|---|---|---|---|---|
| centre frequency, untrimmed, at the corners' own points | 2 MHz | 1.594 | 1.920 | 2.354 | MHz |
| centre frequency, untrimmed, at the corners' own points | 20 MHz | 16.06 | 19.22 | 23.43 | MHz |
| centre frequency over temperature and supply | 2 MHz | 1.548 | | 2.427 | MHz |
| centre frequency over temperature and supply | 20 MHz | 15.52 | | 24.22 | MHz |
| ratio of the ranges' centre frequencies, trimmed | | 9.951 | | 10.073 | |
| Q at the trim point | 2 MHz | 9.33 | 9.33 | 9.66 | |
| Q at the trim point | 20 MHz | 9.39 | 9.39 | 9.64 | |
| Q with the code held, 3.0 to 3.6 V, -40 to 85 C | 2 MHz | 8.25 | | 12.65 | |
| Q with the code held, 3.0 to 3.6 V, -40 to 85 C | 20 MHz | 8.63 | | 10.99 | |
| step response, late over early envelope, code and two above | both | | | 0.021 | |
| HD3 at 20 mV peak output | 2 MHz | -53.8 | | -48.7 | dBc |
| HD3 at 20 mV peak output | 20 MHz | -54.6 | | -49.0 | dBc |
| selectivity, f0 against f0/2 and 2 f0, worse range | both | 22.39 | 22.67 | 23.99 | dB |
| supply power, 20 MHz range, code 63, specified load | 20 MHz | | 5.54 | | mW |
| largest npn13G2 collector-emitter voltage at 3.6 V | both | 1.186 | | 1.210 | V |
| start-up after a 10 us supply ramp | both | | 0 | 0 | us |
| largest trim step of I3 | | 0.397 | | 0.397 | % |
| largest trim step of I3, 10 mismatch samples at tt | | 0.399 | | 0.410 | % |
| node 2 common-mode overshoot | both | 0.82 | | 4.32 | % |

The hd3 benches print the Q at 20 mV peak output, scaled from the gain at that level, next to the small-signal Q. On the schematic (note on the linearised loop) it stays within 2 % of the small-signal Q at every corner. The same run gave 9.16 against 9.11 at fast_hot and 12.38 against 12.51 at slow_cold on the 20 MHz range with the extracted core.

## Overload and range change

After a 300 mV peak differential burst at f0 for 20 cycles, at code 32, the output comes back within 10 uV of a run without the burst, and its common mode within 1 mV, in 6.13 (slow_cold) to 6.98 (fast_hot) envelope time constants of Q = 13 on the worse (20 MHz) range, 1.58 and 1.23 us. When RANGE is switched from 0 to 1 with the code changed, the f core's current dips to 12 to 30 % of its final value for a fraction of a microsecond, the shared start-up stays off (its node under 0.12 V, against the 0.3 V that the start-up gate row allows), and bias currents and output common mode settle within 1 % in 0.75 (fast_hot) to 1.40 us (slow_cold). A 0.5 mV step after the switch decays, with a late envelope at most 0.0043 of the early one. The note on the overload and mode-change benches holds the figures of each corner.

## Dynamic range

The dynamic-range rows of the specification are judged on the model, which is not built yet. The transistor estimate (`make dr`, benches dr_est_2m and dr_est_20m) sets the output noise integrated from 0.1 to 10 f0, with the source resistors' share taken out, against the output level at which THD reaches 1 % in a transient amplitude sweep at f0. It was run on the schematic before the core was drawn (note on the linearised loop).

| Range | tt | slow_cold | fast_hot |
|---|---|---|---|
| 2 MHz | 47.4 dB | 45.8 dB | 47.9 dB |
| 20 MHz | 44.2 dB | 43.5 dB | 44.5 dB |

## Layout

The core is drawn by layout/kq_core.py from the kit's PCells and measures 272.2 x 539.5 um. The transistor rows sit above the capacitor array, each row mirrored about the vertical axis, with every pair drawn as a cross-coupled pair of rows and dummies at the row ends and round the array. signoff/kq_core.toml passes the kit's DRC decks and LVS, and the project's own rule script finds every n+ area within 20 um of a tie and no wide-metal spacing under its limit.

## Figures

![trimmed response at tt](figures/response_tt.png)

![held Q over temperature](figures/held_q.png)

![core layout](figures/kq_core_layout.png)
