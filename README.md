# klobiquad

klobiquad is a fully balanced, current-tunable Gm-C bandpass filter for the IF strip of a low-power radio on IHP SG13G2. It holds a loaded Q of 10 at two centre frequencies, 2 MHz and 20 MHz, selected by the RANGE pin, from 3.0 to 3.6 V and -40 to 85 C. A low-Q biquad of npn13G2 pairs sits in a shunt positive-feedback loop with an adder and a gain stage, and a 6-bit trim code sets the gain stage current and so the Q.

```
            +-------+  E/F  +------------------------+  node 1  +------------+  C/D
INP/INN --->| adder |------>| g1 --> [2C1, diodes] --+--------->| gain stage |---+--> followers --> OUTP/OUTN
            +-------+       |        ^ g3     | g2   |          +------------+   |
                ^           |        +--[C1]<-+      |                           |
                |           +------------------------+                           |
                +----------------------------------------------------------------+
     kq_bias: PTAT references for I2 (rppd, RANGE) and I3 (rsil)    kq_dac: QTRIM0..5 set I3
```

The circuit is described in doc/design.md and its datasheet is doc/datasheet.md.

## Results

The figures below come from `signoff run signoff/klobiquad.toml`, run by .ci/run in a clean clone of commit 8f18d60 with an empty HOME on 2026-12-25. The whole of .ci/run took 57 min 36 s on 8 cores (359 CPU minutes), well over the 30 minutes aimed at: the spec check took 2903 s, and its longest single runs (the model agreement benches, the mode change and the overload bench, 7 to 13 minutes each) end it with most cores idle. Every row of the specification and every row of the project's own is met, and the run ended in SIGNOFF PASS for klobiquad and for kq_core. The filter core kq_core is simulated from its extraction (Magic, capacitance only, selft=0 put back on every npn13G2) in every row, and the bias and the trim DAC stay schematic, which is why signoff writes "on the schematic". The model rows come from the model bench, whose block data are taken at each corner. Each row gives the worst value over the corners tt, slow_cold and fast_hot, their supply and temperature points and the mismatch samples. The 48 dB stretch rows of dynamic range are printed and missed. Both planted faults, a DAC weight at half size and the two capacitor arrays' nets swapped, are caught (fault check 344 s), and kq_core passes DRC, LVS and extraction at 159,670 um². signoff/pending holds three open rows of the project's own: the gain pair's headroom, the held Q's temperature slope and the range ratio's spread under mismatch, whose five CI samples meet their row while 2 of 20 samples of `make mismatch` lie over 10.1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole filter, trimmed: output at f0 over output at f0/2 and 2 f0 for equal input tones, worse range | at least 18 | 22.84 | dB | tt | 22.84 | 22.84 | met on the schematic |
| whole filter, trimmed: output at f0 over output at f0/2 and 2 f0 for equal input tones, worse range | at least 18 | 22.38 | dB | fast_hot | 22.38 | 23.468 | met on the schematic |
| centre frequency, 2 MHz range | at least 1.5, at most 2.5 | 1.5765 | MHz | slow_cold | 1.5765 | 2.3286 | met on the schematic |
| centre frequency, 20 MHz range | at least 15, at most 25 | 15.879 | MHz | slow_cold | 15.879 | 23.098 | met on the schematic |
| Q at the trim point, 2 MHz range | at least 8.5, at most 11.5 | 9.2809 |  | fast_hot | 9.2809 | 9.7266 | met on the schematic |
| Q at the trim point, 20 MHz range | at least 8.5, at most 11.5 | 9.5536 |  | tt | 9.5536 | 9.6269 | met on the schematic |
| Q with the trim code held, 2 MHz range | at least 7, at most 13 | 11.824 |  | slow_cold temp=-40 vdd=3.6 | 8.561 | 11.824 | met on the schematic |
| Q with the trim code held, 20 MHz range | at least 7, at most 13 | 8.9136 |  | slow_cold temp=85 vdd=3.0 | 8.9136 | 10.39 | met on the schematic |
| response to a step of at most 0.5 mV, late envelope over early envelope, worst of the trimmed code and the two above, 2 MHz range | at most 1 | 0.016552 |  | slow_cold | 0.0048572 | 0.016552 | met on the schematic |
| response to a step of at most 0.5 mV, late envelope over early envelope, worst of the trimmed code and the two above, 20 MHz range | at most 1 | 0.010252 |  | slow_cold | 0.0066933 | 0.010252 | met on the schematic |
| HD3 at 20 mV peak differential output at f0, 2 MHz range | at most -30 | -48.566 | dBc | slow_cold | -53.79 | -48.566 | met on the schematic |
| HD3 at 20 mV peak differential output at f0, 20 MHz range | at most -30 | -49.205 | dBc | slow_cold | -54.641 | -49.205 | met on the schematic |
| model: 1% THD level over noise from 0.1 to 10 f0, 2 MHz range | at least 40 | 45.91 | dB | slow_cold | 45.91 | 47.911 | met on the schematic |
| model: 1% THD level over noise from 0.1 to 10 f0, 20 MHz range | at least 40 | 43.319 | dB | slow_cold | 43.319 | 44.1 | met on the schematic |
| model: dynamic range, stretch, 2 MHz range | at least 48 | 45.91 | dB | slow_cold | 45.91 | 47.911 | missed on the schematic (stretch) |
| model: dynamic range, stretch, 20 MHz range | at least 48 | 43.319 | dB | slow_cold | 43.319 | 44.1 | missed on the schematic (stretch) |
| model Q against the transistors at the same corner and code, worse range | at most 10 | 5.1381 | % | tt | 4.641 | 5.1381 | met on the schematic |
| supply power, 20 MHz range, at the highest trim code, into the specified load | at most 6 | 5.5729 | mW | tt | 5.5729 | 5.5729 | met on the schematic |
| largest collector-emitter voltage of any npn13G2 in operation, at 3.6 V, against the kit's least BVCEO | at most 1.4 | 1.21 | V | slow_cold vdd=3.6 | 1.1865 | 1.21 | met on the schematic |
| from the end of a 10 us supply ramp until bias currents and output common mode stay within 1% of their values at 100 us, each of which lies within 20% of its hand value at the corner | at most 20 | 5.15 | us | slow_cold | 1.117 | 5.15 | met on the schematic |
| largest step of I3 between adjacent trim codes, as a share of I3 | at most 0.5 | 0.45444 | % | tt | 0.4544 | 0.45444 | met on the schematic |
| largest step of I3 between adjacent trim codes under mismatch | at most 0.5 | 0.46522 | % | tt sample 7 | 0.45391 | 0.46522 | met on the schematic |
| Q at the trim point under mismatch, each sample trimmed, 2 MHz range | at least 8.5, at most 11.5 | 9.316 |  | tt sample 4 | 9.316 | 9.6603 | met on the schematic |
| Q at the trim point under mismatch, each sample trimmed, 20 MHz range | at least 8.5, at most 11.5 | 9.394 |  | tt sample 5 | 9.394 | 9.6728 | met on the schematic |
| centre frequency, untrimmed, at the held-Q rows' temperatures and supplies, 2 MHz range | at least 1.5, at most 2.5 | 1.5469 | MHz | slow_cold temp=85 vdd=3.0 | 1.5469 | 2.3885 | met on the schematic |
| centre frequency, untrimmed, at the held-Q rows' temperatures and supplies, 20 MHz range | at least 15, at most 25 | 15.465 | MHz | slow_cold temp=85 vdd=3.0 | 15.465 | 23.823 | met on the schematic |
| centre frequency of the 20 MHz range over that of the 2 MHz range, both trimmed, within 1 % of 10 | at least 9.9, at most 10.1 | 9.9192 |  | fast_hot | 9.9192 | 10.072 | met on the schematic |
| node 2 common-mode loop: overshoot of its response to a common-mode current step, worse range | at most 15 | 1.8705 | % | fast_hot | 0.056284 | 1.8705 | met on the schematic |
| Q with the trim code held under mismatch, each sample trimmed at 27 C and 3.3 V, 2 MHz range | at least 7, at most 13 | 8.7769 |  | tt temp=85 vdd=3.0 sample 2 | 8.7769 | 11.004 | met on the schematic |
| Q with the trim code held under mismatch, each sample trimmed at 27 C and 3.3 V, 20 MHz range | at least 7, at most 13 | 9.014 |  | tt temp=85 vdd=3.0 sample 2 | 9.014 | 10.226 | met on the schematic |
| centre frequency under mismatch, each sample trimmed, at 27 C and 3.3 V, 2 MHz range | at least 1.5, at most 2.5 | 1.8338 | MHz | tt sample 1 | 1.8338 | 1.9341 | met on the schematic |
| centre frequency under mismatch, each sample trimmed, at 27 C and 3.3 V, 20 MHz range | at least 15, at most 25 | 18.447 | MHz | tt sample 1 | 18.447 | 19.27 | met on the schematic |
| centre frequency of the 20 MHz range over that of the 2 MHz range under mismatch, both trimmed, at 27 C and 3.3 V | at least 9.9, at most 10.1 | 10.059 |  | tt sample 1 | 9.9631 | 10.059 | met on the schematic |
| output common mode below VCC, trimmed, mean over the selectivity window, 2 MHz range, within the window of the ports table | at least 0.73, at most 1 | 0.77581 | V | fast_hot | 0.77581 | 0.88747 | met on the schematic |
| output common mode below VCC, trimmed, mean over the selectivity window, 20 MHz range, within the window of the ports table | at least 0.73, at most 1 | 0.77521 | V | fast_hot | 0.77521 | 0.88593 | met on the schematic |
| Q-path bias loop: overshoot of IB3 after a current step injected into the loop | at most 10 | 0.1981 | % | fast_hot | 0 | 0.1981 | met on the schematic |
| centre-frequency bias loop: overshoot of IB2 after a current step injected into the loop | at most 10 | 3.6736 | % | fast_hot | 2.6555 | 3.6736 | met on the schematic |
| Q-path bias loop: settling of IB3 to 2 % after the injected step | at most 5 | 0.18179 | us | fast_hot | 0.14894 | 0.18179 | met on the schematic |
| centre-frequency bias loop: settling of IB2 to 2 % after the injected step | at most 5 | 2.5659 | us | fast_hot | 2.4127 | 2.5659 | met on the schematic |
| change of IB3 after a 100 mV supply step, against a 0.25 % share of loop-gain drift over 3.0 to 3.6 V | at most 0.05 | 0.0091605 | % | slow_cold | 0.0050144 | 0.0091605 | met on the schematic |
| as the startup row, from the end of a 1 us supply ramp | at most 20 | 8.499 | us | slow_cold | 5.397 | 8.499 | met on the schematic |
| as the startup row, from the end of a 1 ms supply ramp, final values at 1.1 ms | at most 20 | 0 | us | tt | 0 | 0 | met on the schematic |
| points without an operating point, plain op of the whole filter from zero at -40, 27 and 85 C, 3.0 and 3.6 V, trim codes 0 and 63 and both ranges | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| start-up kick gate once both cores run: the kick stays off | at most 0.3 | 0.011018 | V | fast_hot | 0.0078385 | 0.011018 | met on the schematic |
| after a 300 mV peak differential burst at f0 for 20 cycles at code 32, worse range: time until the output stays within 10 uV differential and 1 mV common mode of a run without the burst, in envelope time constants of Q = 13 | at most 12 | 8.1952 |  | fast_hot | 7.2261 | 8.1952 | met on the schematic |
| RANGE switched from 0 to 1 and back, with the code moved between 35 and 31, while the filter runs: time until bias currents and output common mode stay within 1 % of their final values, worse direction | at most 20 | 2.4922 | us | slow_cold | 1.3843 | 2.4922 | met on the schematic |
| after that switch, response to a 0.5 mV step, late envelope over early envelope, worse direction | at most 1 | 0.010446 |  | fast_hot | 0.0054192 | 0.010446 | met on the schematic |
| model: output level of 1 % THD at f0 over that of a transient sweep of the whole filter at the same corner and code, 2 MHz range | at least -1, at most 1 | -0.18501 | dB | tt | -0.18501 | -0.18501 | met on the schematic |
| model: output level of 1 % THD at f0 over that of a transient sweep of the whole filter at the same corner and code, 20 MHz range | at least -1, at most 1 | -0.59156 | dB | tt | -0.59156 | -0.59156 | met on the schematic |
| model: integrated output noise over that of a whole-filter .noise run of the agreement bench, 2 MHz range | at least -1, at most 1 | 0 | dB | tt | 0 | 0 | met on the schematic |
| model: integrated output noise over that of a whole-filter .noise run of the agreement bench, 20 MHz range | at least -1, at most 1 | 0 | dB | tt | 0 | 0 | met on the schematic |

The trim code and the range are static pins, so the IP has no clocked logic, and no logic bench, flow or logic fault applies.

## Ports

| Pin | Direction | Function |
|---|---|---|
| VCC, GND | supply | 3.0 to 3.6 V |
| INP, INN | input | differential, DC coupled with no differential DC level, common mode VCC - 1.25 V to VCC - 0.70 V, from 1 kohm per side |
| OUTP, OUTN | output | differential, common mode VCC - 1.0 V to VCC - 0.73 V, into 20 kohm differential and 1 pF per side |
| RANGE | input | 0 for 2 MHz, 1 for 20 MHz, CMOS levels to VCC |
| QTRIM0 to QTRIM5 | input | Q trim code, binary, QTRIM0 the least significant bit |

The trim code is found once per part and range at 27 C and 3.3 V and then held.

## Use

Two commands do all the set-up on a fresh machine with the tools below:

    make demo     # the trimmed filter at tt on both ranges: f0, Q and selectivity
    bash .ci/run  # installs the packages it uses, then runs the tests: make check

`make check` is the test command. It builds the sizing tables, draws the core (`make layout`), runs the pytest tests, runs the project's own LU.b and wide-metal spacing script on the core (`make rules`), extracts the core (`make extract`), runs `signoff run` whole on each configuration in signoff/ (klobiquad.toml for every row of the specification, kq_core.toml for DRC, LVS and extraction of the drawn core) and prints signoff/pending. Other targets are `make tables`, `make test`, `make model` (the model's figures at tt: dynamic range, Q against the transistors, 1 % THD level, noise and the loop's terms), `make dr` (the model against transient THD sweeps and .noise runs of the whole filter at tt, slow_cold and fast_hot), `make crossings` (each block's shortest bench at the five crossings of process, passives, temperature and supply, with two rows of its own on the held Q at ss MOS with best-case passives, 85 C and 3.0 V), `make mismatch` (the AC benches of both ranges with 20 mismatch samples at tt, slow_cold and fast_hot, summarised in build/mismatch/summary.md), `make opsweep` (a plain operating point of the whole filter from zero at 72 points of corner, temperature, supply, code and range) and `make plots` (the datasheet's figures from the run folder of a whole sign-off run).

## Tools

The project needs ngspice, the IHP SG13G2 PDK under $PDK_ROOT, Magic and Netgen (through signoff), Python 3 with numpy, scipy, matplotlib, pytest and klayout, the EDA Python in $PYTHON_EXE with klayout.db and gdstk for the layout, and the sign-off command `signoff`. signoff is the project's sign-off: it runs every bench at the typical, slow and fast corners and under mismatch, holds each figure to the specification, and checks the drawn core's DRC, LVS and extraction. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, the one list of what is not met or not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | the SPICE subcircuits, one block a file |
| layout | the core's drawing script, the extraction step and the project's own rule script |
| benches | ngspice decks and the command benches that trim and measure the whole filter |
| measure | measurement code (AC resonance and trim search, envelope, spectrum, noise, DAC step, start-up, netlist walk) |
| model | the model of errors and noise: block data, the linear loop, the time solve of the large-signal loop, and its figures |
| tables | the ngspice decks and script of the sizing tables |
| signoff | configuration, locked limits and the pending list |
| tests | pytest tests, test cases and the planted faults |
| doc | design, datasheet, design review and notes on failures met |
