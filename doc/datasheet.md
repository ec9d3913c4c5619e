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

The code is found once per part and range at 27 C and 3.3 V, by AC analyses on the code, aiming at Q = 9.5. A code whose peak is inverted (loop gain above 1) counts as too high. The code is then held over supply and temperature. At tt the trim gives code 35 on the 2 MHz range and code 32 on the 20 MHz range.

## Electrical characteristics

DATASHEET_TABLE

## Dynamic range from the transistors

The dynamic-range rows of the specification are judged on the model, which is not built yet. As an early estimate from the schematic at tt (`make dr`, benches dr_est_2m and dr_est_20m), the output noise integrated from 0.1 to 10 f0 was set against the output level at which THD reaches 1 % in a transient amplitude sweep at f0. The noise is the filter's own, with the thermal noise of the two 1 kohm source resistors taken out and printed beside it.

| Range | Output noise | Source resistors' share | Output at 1 % THD | Dynamic range |
|---|---|---|---|---|
| 2 MHz | 128 uV rms | 39 uV rms | 21.6 mV peak | 41.5 dB |
| 20 MHz | 205 uV rms | 117 uV rms | 22.3 mV peak | 37.7 dB |

The 20 MHz range misses 40 dB. With plain pairs the loop compresses and THD reaches 1 % at about 22 mV, as the design review predicted. The linearised stages of the architecture (multi-tanh doublets) are the planned remedy.

## Figures

![trimmed response at tt](figures/response_tt.png)

![held Q over temperature](figures/held_q.png)
