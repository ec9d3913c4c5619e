# The model against the transistors

The model's 1 % THD level and noise are held to the whole filter at tt by the rows model_thd_2m, model_thd_20m, model_noise_2m and model_noise_20m. The same comparison at slow_cold and fast_hot is outside CI. Every figure below comes from `make dr`'s command, `signoff sim signoff/klobiquad.toml model_check_2m model_check_20m --corner tt,slow_cold,fast_hot --samples 0`, on commit 4476d05 with the extracted core and the schematic bias and DAC (5 min 43 s on 8 cores). The agreement bench trims the whole filter, takes the model's block data, and then sweeps a tone at f0 through transient runs at the same code until THD passes 1 %.

| Range | Corner | Code | Model 1 % THD level | Transistors | Difference | Model DR | Transistor DR | Model Q | Transistor Q |
|---|---|---|---|---|---|---|---|---|---|
| 2 MHz | tt | 37 | 44.61 mV | 45.57 mV | -0.18 dB | 47.43 dB | 47.61 dB | 9.461 | 9.331 |
| 2 MHz | slow_cold | 45 | 35.35 mV | 36.08 mV | -0.18 dB | 45.57 dB | 45.74 dB | 12.74 | 12.51 |
| 2 MHz | fast_hot | 33 | 53.32 mV | 54.47 mV | -0.18 dB | 47.89 dB | 48.07 dB | 9.156 | 9.018 |
| 20 MHz | tt | 32 | 44.74 mV | 47.35 mV | -0.49 dB | 43.89 dB | 44.38 dB | 9.730 | 9.391 |
| 20 MHz | slow_cold | 36 | 35.05 mV | 36.70 mV | -0.40 dB | 43.02 dB | 43.42 dB | 11.36 | 10.95 |
| 20 MHz | fast_hot | 30 | 53.60 mV | 57.15 mV | -0.56 dB | 44.12 dB | 44.67 dB | 9.397 | 9.109 |

The transistors' level is interpolated between the two sweep points on either side of 1 %, on log scales. The model reads the level low everywhere, by a near constant 0.18 dB on the 2 MHz range and 0.4 to 0.56 dB on the 20 MHz range, where the stages' lags and the parasitic poles, which the time solve takes as static when under 0.05 rad, matter more. The model's dynamic range is thus the lower of the two at every corner.

The integrated noise agrees to the last digit at every corner (noise_error_db = 0). This is expected, since the model's noise is a whole-filter .noise run at the same code and corner. The row checks what is handed to the model (band, code, corner and source share), and it is not a prediction.

The model's Q is 1.4 to 3.8 % above the transistors', and 3.6, 3.8 and 3.2 % on the worse (20 MHz) range at tt, slow_cold and fast_hot, against the model_q row's 10 %.

## HD3 at 20 mV

The model prints HD3 at 20 mV peak output from the same time solve. The model's figures below are those of the agreement benches above, and the hd3 benches' figures are from `signoff run signoff/klobiquad.toml`, run by .ci/run in a clean clone of the same commit. The two agree within 0.8 dB, the model reading HD3 higher (worse) on the 20 MHz range.

| Range | Corner | Model HD3 | Transistors (hd3 bench) |
|---|---|---|---|
| 2 MHz | tt | -51.4 dBc | -51.4 dBc |
| 2 MHz | slow_cold | -48.5 dBc | -48.7 dBc |
| 2 MHz | fast_hot | -53.9 dBc | -53.8 dBc |
| 20 MHz | tt | -51.3 dBc | -52.0 dBc |
| 20 MHz | slow_cold | -48.2 dBc | -49.0 dBc |
| 20 MHz | fast_hot | -53.9 dBc | -54.6 dBc |
