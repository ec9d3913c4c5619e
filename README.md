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

The figures below come from `signoff run signoff/klobiquad.toml`, run by .ci/run in a clean clone of commit 4476d05 with an empty HOME. The whole of .ci/run took 23 min 53 s on 8 cores, of which the spec check took 1065 s and the fault check 285 s. The filter core kq_core is simulated from its extraction (Magic, capacitance only, selft=0 put back on every npn13G2) in every row, and the bias and the trim DAC stay schematic, which is why signoff writes "on the schematic". The model rows (dynamic range and model Q) come from the model bench, whose block data are taken at each corner, and the rows that hold the model's 1 % THD level and noise to the transistors are the project's own, at tt. Each row gives the worst value over the corners tt, slow_cold and fast_hot, their supply and temperature points and the mismatch samples. The four mismatch rows of Q are missed, as they have been since the loop was linearised, and stand in signoff/pending with their cause. The 48 dB stretch rows of dynamic range are printed and missed. Both planted faults, a DAC weight at half size and the two capacitor arrays' nets swapped, are caught: under the first dac_step reads 5.30 %, and under the second Q0 falls by half and dr_20m reads 36.1 to 37.6 dB over the three corners. The drawn core's own configuration, signoff/kq_core.toml, passes DRC, LVS and extraction (area 146,846 um²) in the same run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole filter, trimmed: output at f0 over output at f0/2 and 2 f0 for equal input tones, worse range | at least 18 | 22.673 | dB | tt | 22.673 | 22.673 | met on the schematic |
| whole filter, trimmed: output at f0 over output at f0/2 and 2 f0 for equal input tones, worse range | at least 18 | 22.387 | dB | fast_hot | 22.387 | 23.994 | met on the schematic |
| centre frequency, 2 MHz range | at least 1.5, at most 2.5 | 1.5939 | MHz | slow_cold | 1.5939 | 2.354 | met on the schematic |
| centre frequency, 20 MHz range | at least 15, at most 25 | 16.055 | MHz | slow_cold | 16.055 | 23.426 | met on the schematic |
| Q at the trim point, 2 MHz range | at least 8.5, at most 11.5 | 9.3309 |  | tt | 9.3309 | 9.6557 | met on the schematic |
| Q at the trim point, 20 MHz range | at least 8.5, at most 11.5 | 9.3906 |  | tt | 9.3906 | 9.6429 | met on the schematic |
| Q with the trim code held, 2 MHz range | at least 7, at most 13 | 12.651 |  | slow_cold temp=-40 vdd=3.6 | 8.2474 | 12.651 | met on the schematic |
| Q with the trim code held, 20 MHz range | at least 7, at most 13 | 8.629 |  | slow_cold temp=85 vdd=3.0 | 8.629 | 10.993 | met on the schematic |
| response to a step of at most 0.5 mV, late envelope over early envelope, worst of the trimmed code and the two above, 2 MHz range | at most 1 | 0.021312 |  | slow_cold | 0.0045893 | 0.021312 | met on the schematic |
| response to a step of at most 0.5 mV, late envelope over early envelope, worst of the trimmed code and the two above, 20 MHz range | at most 1 | 0.012935 |  | slow_cold | 0.0052008 | 0.012935 | met on the schematic |
| HD3 at 20 mV peak differential output at f0, 2 MHz range | at most -30 | -48.69 | dBc | slow_cold | -53.834 | -48.69 | met on the schematic |
| HD3 at 20 mV peak differential output at f0, 20 MHz range | at most -30 | -49.007 | dBc | slow_cold | -54.583 | -49.007 | met on the schematic |
| model: 1% THD level over noise from 0.1 to 10 f0, 2 MHz range | at least 40 | 45.568 | dB | slow_cold | 45.568 | 47.889 | met on the schematic |
| model: 1% THD level over noise from 0.1 to 10 f0, 20 MHz range | at least 40 | 43.02 | dB | slow_cold | 43.02 | 44.117 | met on the schematic |
| model: dynamic range, stretch, 2 MHz range | at least 48 | 45.568 | dB | slow_cold | 45.568 | 47.889 | missed on the schematic (stretch) |
| model: dynamic range, stretch, 20 MHz range | at least 48 | 43.02 | dB | slow_cold | 43.02 | 44.117 | missed on the schematic (stretch) |
| model Q against the transistors at the same corner and code, worse range | at most 10 | 3.8237 | % | slow_cold | 3.1603 | 3.8237 | met on the schematic |
| supply power, 20 MHz range, trimmed, into the specified load | at most 6 | 5.5399 | mW | tt | 5.5399 | 5.5399 | met on the schematic |
| largest collector-emitter voltage of any npn13G2 in operation, at 3.6 V, against the kit's least BVCEO | at most 1.4 | 1.2099 | V | slow_cold vdd=3.6 | 1.1862 | 1.2099 | met on the schematic |
| from the end of a 10 us supply ramp until bias currents and output common mode stay within 1% of their values at 100 us, each of which lies within 20% of its hand value at the corner | at most 20 | 0 | us | tt | 0 | 0 | met on the schematic |
| largest step of I3 between adjacent trim codes, as a share of I3 | at most 0.5 | 0.39679 | % | slow_cold | 0.39671 | 0.39679 | met on the schematic |
| largest step of I3 between adjacent trim codes under mismatch | at most 0.5 | 0.41004 | % | tt sample 10 | 0.39897 | 0.41004 | met on the schematic |
| Q at the trim point under mismatch, each sample trimmed, 2 MHz range | at least 8.5, at most 11.5 | 5.1851 |  | tt sample 2 | 5.1851 | 9.6288 | missed on the schematic |
| Q at the trim point under mismatch, each sample trimmed, 20 MHz range | at least 8.5, at most 11.5 | 6.0457 |  | tt sample 2 | 6.0457 | 11.139 | missed on the schematic |
| centre frequency, untrimmed, at the held-Q rows' temperatures and supplies, 2 MHz range | at least 1.5, at most 2.5 | 1.5481 | MHz | slow_cold temp=85 vdd=3.0 | 1.5481 | 2.4265 | met on the schematic |
| centre frequency, untrimmed, at the held-Q rows' temperatures and supplies, 20 MHz range | at least 15, at most 25 | 15.515 | MHz | slow_cold temp=85 vdd=3.0 | 15.515 | 24.22 | met on the schematic |
| centre frequency of the 20 MHz range over that of the 2 MHz range, both trimmed, within 1 % of 10 | at least 9.9, at most 10.1 | 10.073 |  | slow_cold | 9.9513 | 10.073 | met on the schematic |
| node 2 common-mode loop: overshoot of its response to a common-mode current step, worse range | at most 15 | 4.3233 | % | fast_hot | 0.82467 | 4.3233 | met on the schematic |
| Q with the trim code held under mismatch, each sample trimmed at 27 C and 3.3 V, 2 MHz range | at least 7, at most 13 | 4.9373 |  | tt temp=85 vdd=3.0 sample 2 | 4.9373 | 10.861 | missed on the schematic |
| Q with the trim code held under mismatch, each sample trimmed at 27 C and 3.3 V, 20 MHz range | at least 7, at most 13 | 5.8217 |  | tt temp=85 vdd=3.0 sample 2 | 5.8217 | 12.018 | missed on the schematic |
| Q-path bias loop: overshoot of IB3 after a current step injected into the loop | at most 10 | 0.0004 | % | tt | 0.0003 | 0.0004 | met on the schematic |
| centre-frequency bias loop: overshoot of IB2 after a current step injected into the loop | at most 10 | 0.0002 | % | tt | 0 | 0.0002 | met on the schematic |
| Q-path bias loop: settling of IB3 to 2 % after the injected step | at most 5 | 0.25948 | us | fast_hot | 0.23029 | 0.25948 | met on the schematic |
| centre-frequency bias loop: settling of IB2 to 2 % after the injected step | at most 5 | 0.60908 | us | slow_cold | 0.57482 | 0.60908 | met on the schematic |
| change of IB3 after a 100 mV supply step, against a 0.25 % share of loop-gain drift over 3.0 to 3.6 V | at most 0.05 | 0.00024662 | % | slow_cold | 0.0001779 | 0.00024662 | met on the schematic |
| start-up kick gate once both cores run: the kick stays off | at most 0.3 | 0.014736 | V | fast_hot | 0.013418 | 0.014736 | met on the schematic |
| after a 300 mV peak differential burst at f0 for 20 cycles at code 32, worse range: time until the output stays within 10 uV differential and 1 mV common mode of a run without the burst, in envelope time constants of Q = 13 | at most 12 | 6.9799 |  | fast_hot | 6.1295 | 6.9799 | met on the schematic |
| RANGE switched from 0 to 1 and back, with the code moved between 35 and 31, while the filter runs: time until bias currents and output common mode stay within 1 % of their final values, worse direction | at most 20 | 1.397 | us | slow_cold | 0.74932 | 1.397 | met on the schematic |
| after that switch, response to a 0.5 mV step, late envelope over early envelope, worse direction | at most 1 | 0.0042563 |  | fast_hot | 0.0022877 | 0.0042563 | met on the schematic |
| model: output level of 1 % THD at f0 over that of a transient sweep of the whole filter at the same corner and code, 2 MHz range | at least -1, at most 1 | -0.18373 | dB | tt | -0.18373 | -0.18373 | met on the schematic |
| model: output level of 1 % THD at f0 over that of a transient sweep of the whole filter at the same corner and code, 20 MHz range | at least -1, at most 1 | -0.49266 | dB | tt | -0.49266 | -0.49266 | met on the schematic |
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
