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

Every figure below comes from the schematic (no layout is drawn yet). They were made by `signoff run signoff/klobiquad.toml` on commit 88fd79d, whose spec/table.md this is. Each row gives the worst value over the corners tt, slow_cold and fast_hot, their supply and temperature points and the mismatch samples. Rows that are not measured belong to the model, which is not built yet, and are listed in signoff/pending with the other open items. The whole run took 9.4 minutes on 7 cores.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole filter, trimmed: output at f0 over output at f0/2 and 2 f0 for equal input tones, worse range | at least 18 | 22.501 | dB | tt | 22.501 | 22.501 | met on the schematic |
| whole filter, trimmed: output at f0 over output at f0/2 and 2 f0 for equal input tones, worse range | at least 18 | 22.259 | dB | fast_hot | 22.259 | 23.562 | met on the schematic |
| centre frequency, 2 MHz range | at least 1.5, at most 2.5 | 2.4114 | MHz | fast_hot | 1.626 | 2.4114 | met on the schematic |
| centre frequency, 20 MHz range | at least 15, at most 25 | 15.654 | MHz | slow_cold | 15.654 | 23.025 | met on the schematic |
| Q at the trim point, 2 MHz range | at least 8.5, at most 11.5 | 9.3101 |  | fast_hot | 9.3101 | 9.6031 | met on the schematic |
| Q at the trim point, 20 MHz range | at least 8.5, at most 11.5 | 9.3135 |  | fast_hot | 9.3135 | 9.645 | met on the schematic |
| Q with the trim code held, 2 MHz range | at least 7, at most 13 | 8.3305 |  | slow_cold temp=85 vdd=3.0 | 8.3305 | 11.382 | met on the schematic |
| Q with the trim code held, 20 MHz range | at least 7, at most 13 | 8.6541 |  | slow_cold temp=85 vdd=3.0 | 8.6541 | 10.9 | met on the schematic |
| response to a step of at most 0.5 mV, late envelope over early envelope, worst of the trimmed code and the two above, 2 MHz range | at most 1 | 0.013388 |  | slow_cold | 0.0044802 | 0.013388 | met on the schematic |
| response to a step of at most 0.5 mV, late envelope over early envelope, worst of the trimmed code and the two above, 20 MHz range | at most 1 | 0.012184 |  | slow_cold | 0.0048705 | 0.012184 | met on the schematic |
| HD3 at 20 mV peak differential output at f0, 2 MHz range | at most -30 | -37.184 | dBc | slow_cold | -44.942 | -37.184 | met on the schematic |
| HD3 at 20 mV peak differential output at f0, 20 MHz range | at most -30 | -37.572 | dBc | slow_cold | -45.531 | -37.572 | met on the schematic |
| model: 1% THD level over noise from 0.1 to 10 f0, 2 MHz range | at least 40 |  | dB |  |  |  | not measured |
| model: 1% THD level over noise from 0.1 to 10 f0, 20 MHz range | at least 40 |  | dB |  |  |  | not measured |
| model: dynamic range, stretch, 2 MHz range | at least 48 |  | dB |  |  |  | not measured (stretch) |
| model: dynamic range, stretch, 20 MHz range | at least 48 |  | dB |  |  |  | not measured (stretch) |
| model Q against the transistors at the same corner and code, worse range | at most 10 |  | % |  |  |  | not measured |
| supply power, 20 MHz range, trimmed, into the specified load | at most 6 | 4.2966 | mW | tt | 4.2966 | 4.2966 | met on the schematic |
| largest collector-emitter voltage of any npn13G2 in operation, at 3.6 V, against the kit's least BVCEO | at most 1.4 | 1.2185 | V | slow_cold vdd=3.6 | 1.1997 | 1.2185 | met on the schematic |
| from the end of a 10 us supply ramp until bias currents and output common mode stay within 1% of their values at 100 us, each of which lies within 20% of its hand value at the corner | at most 20 | 0 | us | tt | 0 | 0 | met on the schematic |
| largest step of I3 between adjacent trim codes, as a share of I3 | at most 0.5 | 0.39679 | % | slow_cold | 0.3967 | 0.39679 | met on the schematic |
| largest step of I3 between adjacent trim codes under mismatch | at most 0.5 | 0.41632 | % | tt sample 10 | 0.39939 | 0.41632 | met on the schematic |
| Q at the trim point under mismatch, each sample trimmed, 2 MHz range | at least 8.5, at most 11.5 | 9.3664 |  | tt sample 2 | 9.3664 | 9.7174 | met on the schematic |
| Q at the trim point under mismatch, each sample trimmed, 20 MHz range | at least 8.5, at most 11.5 | 9.3185 |  | tt sample 3 | 9.3185 | 9.653 | met on the schematic |
| node 2 common-mode loop: overshoot of its response to a common-mode current step, worse range | at most 30 | 27.079 | % | fast_hot | 12.987 | 27.079 | met on the schematic |
| Q with the trim code held under mismatch, each sample trimmed at 27 C and 3.3 V, 2 MHz range | at least 7, at most 13 | 8.6986 |  | tt temp=85 vdd=3.0 sample 1 | 8.6986 | 10.812 | met on the schematic |
| Q with the trim code held under mismatch, each sample trimmed at 27 C and 3.3 V, 20 MHz range | at least 7, at most 13 | 8.7383 |  | tt temp=85 vdd=3.0 sample 3 | 8.7383 | 10.185 | met on the schematic |
| Q-path bias loop: overshoot of IB3 after a current step injected into the loop | at most 10 | 0.0004 | % | tt | 0.0003 | 0.0004 | met on the schematic |
| centre-frequency bias loop: overshoot of IB2 after a current step injected into the loop | at most 10 | 0.0004 | % | slow_cold | 0 | 0.0004 | met on the schematic |
| Q-path bias loop: settling of IB3 to 2 % after the injected step | at most 5 | 0.25948 | us | fast_hot | 0.23029 | 0.25948 | met on the schematic |
| centre-frequency bias loop: settling of IB2 to 2 % after the injected step | at most 5 | 0.58734 | us | slow_cold | 0.55499 | 0.58734 | met on the schematic |
| change of IB3 after a 100 mV supply step, against a 0.25 % share of loop-gain drift over 3.0 to 3.6 V | at most 0.05 | 0.00024662 | % | slow_cold | 0.0001779 | 0.00024662 | met on the schematic |
| start-up kick gate once both cores run: the kick stays off | at most 0.3 | 0.014758 | V | fast_hot | 0.013442 | 0.014758 | met on the schematic |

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

`make check` is the test command. It builds the sizing tables, runs the pytest tests of the measurement code, runs `signoff run signoff/klobiquad.toml` whole and prints signoff/pending. Other targets are `make tables` (gm/IC and gm/ID tables into build/tables), `make test` (pytest alone), `make signoff` and `make dr` (the dynamic-range estimate from the transistors at tt).

## Tools

The project needs ngspice, the IHP SG13G2 PDK under $PDK_ROOT, Python 3 with numpy, scipy, matplotlib and pytest, and the sign-off command `signoff`. signoff is the project's sign-off: it runs every bench at the typical, slow and fast corners and under mismatch and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, the one list of what is not met or not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | the SPICE subcircuits, one block a file |
| benches | ngspice decks and the command benches that trim and measure the whole filter |
| measure | measurement code (AC resonance and trim search, envelope, spectrum, noise, DAC step, start-up, netlist walk) |
| tables | the ngspice decks and script of the sizing tables |
| signoff | configuration, locked limits and the pending list |
| tests | pytest tests, test cases and the planted faults |
| doc | design, datasheet, design review and notes on failures met |
