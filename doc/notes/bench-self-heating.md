# Self-heating of the gain stage

Every npn13G2 of the filter is simulated with selft=0, so the sign-off figures leave out the kit's electrothermal network. Its share of the loop gain was bounded on the gain stage alone, whose gain A_G enters the loop gain directly.

## Run

benches/selfheat.sp holds the gain stage's pair as drawn in kq_gain (two Nx = 10 devices per side, 208 uA tail, 52 uA each as at code 32 on the 20 MHz range), its Nx = 10 cascodes with the base 0.2 V under VCC, and six rsil units per side as RC. The bases sit 0.72 V under VCC, at node 1's level. AC runs compare the differential gain with the thermal network off, on in the pair alone, on in the cascodes alone and on in all six devices. The deck was run at tt, slow_cold and fast_hot with plain ngspice 45 and again with `signoff sim benches/selfheat.toml selfheat --corner tt,slow_cold,fast_hot`, which gave the same figures, on the working tree of 2026-12-24. It uses the kit's devices only, so the figures belong to this schematic of a pair and not to the filter.

| Corner | A_G, selft=0 | pair heating, rise | change of A_G, 10 kHz to 0.2 MHz | at 2 MHz | at 20 MHz | cascodes alone |
|---|---|---|---|---|---|---|
| tt, 27 C, 3.3 V | 1.811 | 37 mK | -0.179 % | -0.178 % | -0.126 % | -0.046 % |
| slow_cold, -40 C, 3.0 V | 2.094 | 38 mK | -0.226 % | -0.225 % | -0.159 % | -0.063 % |
| fast_hot, 85 C, 3.6 V | 1.560 | 37 mK | -0.152 % | -0.152 % | -0.107 % | -0.035 % |

With all six devices heated the change equals that of the pair alone within 0.001 %. The cascodes rise 130 mK at tt.

## Reading

The model's thermal network at Nx = 10 has rth = 1.43 kK/W and cth = 3.8 pJ/K, a time constant of 5.5 ns (pole near 29 MHz). The electrothermal term is therefore fully present on the 2 MHz range and about 70 % present at 20 MHz. It lowers A_G, and so the loop gain, by 0.15 to 0.23 %. The plan expected a term of about the same size but of the other sign (a negative emitter resistance of about 1.8 ohm per device).

The trim at 27 C takes up the typical part of the term. What is left with the code held is the difference from the trim point, from -0.05 % (slow_cold) to +0.03 % (fast_hot) of loop gain, or about 0.6 % of Q. That is the bound offered for the drift budget. The pairs and diodes of the biquad and the adder were not run. Their terms enter a1 and A_D as ratios of like devices at equal density, and this run does not show how far they cancel.

The AC gain of 45 against 19 with selft=1 recorded among the core's failures is not explained by this term, which is 16 times smaller and of the other sign. That run was of the whole filter at code 63, near a loop gain of 1, and the same notes record operating points that failed with the NaN message below.

## NaN

At fast_hot with the network on in all six devices, the first Newton attempt of the operating point stopped with "The temperature limiting function received NaN". Dynamic gmin stepping then converged, and every figure of the run is finite. No NaN was seen at tt or slow_cold, or at fast_hot with the network on in the pair alone or the cascodes alone.
