# klobiquad datasheet

klobiquad is a fully balanced, current-tunable Gm-C bandpass filter for the IF strip of a low-power radio on IHP SG13G2. A low-Q npn13G2 biquad (Q0 near 0.7) sits in a shunt positive-feedback loop with an adder and a gain stage, which raises the loaded Q to 10 at 2 MHz or 20 MHz, selected by RANGE. A 6-bit code on QTRIM0 to QTRIM5 sets the gain stage current and so the loop gain and the Q. PTAT references set the stages' currents, so that the centre frequency follows rppd and cmim alone and the loop gain holds over temperature. The circuit is described in the design description.

Each figure names its source. "Extracted" figures come from `signoff run signoff/klobiquad.toml` on commit 8f18d60, run by .ci/run in a clean clone on 2026-12-25, with the filter core simulated from its extracted layout (Magic, capacitance only) and the bias and the trim DAC as schematics. "Model" figures come from the model bench of the same run, whose block data are taken at each corner (design description, section on the model). Min and max are over the corners tt, slow_cold and fast_hot and, where a row names them, their temperature and supply points. Typical is tt at 3.3 V and 27 C.

## Ports

| Pin | Direction | Function |
|---|---|---|
| VCC, GND | supply | 3.0 to 3.6 V |
| INP, INN | input | differential, DC coupled with no differential DC level, common mode VCC - 1.25 V to VCC - 0.70 V, from 1 kohm per side |
| OUTP, OUTN | output | differential, common mode VCC - 1.0 V to VCC - 0.73 V, into 20 kohm differential and 1 pF per side |
| RANGE | input | 0 for 2 MHz, 1 for 20 MHz, CMOS levels to VCC |
| QTRIM0 to QTRIM5 | input | Q trim code, binary, QTRIM0 the least significant bit |

RANGE and the trim code are static pins. The IP holds no clocked logic.

## Operating conditions

| Quantity | Value |
|---|---|
| supply VCC | 3.0 to 3.6 V |
| temperature | -40 to 85 C |
| source | 1 kohm per side |
| differential DC input | none. Every figure is taken at zero differential DC input, but for the step response rows, whose input steps by at most 0.5 mV. A differential DC level lowers Q, and a large one removes the bandpass, so a source with a DC offset is AC coupled. |
| output load | 20 kohm differential returned to the output common mode, 1 pF per side |
| corners | tt (3.3 V, 27 C), slow_cold (ss, wcs passives and HBT, 3.0 V, -40 C), fast_hot (ff, bcs passives and HBT, 3.6 V, 85 C) |

## Trim

The code is found once per part and range at 27 C and 3.3 V by AC analyses on the code, aiming at Q = 9.5. Q rises with the code, so a bisection over 0 to 63 takes at most eight AC runs, and a code whose peak is inverted (loop gain above 1) counts as too high. Of the two codes around the target, the one nearer 9.5 is kept. The code is then held over supply and temperature.

| Corner | 2 MHz code | 20 MHz code |
|---|---|---|
| tt | 34 | 29 |
| slow_cold | 39 | 31 |
| fast_hot | 30 | 28 |

One code step moves I3 by 1/220 of its code-0 value. Under mismatch every sample trims into its window. In the five fixed-seed samples of the sign-off at tt Q at the trim point lies within 9.32 to 9.66 (2 MHz) and 9.39 to 9.67 (20 MHz), and with the code held over temperature and supply within 8.78 to 11.00 and 9.01 to 10.23. `make mismatch` (20 samples at each of tt, slow_cold and fast_hot, cells of commit 97c1860, note on the spread under mismatch) trimmed every sample, at codes 15 to 51, and gave an rms change of 1/Q at a held code of 0.033 to 0.034 and of f0 of 2.1 to 2.8 %.

## Electrical characteristics

| Parameter | Range | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| centre frequency, untrimmed, at the corners' own points | 2 MHz | 1.576 | 1.901 | 2.329 | MHz | extracted |
| centre frequency, untrimmed, at the corners' own points | 20 MHz | 15.88 | 19.00 | 23.10 | MHz | extracted |
| centre frequency over temperature and supply | 2 MHz | 1.547 | | 2.389 | MHz | extracted |
| centre frequency over temperature and supply | 20 MHz | 15.47 | | 23.82 | MHz | extracted |
| centre frequency under mismatch, 5 samples at tt, trimmed | 2 MHz | 1.834 | | 1.934 | MHz | extracted |
| centre frequency under mismatch, 5 samples at tt, trimmed | 20 MHz | 18.45 | | 19.27 | MHz | extracted |
| ratio of the ranges' centre frequencies, trimmed | | 9.919 | 9.995 | 10.072 | | extracted |
| ratio of the ranges' centre frequencies, 5 mismatch samples at tt | | 9.963 | | 10.059 | | extracted |
| Q at the trim point | 2 MHz | 9.28 | 9.73 | 9.73 | | extracted |
| Q at the trim point | 20 MHz | 9.55 | 9.55 | 9.63 | | extracted |
| Q with the code held, 3.0 to 3.6 V, -40 to 85 C | 2 MHz | 8.56 | | 11.82 | | extracted |
| Q with the code held, 3.0 to 3.6 V, -40 to 85 C | 20 MHz | 8.91 | | 10.39 | | extracted |
| step response, late over early envelope, code and two above | both | | | 0.017 | | extracted |
| HD3 at 20 mV peak output | 2 MHz | -53.8 | -51.4 | -48.6 | dBc | extracted |
| HD3 at 20 mV peak output | 20 MHz | -54.6 | -52.1 | -49.2 | dBc | extracted |
| selectivity, f0 against f0/2 and 2 f0, worse range | both | 22.38 | 22.84 | 23.47 | dB | extracted |
| output common mode below VCC, trimmed | both | 0.775 | 0.829 | 0.887 | V | extracted |
| dynamic range, 1 % THD level over noise from 0.1 to 10 f0 | 2 MHz | 45.91 | 47.27 | 47.91 | dB | model |
| dynamic range, 1 % THD level over noise from 0.1 to 10 f0 | 20 MHz | 43.32 | 43.92 | 44.10 | dB | model |
| model Q against the transistors, same corner and code, worse range | both | 4.64 | 5.14 | 5.14 | % | model and extracted |
| supply power, 20 MHz range, code 63, specified load | 20 MHz | | 5.57 | | mW | extracted |
| largest npn13G2 collector-emitter voltage at 3.6 V | both | 1.186 | 1.198 | 1.210 | V | extracted |
| start-up after a 10 us supply ramp | both | 1.12 | 3.64 | 5.15 | us | extracted |
| start-up after a 1 us supply ramp | both | 5.40 | 7.40 | 8.50 | us | extracted |
| start-up after a 1 ms supply ramp, final values at 1.1 ms | both | | 0 | 0 | us | extracted |
| largest trim step of I3 | | 0.454 | 0.454 | 0.454 | % | schematic (DAC) |
| largest trim step of I3, 10 mismatch samples at tt | | 0.454 | | 0.465 | % | schematic (DAC) |
| node 2 common-mode overshoot | both | 0.06 | 0.37 | 1.87 | % | extracted |

The hd3 benches print the Q at 20 mV peak output, scaled from the gain at that level, next to the small-signal Q (extracted, same run).

| Range | tt | slow_cold | fast_hot |
|---|---|---|---|
| 2 MHz, Q at 20 mV against small-signal Q | 9.83 / 9.73 | 11.51 / 11.61 | 9.10 / 9.01 |
| 20 MHz, Q at 20 mV against small-signal Q | 9.58 / 9.55 | 10.10 / 10.28 | 9.48 / 9.42 |

## Dynamic range and the model

The dynamic range is the model's, as the specification asks. The model takes its terms from block runs at each corner and code, solves the loop in time at f0 to find the output level of 1 % THD, and takes its noise from a .noise run of the whole filter with the source resistors' share removed. Every corner meets the 40 dB of the specification. The 48 dB stretch is missed on both ranges, by 0.1 to 2.1 dB on the 2 MHz range and 3.9 to 4.7 dB on the 20 MHz range, where the source resistors' own noise is over half of the IP's.

| Figure (model bench) | Range | tt | slow_cold | fast_hot | Unit |
|---|---|---|---|---|---|
| dynamic range, 1 % THD level over noise | 2 MHz | 47.27 | 45.91 | 47.91 | dB |
| dynamic range, 1 % THD level over noise | 20 MHz | 43.92 | 43.32 | 44.10 | dB |
| output level of 1 % THD at f0 | 2 MHz | 44.8 | 35.2 | 53.3 | mV peak |
| output level of 1 % THD at f0 | 20 MHz | 44.8 | 34.9 | 53.7 | mV peak |
| own output noise, 0.1 to 10 f0 | 2 MHz | 137.0 | 126.0 | 151.6 | uV rms |
| own output noise, 0.1 to 10 f0 | 20 MHz | 201.8 | 168.3 | 237.0 | uV rms |
| source resistors' share of the output noise, removed above | 2 MHz | 39.1 | 35.1 | 44.8 | uV rms |
| source resistors' share of the output noise, removed above | 20 MHz | 116.0 | 98.9 | 137.6 | uV rms |
| HD3 at 20 mV peak output | 2 MHz | -51.5 | -48.4 | -53.9 | dBc |
| HD3 at 20 mV peak output | 20 MHz | -51.4 | -48.1 | -54.0 | dBc |
| Q, model against transistors at the trimmed code | 2 MHz | 10.00 / 9.73 | 11.97 / 11.61 | 9.27 / 9.01 | |
| Q, model against transistors at the trimmed code | 20 MHz | 10.04 / 9.55 | 10.75 / 10.28 | 9.90 / 9.42 | |
| Q0 | 2 MHz | 0.687 | 0.685 | 0.692 | |
| Q0 | 20 MHz | 0.698 | 0.698 | 0.698 | |
| loop gain L at the trimmed code | 2 MHz | 0.933 | 0.944 | 0.927 | |
| loop gain L at the trimmed code | 20 MHz | 0.932 | 0.936 | 0.931 | |
| RE/re of g1, g3 and g2 | 2 MHz | 2.6, 2.3, 2.6 | 1.6, 1.2, 1.6 | 3.6, 3.3, 3.4 | % |
| RE/re of g1, g3 and g2 | 20 MHz | 2.9, 2.6, 3.3 | 1.8, 1.5, 2.4 | 3.8, 3.6, 4.0 | % |

Beside the model_q row, rows of the project's own hold the model to the transistors at tt (agreement benches, model_check_2m and model_check_20m, in the same run). The transistors' 1 % THD level comes from transient runs of the whole filter with a tone at f0, whose level rises by 1.4 until THD passes 1 %. The noise row compares the model's integrated noise with a .noise run of the agreement bench's own. Since the model's noise is itself a transistor .noise run, that row checks the band, code, corner and source share handed to the model rather than a prediction.

| Figure (agreement bench, tt) | 2 MHz | 20 MHz | Limit |
|---|---|---|---|
| code | 34 | 29 | |
| 1 % THD level, model | 44.75 mV | 44.80 mV | |
| 1 % THD level, transient sweep | 45.71 mV | 47.96 mV | |
| model over transistors (model_thd rows) | -0.19 dB | -0.59 dB | -1 to 1 dB |
| integrated noise, model over the bench's .noise run (model_noise rows) | 0 dB | 0 dB | -1 to 1 dB |

The same comparison at slow_cold and fast_hot is outside CI and was run with `make dr` (note on the model against the transistors).

## Overload and range change

After a 300 mV peak differential burst at f0 for 20 cycles, at code 32, the output comes back within 10 uV of a run without the burst, and its common mode within 1 mV, in 7.23 (slow_cold) to 8.20 (fast_hot) envelope time constants of Q = 13 on the worse (20 MHz) range, 1.88 and 1.47 us. When RANGE is switched from 0 to 1 with the code changed, the f core's current dips to 71 to 78 % of its final value for a fraction of a microsecond, the start-up kicks stay off (their nodes under 12 mV, against the 0.3 V that the start-up gate row allows), and bias currents and output common mode settle within 1 % in 1.38 (fast_hot) to 2.49 us (slow_cold). A 0.5 mV step after the switch decays, with a late envelope at most 0.0104 of the early one. All of these are extracted figures of the same run, and the note on the overload and mode-change benches describes the benches.

## Layout

The core is drawn by layout/kq_core.py from the kit's PCells and measures 271.5 x 588.1 um (159,670 um²). The transistor rows sit above the capacitor array, each row mirrored about the vertical axis, with dummies at the row ends and round the array. Each doublet half, g2, the diode loads, the gain stage's cross-coupled quad and every I2 sink share a centroid with their reference (note on the core floor plan). signoff/kq_core.toml passes the kit's DRC decks and LVS, and the project's own rule script finds every n+ area within 20 um of a tie and no wide-metal spacing under its limit.

## Figures

doc/plots.py draws every figure below from the run folder of the sign-off run named above, and each figure names that run.

![trimmed response at the three corners](figures/response.png)

![Q against trim code](figures/q_code.png)

![held Q and centre frequency over temperature](figures/held_q_f0.png)

![output noise density](figures/noise.png)

![THD against output level](figures/thd.png)

![core layout](figures/kq_core_layout.png)
