# Q under mismatch: where the spread comes from

The rows q_trim_2m_mc, q_trim_20m_mc, q_held_2m_mc and q_held_20m_mc are missed since the loop was linearised (signoff/pending). This note records what was found on 2026-12-24 and what was tried.

## The kit's mismatch model

The kit's mismatch library for npn13G2 draws one factor `qarea = agauss(1, 0.1, 1)` for each instance and multiplies the whole transistor by it, whatever its Nx. Every npn13G2 instance therefore carries a 10 % (one sigma) area error, 2.5 mV of VBE, and only the number of instances, not their size, averages it. The MOS and resistor mismatch of the kit scales with area. Read in the kit's model files; an instance with `mm_ok=0` takes the nominal area, which was checked with a three-transistor deck (areas and collector currents printed).

## Attribution

Method: the schematic cells (the core as in commit 4ae4fda) copied to a scratch folder outside the repository, `mm_ok=0` put on every kit device except one group, the whole filter's AC run at tt, 27 C, 3.3 V, 2 MHz range, trim code held at 37 (the nominal trim), seeds 1 to 12 or 1 to 24. A run whose operating point came from ngspice's transient fallback was discarded, as the benches do. The figure is the rms change of 1/Q against the nominal run (f0 1.9542 MHz, Q 9.422), since 1/Q = (1 - L)/Q0 moves linearly with the loop gain L. These runs are not the sign-off's samples: the random draws follow the instance order, which differs from the extracted netlist's.

| Devices that keep their mismatch | rms change of 1/Q | rms change of f0 |
|---|---|---|
| all | 0.070 (24 seeds; Q 3.6 to 153 at code 37) | 6.1 % |
| g1 doublet (xq1*) | 0.055 | 0.03 % |
| kq_bias, q core npn (I1, I3) | 0.057 | 0.03 % |
| kq_bias, f core npn (I2) | 0.001 | 4.5 % |
| kq_bias, MOS and resistors | 0.004 | 0.7 % |
| g3 doublet | 0.002 | 1.8 % |
| gain stage, adder, diodes, g2, DAC, rest of the core | 0.001 to 0.002 each | 0.1 % or less |

Two single instances decide the Q spread:

- The area-1 device of each g1 doublet half is one instance against four for the area-4 side, so the half's emitter ratio scatters by 11 % and its transconductance at balance, which goes as r/(1+r)^2 at r = 4, by about 7 %. g1 sets the loop gain but not f0. Alone, the area-1 device of one half gave 0.036 and the four area-4 devices together 0.015.
- The q core's diode xq1_q is one instance against sixteen, so its delta-VBE (VT ln 8) scatters by 5 %, and I3, hence A_G = I3 RC / VT and the loop gain, with it.

With Q0 = 0.70 and Q = 10 a relative error of the loop gain moves 1/Q by 1.33 times that error, and the trim (I3 from 1 to 1.25 times its code-0 value, nominal code near 37) corrects 1/Q by at most about +0.12 and -0.17. An rms of 0.07 leaves one sample in about six outside the trim, as the sign-off's five samples show (two outside). The first cut had plain pairs in g1, which have no first-order sensitivity to their areas.

## Attempts

1. g1's area-1 device drawn as five Nx=2 instances (the same emitter area): the g1 share fell from 0.055 to 0.039 (20 converged seeds), as the count of instances predicts. The operating point converged as before. Not taken yet, since alone it leaves the total near 0.06, and it changes the drawn core.
2. The q core's xq1_q drawn as ten Nx=1 instances (with the f core's diode as two Nx=1 and g1 as in attempt 1): the q core share fell from 0.057 to 0.028 (13 of 24 seeds converged). Drawn as five Nx=2 instances alone, Newton found no operating point of the filter at 18 of 24 points at tt (-40, 27 and 85 C, 3.0 and 3.6 V, codes 0 and 63, both ranges), even at 27 C; kq_bias alone converged everywhere only with `noopiter`, and the filter with `noopiter` still failed at 29 of 72 points at tt, ss and ff. Not taken.

3. Third attempt, taken: both delta-VBE cores of kq_bias restructured so that Newton finds their operating point from zero (note on bias convergence) and built from seven npn13G2 against 128 (note on bias design), and each doublet half of g1 and g3 built from eleven Nx=1 area-1 units against twenty-two Nx=2 area-4 units (note on the doublet splits). The shares measured with the method above, code 32: q core 0.022 in 1/Q, f core 1.69 % in f0, the rest of the bias 0.0036 and 0.65 % (note on bias mismatch); g1 0.022 in 1/Q and g3 0.81 % in f0 with ten area-1 units, 48 seeds (note on the doublet splits). On the whole filter, `make mismatch` gave an rms change of 1/Q at code 32 of 0.0365 at tt and 0.0345 at slow_cold on the 2 MHz range, and every sample that finished trimmed to 9.26 to 9.72 (note on the spread under mismatch).

## Before the third attempt

Both changes together would bring the rms near 0.04, about three sigma inside the trim. What is missing is an operating point for a q core with several diode instances; the other ways of cutting the q core's spread (equal areas with an 8:1 current ratio, or a longer R_P at a lower current) cost supply current or many resistor units. A larger Q0 would lower every sensitivity by the factor (1/Q0 - 1/Q) but changes the plan's loop.

The continuation in temperature that the benches now use (note on bias convergence) does not rescue the split q core, because it needs Newton to converge at 27 C first. With xq1_q drawn as five Nx=2 instances in the extracted core of commit b570998, 2 MHz range, a plain `op` gave:

| Run | Converged | Failed |
|---|---|---|
| code 32, 27 C, 3.3 V, tt without mismatch and samples 1 to 5 | samples 3, 4, 5 | no mismatch, samples 1, 2 |
| code 0, no mismatch | none of the four tried | 27 C and -40 C, each at 3.0 and 3.3 V |
| code 0, no mismatch, nodesets on pg_q and pg_f (VCC - 1.03 V and VCC - 1.0 V) | 27 C and 85 C, each at 3.3 and 3.6 V | 27 C and 85 C at 3.0 V, -40 C at 3.0, 3.3 and 3.6 V |

The same 10 Mohm test resistors on the collector nodes left the split q core failing at 27 C and 3.0 V and at -40 C (3.0 and 3.6 V), and at 27 C and 3.3 V with the resistors to ground. A DC sweep of the supply from 0 V, in steps of 50 or 10 mV at 27 and -40 C and 3.0 and 3.3 V, reached the end in one of eight tries (27 C, 3.0 V, 50 mV steps). These were runs by hand, outside the repository.
