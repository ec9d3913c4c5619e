# Benches on the extracted core

Once signoff/klobiquad.toml gives kq_core its layout, signoff extracts build/gds/kq_core.gds with Magic (capacitance only) and every bench of that configuration simulates the extraction. kq_bias and kq_dac stay schematic.

The command benches write their own decks, which include the run's header, then the run's cells, then cells/klobiquad.spice. The cells file holds the extracted kq_core, and klobiquad.spice includes the schematic kq_core again. ngspice keeps the first definition of a subcircuit and warns about the second, so the order of the includes is what makes the extraction count, and it must be kept.

This was shown once with `signoff sim signoff/klobiquad.toml ac_2m ac_20m func --corner tt,slow_cold,fast_hot --samples 0` on the working tree of 2026-12-24 (switched IB2 cells 8.4 um, R_F 39.3 um):

- the run's cells file of ac_20m at tt starts with "kq_core, extracted by Magic" and holds 413 extracted capacitors;
- the bench's session log shows "redefinition of .subckt kq_core, ignored" for the schematic copy;
- f0 at tt fell from 1.929 to 1.894 MHz on the 2 MHz range and from 19.29 to 18.83 MHz on the 20 MHz range against the same netlist run as a schematic (func bench), because the wiring adds 0.71 pF to each node-1 net and 0.45 pF to each node-2 net, where the schematic had estimated 0.15 pF.

## Centring after extraction

The same run gave f0 from 1.527 to 2.393 MHz on the 2 MHz range and from 15.20 to 23.74 MHz on the 20 MHz range over the three corners and the held-Q points, and a range ratio of 9.888 to 10.008. Both ranges sat low in their windows and the ratio was 1 % short at fast_hot. The switched IB2 cells were widened from 8.4 to 8.46 um and R_F shortened from 39.3 to 38.75 um, which by the measured sensitivities raises the 2 MHz range by 1.3 % and the 20 MHz range by 2.0 %. The sign-off run records the result.
