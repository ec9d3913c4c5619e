# Linearised loop: failures met and their fixes

Each case below was met on the schematic, on the working tree of 2026-12-24, while the doublets were brought in.

## Fixed load gate left open

In the first netlist with the split node 2 loads, the diode of the fixed part was drawn on an internal net while the tail sink drove the port TAILF, so the fixed loads had no current. The common-mode loop could not hold node 2, which fell to 1.74 V at tt (node 1 at 2.60 V), g3 saturated, and ac_20m at tt stopped with "no peak inside the sweep". The diode now sits on TAILF itself.

## Node 2 below node 1

With equal sense devices the common-mode loop sets g3's emitters equal to g2's. g3's units run at 16 uA and g2's at 56 uA, so node 2 settled 32 to 52 mV below node 1, and the operating-point table (optable bench) at fast_hot on the 20 MHz range gave g2 a base-collector voltage of +52 mV, a margin of 0.348 V against 0.35 V. The sense devices on g2's emitter were made twice as wide, and node 2 now sits within a few mV of node 1.

## Gain pair base-collector voltage

With the cascode base 0.12 V below VCC the optable bench gave the gain pair a base-collector voltage of +0.14 V on the 20 MHz range and +0.19 V (slow_cold) to +0.23 V (fast_hot) on the 2 MHz range, against +0.05 V for the 0.35 V budget. The pair's bases sit one diode drop under VCC and its collectors one cascode VBE under the cascode base, so the base was raised to 30 mV under VCC. That meets the budget on the 20 MHz range within 2 mV. On the 2 MHz range the diodes carry a tenth of the current, node 1 sits 60 to 70 mV higher, and the pair keeps 0.27 to 0.30 V of margin. Raising the cascode base further would take the cascodes' own junctions past the budget, because I3 RC is only 60 mV.

## Operating point with a weak fixed-load reference

Halving the fixed loads' reference to 0.7 uA on the 2 MHz range (to save 7 uA of supply) made the operating point fail at slow_cold on that range ("Transient op failed, timestep too small") in the plain power and cm2_step decks. With the full finger it converges, and the reference stays at one finger.

## Power over the target after retuning R_F

Shortening R_F by 4 % for f0 at 0.96 of nominal raised every IB2 current, and the supply power at tt reached 5.55 mW. The output followers were taken from 50 to 40 uA each, which the 20 kohm and 1 pF load allows, and power at tt is back under 5.5 mW.

## Node 2 loads at 85 C

The node 2 loads sit one diode drop under VCC. At fast_hot on the 20 MHz range the fixed part (180 um at 229 uA) had 0.615 V across it against a VDSsat of 0.323 V, 8 mV short of the 0.3 V budget, and the controlled part was 2 mV above it. Both parts and their reference diodes were widened by a third (xmp1 and xmp2 to 240 um, xmp1c and xmp2c to 45 um), keeping their ratios.

## Operating point with the cascode base at 25 mV

With the node 2 loads widened and the cascode base at 25 mV under VCC, the plain cm2_step deck at slow_cold failed its transient operating point on the 2 MHz range ("Transient op failed, timestep too small"), after the 20 MHz half had run. The same deck run by hand converged with either change alone. The cascode base was put back to 30 mV, which costs the gain pair 2 mV of its 0.35 V budget at tt and fast_hot on the 20 MHz range. This is one more case of the scattered operating-point failures recorded for the core, and the plain decks have no fallback.
