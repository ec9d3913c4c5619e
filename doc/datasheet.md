# klobiquad datasheet

klobiquad is a fully balanced, current-tunable Gm-C bandpass filter for the IF strip of a low-power radio on IHP SG13G2. A low-Q npn13G2 biquad in a shunt positive-feedback loop gives a loaded Q of 10 at 2 MHz or 20 MHz, selected by RANGE. A 6-bit code on QTRIM0 to QTRIM5 sets the gain stage current and so the Q. The design is described in doc/design.md.

Every figure here is from the schematic (no layout is drawn yet), at the corners of the sign-off configuration, and names the run that made it.

## Operating conditions

| Quantity | Value |
|---|---|
| supply VCC | 3.0 to 3.6 V |
| temperature | -40 to 85 C |
| input common mode | VCC - 1.25 V to VCC - 0.70 V, source 1 kohm per side |
| output load | 20 kohm differential returned to the output common mode, 1 pF per side |
| corners | tt (3.3 V, 27 C), slow_cold (ss, wcs passives and HBT, 3.0 V, -40 C), fast_hot (ff, bcs passives and HBT, 3.6 V, 85 C) |

## Trim

The code is found once per part and range at 27 C and 3.3 V, by AC analyses on the code, aiming at Q = 9.5. A code whose peak is inverted (loop gain above 1) counts as too high. The code is then held over supply and temperature. At tt the trim gives code 35 on the 2 MHz range and code 31 on the 20 MHz range.

## Electrical characteristics

Figures from `signoff run signoff/klobiquad.toml` on commit 88fd79d, schematic. Typical is tt at 3.3 V and 27 C. Min and max are over tt, slow_cold and fast_hot with their supply and temperature points. Q values are with each part trimmed at 27 C and 3.3 V.

| Parameter | Range | Min | Typ | Max | Unit |
|---|---|---|---|---|---|
| centre frequency, untrimmed | 2 MHz | 1.626 | 1.963 | 2.411 | MHz |
| centre frequency, untrimmed | 20 MHz | 15.65 | 18.82 | 23.03 | MHz |
| Q at the trim point | 2 MHz | 9.31 | 9.60 | 9.60 | |
| Q at the trim point | 20 MHz | 9.31 | 9.32 | 9.64 | |
| Q with the code held, 3.0 to 3.6 V, -40 to 85 C | 2 MHz | 8.33 | | 11.38 | |
| Q with the code held, 3.0 to 3.6 V, -40 to 85 C | 20 MHz | 8.65 | | 10.90 | |
| trim code at tt | 2 MHz | | 35 | | |
| trim code at tt | 20 MHz | | 31 | | |
| step response, late over early envelope, code and two above | both | | 0.006 | 0.013 | |
| HD3 at 20 mV peak output | 2 MHz | -44.9 | -41.9 | -37.2 | dBc |
| HD3 at 20 mV peak output | 20 MHz | -45.5 | -42.3 | -37.6 | dBc |
| Q at 20 mV peak output, estimated from the gain at f0 | both | | 5.9 | | |
| selectivity, f0 against f0/2 and 2 f0, worse range | both | 22.26 | 22.50 | 23.56 | dB |
| supply power, 20 MHz range, code 63, specified load | 20 MHz | | 4.30 | | mW |
| largest npn13G2 collector-emitter voltage at 3.6 V | both | | 1.209 | 1.219 | V |
| start-up after a 10 us supply ramp | both | | 0 | 0 | us |
| largest trim step of I3 (10 mismatch samples at tt) | | | 0.397 | 0.416 | % |

Power is measured at code 63. The DAC steers the current of every unused unit to VCC, so the supply current hardly depends on the code. The start-up figure is 0 because every bias current and the output common mode lie within 1 % of their final values by the end of the ramp.

## Dynamic range from the transistors

The dynamic-range rows of the specification are judged on the model, which is not built yet. As an early estimate from the schematic at tt (`make dr`, benches dr_est_2m and dr_est_20m, run on commit 88fd79d), the output noise integrated from 0.1 to 10 f0 was set against the output level at which THD reaches 1 % in a transient amplitude sweep at f0. The noise is the filter's own, with the thermal noise of the two 1 kohm source resistors taken out and printed beside it. It was checked first that the kit's rsil and rppd make thermal noise in .noise.

| Range | Output noise | Source resistors' share | Output at 1 % THD | Dynamic range |
|---|---|---|---|---|
| 2 MHz | 129 uV rms | 39 uV rms | 21.6 mV peak | 41.5 dB |
| 20 MHz | 203 uV rms | 116 uV rms | 22.3 mV peak | 37.8 dB |

The 20 MHz range misses 40 dB. With plain pairs the loop compresses and THD reaches 1 % at about 22 mV, as the design review predicted. The linearised stages of the architecture (multi-tanh doublets) are the planned remedy.

## Figures

![trimmed response at tt](figures/response_tt.png)

![held Q over temperature](figures/held_q.png)
