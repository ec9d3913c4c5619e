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

RESULTS_TABLE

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
