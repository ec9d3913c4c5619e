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

The figures below come from `signoff run signoff/klobiquad.toml`, run by .ci/run in a clean clone of commit 8a956df with an empty HOME on 2026-12-25. The spec check took 3466 s on 8 cores, because the split bias (seven against 128 npn13G2 a core) makes every run of the whole filter several times slower, and some mismatch samples fall back to the slower starts of the benches. The run ended in SIGNOFF FAIL: the project's own row op_from_zero missed one point (tt, -40 C, 3.0 V, code 63, 20 MHz range), which was not on the pending list, and it has been put there since. The other misses (the start-up rows from 1 us and 1 ms ramps and the range ratio under mismatch) stand in signoff/pending. The filter core kq_core is simulated from its extraction (Magic, capacitance only, selft=0 put back on every npn13G2) in every row, and the bias and the trim DAC stay schematic, which is why signoff writes "on the schematic". The model rows come from the model bench, whose block data are taken at each corner. Each row gives the worst value over the corners tt, slow_cold and fast_hot, their supply and temperature points and the mismatch samples. The four mismatch rows of Q are met: Q at the trim point lies within 9.34 to 9.66 (2 MHz) and 9.37 to 9.53 (20 MHz) over the five samples, and with the code held within 8.62 to 10.78 and 8.87 to 9.87. The 48 dB stretch rows of dynamic range are printed and missed. Both planted faults, a DAC weight at half size and the two capacitor arrays' nets swapped, are caught (fault check 305 s). Because the klobiquad sign-off failed, make check stopped before signoff/kq_core.toml in that run; kq_core's DRC, LVS and extraction passed (SIGNOFF PASS, 159,590 um²) when run alone on the same layout. The whole of .ci/run took 63 min 45 s, over the 30 minutes aimed at.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole filter, trimmed: output at f0 over output at f0/2 and 2 f0 for equal input tones, worse range | at least 18 | 22.782 | dB | tt | 22.782 | 22.782 | met on the schematic |
| whole filter, trimmed: output at f0 over output at f0/2 and 2 f0 for equal input tones, worse range | at least 18 | 22.647 | dB | fast_hot | 22.647 | 23.409 | met on the schematic |
| centre frequency, 2 MHz range | at least 1.5, at most 2.5 | 1.5773 | MHz | slow_cold | 1.5773 | 2.3302 | met on the schematic |
| centre frequency, 20 MHz range | at least 15, at most 25 | 15.896 | MHz | slow_cold | 15.896 | 23.128 | met on the schematic |
| Q at the trim point, 2 MHz range | at least 8.5, at most 11.5 | 9.6327 |  | slow_cold | 9.6327 | 9.7074 | met on the schematic |
| Q at the trim point, 20 MHz range | at least 8.5, at most 11.5 | 9.4859 |  | tt | 9.4859 | 9.5681 | met on the schematic |
| Q with the trim code held, 2 MHz range | at least 7, at most 13 | 11.771 |  | slow_cold temp=-40 vdd=3.6 | 8.5366 | 11.771 | met on the schematic |
| Q with the trim code held, 20 MHz range | at least 7, at most 13 | 8.8622 |  | slow_cold temp=85 vdd=3.0 | 8.8622 | 10.317 | met on the schematic |
| response to a step of at most 0.5 mV, late envelope over early envelope, worst of the trimmed code and the two above, 2 MHz range | at most 1 | 0.016252 |  | slow_cold | 0.0061927 | 0.016252 | met on the schematic |
| response to a step of at most 0.5 mV, late envelope over early envelope, worst of the trimmed code and the two above, 20 MHz range | at most 1 | 0.0099229 |  | slow_cold | 0.0064113 | 0.0099229 | met on the schematic |
| HD3 at 20 mV peak differential output at f0, 2 MHz range | at most -30 | -48.697 | dBc | slow_cold | -53.972 | -48.697 | met on the schematic |
| HD3 at 20 mV peak differential output at f0, 20 MHz range | at most -30 | -49.307 | dBc | slow_cold | -54.717 | -49.307 | met on the schematic |
| model: 1% THD level over noise from 0.1 to 10 f0, 2 MHz range | at least 40 | 45.928 | dB | slow_cold | 45.928 | 47.73 | met on the schematic |
| model: 1% THD level over noise from 0.1 to 10 f0, 20 MHz range | at least 40 | 43.343 | dB | slow_cold | 43.343 | 44.127 | met on the schematic |
| model: dynamic range, stretch, 2 MHz range | at least 48 | 45.928 | dB | slow_cold | 45.928 | 47.73 | missed on the schematic (stretch) |
| model: dynamic range, stretch, 20 MHz range | at least 48 | 43.343 | dB | slow_cold | 43.343 | 44.127 | missed on the schematic (stretch) |
| model Q against the transistors at the same corner and code, worse range | at most 10 | 5.925 | % | fast_hot | 5.3342 | 5.925 | met on the schematic |
| supply power, 20 MHz range, at the highest trim code, into the specified load | at most 6 | 5.5656 | mW | tt | 5.5656 | 5.5656 | met on the schematic |
| largest collector-emitter voltage of any npn13G2 in operation, at 3.6 V, against the kit's least BVCEO | at most 1.4 | 1.21 | V | slow_cold vdd=3.6 | 1.1865 | 1.21 | met on the schematic |
| from the end of a 10 us supply ramp until bias currents and output common mode stay within 1% of their values at 100 us, each of which lies within 20% of its hand value at the corner | at most 20 | 3.567 | us | slow_cold | 0.075 | 3.567 | met on the schematic |
| largest step of I3 between adjacent trim codes, as a share of I3 | at most 0.5 | 0.45456 | % | slow_cold | 0.4544 | 0.45456 | met on the schematic |
| largest step of I3 between adjacent trim codes under mismatch | at most 0.5 | 0.46646 | % | tt sample 9 | 0.45361 | 0.46646 | met on the schematic |
| Q at the trim point under mismatch, each sample trimmed, 2 MHz range | at least 8.5, at most 11.5 | 9.3445 |  | tt sample 2 | 9.3445 | 9.6636 | met on the schematic |
| Q at the trim point under mismatch, each sample trimmed, 20 MHz range | at least 8.5, at most 11.5 | 9.3686 |  | tt sample 2 | 9.3686 | 9.5336 | met on the schematic |
| centre frequency, untrimmed, at the held-Q rows' temperatures and supplies, 2 MHz range | at least 1.5, at most 2.5 | 1.5477 | MHz | slow_cold temp=85 vdd=3.0 | 1.5477 | 2.3903 | met on the schematic |
| centre frequency, untrimmed, at the held-Q rows' temperatures and supplies, 20 MHz range | at least 15, at most 25 | 15.481 | MHz | slow_cold temp=85 vdd=3.0 | 15.481 | 23.855 | met on the schematic |
| centre frequency of the 20 MHz range over that of the 2 MHz range, both trimmed, within 1 % of 10 | at least 9.9, at most 10.1 | 10.078 |  | slow_cold | 9.9252 | 10.078 | met on the schematic |
| node 2 common-mode loop: overshoot of its response to a common-mode current step, worse range | at most 15 | 3.1755 | % | fast_hot | 0.044964 | 3.1755 | met on the schematic |
| Q with the trim code held under mismatch, each sample trimmed at 27 C and 3.3 V, 2 MHz range | at least 7, at most 13 | 8.6237 |  | tt temp=85 vdd=3.0 sample 2 | 8.6237 | 10.778 | met on the schematic |
| Q with the trim code held under mismatch, each sample trimmed at 27 C and 3.3 V, 20 MHz range | at least 7, at most 13 | 8.874 |  | tt temp=85 vdd=3.0 sample 2 | 8.874 | 9.8703 | met on the schematic |
| centre frequency under mismatch, each sample trimmed, at 27 C and 3.3 V, 2 MHz range | at least 1.5, at most 2.5 | 1.8538 | MHz | tt sample 5 | 1.8538 | 1.9407 | met on the schematic |
| centre frequency under mismatch, each sample trimmed, at 27 C and 3.3 V, 20 MHz range | at least 15, at most 25 | 18.802 | MHz | tt sample 4 | 18.802 | 19.165 | met on the schematic |
| centre frequency of the 20 MHz range over that of the 2 MHz range under mismatch, both trimmed, at 27 C and 3.3 V | at least 9.9, at most 10.1 | 10.147 |  | tt sample 5 | 9.8749 | 10.147 | missed on the schematic |
| output common mode below VCC, trimmed, mean over the selectivity window, 2 MHz range, within the window of the ports table | at least 0.73, at most 1 | 0.77612 | V | fast_hot | 0.77612 | 0.88747 | met on the schematic |
| output common mode below VCC, trimmed, mean over the selectivity window, 20 MHz range, within the window of the ports table | at least 0.73, at most 1 | 0.77521 | V | fast_hot | 0.77521 | 0.88593 | met on the schematic |
| Q-path bias loop: overshoot of IB3 after a current step injected into the loop | at most 10 | 0.1976 | % | fast_hot | 0 | 0.1976 | met on the schematic |
| centre-frequency bias loop: overshoot of IB2 after a current step injected into the loop | at most 10 | 3.6703 | % | fast_hot | 2.6531 | 3.6703 | met on the schematic |
| Q-path bias loop: settling of IB3 to 2 % after the injected step | at most 5 | 0.18205 | us | fast_hot | 0.14921 | 0.18205 | met on the schematic |
| centre-frequency bias loop: settling of IB2 to 2 % after the injected step | at most 5 | 2.5663 | us | fast_hot | 2.4133 | 2.5663 | met on the schematic |
| change of IB3 after a 100 mV supply step, against a 0.25 % share of loop-gain drift over 3.0 to 3.6 V | at most 0.05 | 0.0091605 | % | slow_cold | 0.005045 | 0.0091605 | met on the schematic |
| as the startup row, from the end of a 1 us supply ramp | at most 20 |  | us |  |  |  | not measured |
| as the startup row, from the end of a 1 ms supply ramp, final values at 1.1 ms | at most 20 |  | us |  |  |  | not measured |
| points without an operating point, plain op of the whole filter from zero at -40, 27 and 85 C, 3.0 and 3.6 V, trim codes 0 and 63 and both ranges | at least 0, at most 0 |  |  |  |  |  | not measured |
| start-up kick gate once both cores run: the kick stays off | at most 0.3 | 0.008064 | V | fast_hot | 0.006816 | 0.008064 | met on the schematic |
| after a 300 mV peak differential burst at f0 for 20 cycles at code 32, worse range: time until the output stays within 10 uV differential and 1 mV common mode of a run without the burst, in envelope time constants of Q = 13 | at most 12 | 8.0773 |  | fast_hot | 7.2204 | 8.0773 | met on the schematic |
| RANGE switched from 0 to 1 and back, with the code moved between 35 and 31, while the filter runs: time until bias currents and output common mode stay within 1 % of their final values, worse direction | at most 20 | 2.4914 | us | slow_cold | 1.3846 | 2.4914 | met on the schematic |
| after that switch, response to a 0.5 mV step, late envelope over early envelope, worse direction | at most 1 | 0.010218 |  | fast_hot | 0.0052299 | 0.010218 | met on the schematic |
| model: output level of 1 % THD at f0 over that of a transient sweep of the whole filter at the same corner and code, 2 MHz range | at least -1, at most 1 | -0.22986 | dB | tt | -0.22986 | -0.22986 | met on the schematic |
| model: output level of 1 % THD at f0 over that of a transient sweep of the whole filter at the same corner and code, 20 MHz range | at least -1, at most 1 | -0.62886 | dB | tt | -0.62886 | -0.62886 | met on the schematic |
| model: integrated output noise over that of a whole-filter .noise run of the agreement bench, 2 MHz range | at least -1, at most 1 | 0 | dB | tt | 0 | 0 | met on the schematic |
| model: integrated output noise over that of a whole-filter .noise run of the agreement bench, 20 MHz range | at least -1, at most 1 | 0 | dB | tt | 0 | 0 | met on the schematic |

The trim code and the range are static pins, so the IP has no clocked logic, and no logic bench, flow or logic fault applies.

## Ports

| Pin | Direction | Function |
|---|---|---|
| VCC, GND | supply | 3.0 to 3.6 V |
| INP, INN | input | differential, DC coupled, common mode VCC - 1.25 V to VCC - 0.70 V, from 1 kohm per side |
| OUTP, OUTN | output | differential, common mode VCC - 1.0 V to VCC - 0.73 V, into 20 kohm differential and 1 pF per side |
| RANGE | input | 0 for 2 MHz, 1 for 20 MHz, CMOS levels to VCC |
| QTRIM0 to QTRIM5 | input | Q trim code, binary, QTRIM0 the least significant bit |

The trim code is found once per part and range at 27 C and 3.3 V and then held.

## Use

Two commands do all the set-up on a fresh machine with the tools below:

    make demo     # the trimmed filter at tt on both ranges: f0, Q and selectivity
    bash .ci/run  # installs the packages it uses, then runs the tests: make check

`make check` is the test command. It builds the sizing tables, draws the core (`make layout`), runs the pytest tests, runs the project's own LU.b and wide-metal spacing script on the core (`make rules`), extracts the core (`make extract`), runs `signoff run` whole on each configuration in signoff/ (klobiquad.toml for every row of the specification, kq_core.toml for DRC, LVS and extraction of the drawn core) and prints signoff/pending. Other targets are `make tables`, `make test`, `make model` (the model's figures at tt: dynamic range, Q against the transistors, 1 % THD level, noise and the loop's terms), `make dr` (the model against transient THD sweeps and .noise runs of the whole filter at tt, slow_cold and fast_hot), `make crossings` (each block's shortest bench at the five crossings of process, passives, temperature and supply), `make mismatch` (the AC benches of both ranges with 20 mismatch samples at tt, slow_cold and fast_hot, summarised in build/mismatch/summary.md), `make opsweep` (a plain operating point of the whole filter from zero at 72 points of corner, temperature, supply, code and range) and `make plots` (the datasheet's figures from the run folder of a whole sign-off run).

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
