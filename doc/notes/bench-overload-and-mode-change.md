# Overload and mode-change benches

Both benches are command benches on the same deck and operating-point fallbacks as the AC and step benches (benches/filterbench.py), and both hold the trim code instead of searching for it. Code 32 (overload) and codes 35 and 31 (mode change) lie inside the band of 24 to 45 where the trimmed codes fall at the corners and crossings. Codes 35 and 31 are the trimmed codes of the 2 MHz and 20 MHz ranges at tt. They were plain decks at first, whose AC run and transients took ngspice's own operating point, which it does not find at -40 C and 3.0 V, so neither ran at slow_cold.

## Overload

benches/overload.py finds f0 of each range from an AC run, then runs two transients with the same options and a fixed maximum step of a fiftieth of a period: one with a 300 mV peak differential burst of 20 cycles at f0 through the 1 kohm sources, and one without it. The burst is a tone starting at 1 us in series with the same tone inverted starting 20 periods later, so the two cancel after the burst. measure/overload.py subtracts the quiet run from the burst run and prints recover_taus, the time from the burst's end until the difference stays within 10 uV differential and 1 mV of common mode, in envelope time constants of Q = 13 (2 Q/omega0 at the measured f0). The worse range is judged against 12. The script fails when the output is still outside either band at the end of the run (16 time constants after the burst), when the burst moved the output by less than 1 mV, and on any missing or garbled file.

In a run of the plain deck at tt the difference kept falling exponentially to under 1e-9 V by the end of the run, so the comparison resolves far below the 10 uV band.

## Mode change

benches/mode_change.py starts on the 2 MHz range at code 35, then at 2 us moves RANGE to 1 and the code to 31 through the 1 kohm pins with 5 ns edges, which flips the four upper bits. A second run starts on the 20 MHz range at code 31 and goes the other way. Each run starts from the operating point of the state before the switch, and f0 is that of the state after it. A 0.5 mV differential step follows at 27 us. measure/mode_change.py prints settle_us, the time after the switch until IB3 and IB2 (from the q and f core sense nodes, as the start-up bench reads them) and the output common mode stay within 1 % of their values just before the step, and envelope_ratio, the step response judged as in the step benches. It refuses a run in which any of these values lies more than 20 % from its hand value at the corner, so a dead core fails. It also prints how far the f core's current fell after the switch and the peak of the start-up node.

## Results

Extracted core with the schematic bias and DAC, working tree of 2026-12-24 on commit b570998 (the commit that turned the decks into command benches holds the same benches), `signoff sim signoff/klobiquad.toml overload mode_change --samples 0 -j 2`, one corner a run. The clean-clone run of commit 08804d6 gave the same figures. At slow_cold every analysis took its operating point from the sweep of temperature (note on bias convergence).

| Corner | overload, 20 MHz | overload, 2 MHz | mode change settle, up | down | envelope ratio, worse | f core current after RANGE 0 to 1, lowest | start-up node, peak |
|---|---|---|---|---|---|---|---|
| tt | 6.49 tau (1.40 us) | 5.38 tau (11.6 us) | 0.93 us | 0.17 us | 0.0027 | 22 % | 37 mV |
| slow_cold | 6.13 tau (1.58 us) | 4.90 tau (12.7 us) | 1.40 us | 0.18 us | 0.0023 | 12 % | 115 mV |
| fast_hot | 6.98 tau (1.23 us) | 6.12 tau (10.8 us) | 0.75 us | 0.17 us | 0.0043 | 30 % | 27 mV |

In every case the slowest signal after the switch was IB2. At tt the plain decks, run on the same cells, gave 6.487 tau, 0.934 us and an envelope ratio of 0.0026. The command bench takes f0 from the fitted peak of the AC run rather than from the highest point of its grid (19.2085 against 19.2245 MHz on the 20 MHz range at tt), which moves the step's windows and with them the envelope ratio by 4 %, and the recovery by under 0.1 %.

The first cut's core (commit 0f25feb, schematic) gave 5.95, 5.59 and 6.47 tau on the 20 MHz range and settled in 0.89, 1.27 and 0.72 us at tt, slow_cold and fast_hot.

## Range switch and the start-up

Moving RANGE from 0 to 1 joins the nine switched IB2 cell gates, parked at VCC, to the f core's gate line. The f core's current falls to 12 to 30 % of its final value and stays under half of it for a fraction of a microsecond, the longest at slow_cold. The start-up node rises to at most 115 mV, under the 0.3 V that the bias_start_off row allows once both cores run, so the start-up does not fire. In the runs of the first cut the q core's current stayed within 0.01 %. The f core recovers by itself, and IB2 is within 1 % after at most 1.4 us. Parking the switched gates at a replica of the gate voltage, which should remove the dip, was not tried.

## Failures met

The first three were met in the plain decks, which are gone.

- `meas ac f0 max_at vm(outp,outn)` fails in a control block, and the transient after it then stopped with "TSTOP is invalid". The magnitude is taken into a vector first (`let gain = mag(v(outp) - v(outn))`).
- A control-block `if $name eq up` was false for equal strings, because `if` evaluates an expression and reads `up` as a vector. The loops now run over numbers and set the file names inside.
- `set name = 20m` stores the number 0.02, so the overload deck wrote overload_0.02.info and the script found no file and printed no figure. The names are quoted (`set name = "20m"`).
- During the burst at slow_cold, ngspice prints r3_cmc warnings that the gain stage's rsil loads exceed jmax and vmax. The kit's rsil card sets neither, so the model's defaults apply. No warning appears at tt or fast_hot, in the quiet runs, or with the changed core of the later working tree.
