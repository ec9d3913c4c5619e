# Overload and mode-change benches

Both benches are plain decks with a measurement script run after the deck, and both hold the trim code instead of searching for it. Code 32 (overload) and codes 35 and 31 (mode change) lie inside the band of 24 to 40 where the trimmed codes fall. Codes 35 and 31 are the trimmed codes of the 2 MHz and 20 MHz ranges at tt.

## Overload

benches/overload.sp finds f0 of each range from an AC run, then runs two transients of the same deck with the same options and a fixed maximum step of a fiftieth of a period: one with a 300 mV peak differential burst of 20 cycles at f0 through the 1 kohm sources, and one without it. measure/overload.py subtracts the quiet run from the burst run and prints recover_taus, the time from the burst's end until the difference stays within 10 uV differential and 1 mV of common mode, in envelope time constants of Q = 13 (2 Q/omega0 at the measured f0). The worse range is judged against 12. The script fails when the output is still outside either band at the end of the run (16 time constants after the burst), when the burst moved the output by less than 1 mV, and on any missing or garbled file.

In a plain run at tt the difference kept falling exponentially to under 1e-9 V by the end of the run, so the comparison resolves far below the 10 uV band.

## Mode change

benches/mode_change.sp starts on the 2 MHz range at code 35, then at 2 us moves RANGE to 1 and the code to 31 through the 1 kohm pins with 5 ns edges, which flips the four upper bits. A second run starts on the 20 MHz range at code 31 and goes the other way. A 0.5 mV differential step follows at 27 us. measure/mode_change.py prints settle_us, the time after the switch until IB3 and IB2 (from the q and f core sense nodes, as the start-up bench reads them) and the output common mode stay within 1 % of their values just before the step, and envelope_ratio, the step response judged as in the step benches. It refuses a run in which any of these values lies more than 20 % from its hand value at the corner, so a dead core fails. It also prints how far the f core's current fell after the switch and the peak of the start-up node.

## Results

Schematic, `signoff sim signoff/klobiquad.toml BENCH --samples 0 -j 2` on the cells of commit 0f25feb, working tree of 2026-12-24.

| Corner | overload, 20 MHz | overload, 2 MHz | mode change settle, up | down | envelope ratio, worse | f core current after RANGE 0 to 1, lowest | start-up node, peak |
|---|---|---|---|---|---|---|---|
| tt | 5.95 tau (1.31 us) | 5.25 tau (11.0 us) | 0.89 us | 0.17 us | 0.0037 | 23 % | 35 mV |
| slow_cold | 5.59 tau (1.48 us) | 4.78 tau (12.1 us) | 1.27 us | 0.18 us | 0.0031 | 13 % | 91 mV |
| fast_hot | 6.47 tau (1.16 us) | 5.87 tau (10.0 us) | 0.72 us | 0.16 us | 0.0074 | 32 % | 26 mV |

In every case the slowest signal after the switch was IB2. Both benches were run again on the working tree later the same day, with the change of the core under way (cells as saved at 03:46 UTC). The overload bench gave 6.49, 6.22 and 6.95 tau on the 20 MHz range (the worse one) at tt, slow_cold and fast_hot. The mode-change bench gave 0.86, 1.22 and 0.70 us, envelope ratios of at most 0.0049, and the f core's current falling to 23, 13 and 32 %.

## Range switch and the start-up

Moving RANGE from 0 to 1 joins the nine switched IB2 cell gates, parked at VCC, to the f core's gate line. The f core's current falls to 13 to 32 % of its final value and stays under half of it for 0.1 to 0.6 us, the longest at slow_cold. The start-up node rises to at most 91 mV, under the 0.3 V that the bias_start_off row allows once both cores run, so the start-up does not fire and the q core's current stays within 0.01 %. The f core recovers by itself, and IB2 is within 1 % after at most 1.3 us. Parking the switched gates at a replica of the gate voltage, which should remove the dip, was not tried.

## Failures met

- `meas ac f0 max_at vm(outp,outn)` fails in a control block, and the transient after it then stopped with "TSTOP is invalid". The magnitude is taken into a vector first (`let gain = mag(v(outp) - v(outn))`).
- A control-block `if $name eq up` was false for equal strings, because `if` evaluates an expression and reads `up` as a vector. The loops now run over numbers and set the file names inside.
- `set name = 20m` stores the number 0.02, so the overload deck wrote overload_0.02.info and the script found no file and printed no figure. The names are quoted (`set name = "20m"`).
- During the burst at slow_cold, ngspice prints r3_cmc warnings that the gain stage's rsil loads exceed jmax and vmax. The kit's rsil card sets neither, so the model's defaults apply. No warning appears at tt or fast_hot, in the quiet runs, or with the changed core of the later working tree.
