# Model: failures met and their fixes

Each case was met on the extracted core, with the schematic bias and DAC, in runs of the model bench (`signoff sim signoff/klobiquad.toml model --corner CORNER --samples 0`) on the working tree of 2026-12-24 that was later committed as 4476d05.

## Node 1 common mode held by the block deck

The first block deck held each side of node 1 and node 2 to ground through its own source, at the operating point plus or minus half the drive. That fixes the node's common mode. In the filter the sum of node 1's diode currents is set by the tails of g1 and g3, so a differential swing compresses the diodes' conductance as a tanh does. With the common mode held, the diodes' currents are free and their conductance expands with the swing. At tt the model then read the 1 % THD level at 34.6 mV (2 MHz) and 34.5 mV (20 MHz), 2.4 and 2.7 dB under the transistors' 45.6 and 47.3 mV from the transient sweeps of `make dr` on commit 9081c61 (note on the linearised loop). Putting a tanh of the measured slope in place of the load curve in that run's 2 MHz block data, in a scratch copy outside the repository, gave 44.7 mV, which showed the cause.

Node 1 and node 2 are now driven by one floating source each, from N to P through a 0 V meter, so the meter carries the differential current and the common mode is left to the circuit. `make dr`'s command on commit 4476d05 (note on the model against the transistors) then gave at tt:

| Range | Model 1 % THD level | Transient sweep | Difference |
|---|---|---|---|
| 2 MHz | 44.61 mV | 45.57 mV | -0.18 dB |
| 20 MHz | 44.74 mV | 47.35 mV | -0.49 dB |

## Stiff time solve

The lags measured on g1, g3, g2 and the gain stage are a few picoseconds, against a period of 50 ns or more. Kept as states, they made the explicit solve (DOP853) take about 90 s for each input level, and the model bench 7.7 CPU minutes a corner. Lags under 0.05 rad at the drive frequency are now static in the time solve, while the small-signal response keeps every lag. One 1 % THD level moved by 0.015 dB, each level takes about 3 s, and the model bench took 1 min 55 s at tt (before the change of the next section).

## No operating point of the block deck when cold

The block deck first held the core's drives and kept kq_bias and kq_dac as in the filter. At slow_cold (-40 C, 3.0 V) Newton found no operating point of it, neither from zero nor from nodesets taken from a sweep of temperature from 27 C, and gmin and source stepping failed on kq_bias's q core (xq1_q), as in the whole filter (note on bias convergence). Each DC sweep then fell through the whole ladder of fallbacks, and the bench ran for over ten minutes on its first sweep before it was stopped. The deck now holds IB1, IB2 and IB3 at the whole filter's own voltages in place of kq_bias, which gives the core's mirrors and the DAC the same currents. Run by hand at -40 C, the operating point and the four half sweeps of the biquad input and node 1 took 5 s, and the gain stage output at the operating point agreed with the deck that held kq_bias to 0.2 uV. Each DC sweep also runs from the operating point outward in two halves, so that every point starts from its neighbour.

## No operating point of the block deck at fast_hot

With xlim in kq_dac widened to w=2u, the model bench at fast_hot found no operating point of the block deck at code 30 on the 2 MHz range, from zero, from nodesets of a temperature sweep or with any option set of the ladder, and its supply-ramp fallback outran the session's 600 s wait, so the clean-clone CI run of commit f087fae missed dr_2m, dr_20m and model_q at fast_hot (46 of 49 spec items). The deck was already marginal: with xlim at w=1u the same deck converged only by true gmin stepping, and with IB3 fed as a 31.66 uA current in place of its held voltage it failed at either size. Given the whole filter's own voltage of ITAIL as a nodeset, it converges by dynamic gmin stepping, so the block deck now starts that node there. `signoff sim signoff/klobiquad.toml model --corner fast_hot --samples 0` then ran in 3 min 52 s with no fallback and gave dr_2m 47.911 dB and dr_20m 44.100 dB, as in the CI run of commit d698389, and model_q 5.05 %.
