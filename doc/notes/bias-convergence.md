# Bias: operating point of the whole filter

## Cause: the tail current follows an overdriven IB3

ngspice reaches the operating point of the filter by dynamic gmin stepping, which starts with a large conductance from every node to ground and lowers it. With that conductance on the mirror and cascode lines of kq_bias (pg_q, pc_q, pg_f, pc_f), which carry a reference of only 1.7 and 0.33 uA, the lines are pulled down and every output is overdriven many times. kq_dac turns IB3 into ITAIL at 12 times, so the gain stage's tail and with it A_G and the loop gain of the Q enhancement rise far above their working values. At a loop gain above one the loop that sets the held Q can hold a latched solution, with g3 saturated and node 1 held apart by the gain stage and g1, whose tails are larger than g3's. As the shunt falls, IB3 comes back to its value, the latched branch ends and Newton must jump to the working branch. That latched state is the likely path but was not seen directly, since ngspice prints no intermediate solution of its gmin stepping. Where the jump fails, gmin stepping, source stepping and the transient operating point all fail, and ngspice reports trouble in g2 or g3 (xcore.x426, x241). Which point fails depends on the trim code and the mismatch sample in no regular way, because the jump lands on one side or the other by small differences.

The overdrive, from scratch runs of kq_bias and kq_dac with the core's diode loads, tt, 27 C, 3.3 V, mismatch seed 3, 2 MHz range, at a fixed `rshunt` in place of the stepped conductance:

| rshunt | V(sense_q) | V(sense_f) | V(IB1) | V(IB3) |
|---|---|---|---|---|
| 100 kohm | 0 | 0 | 1.97 V | 2.91 V |
| 1 Mohm | 0.8 mV | 0 | 1.57 V | 2.61 V |
| 10 Mohm | 77 mV | 228 mV | 1.11 V | 1.62 V |
| 100 Mohm | 59 mV | 139 mV | 0.92 V | 1.26 V |
| 1 Tohm (the sign-off's) | 54.8 mV | 54.2 mV | 0.886 V | 1.191 V |

IB1 and IB3 run into the diodes xmb1 (w=10u l=2u) and xmref (21 fingers w=1u l=12u), so 2.9 V on IB3 is tens of times its 27 uA.

The cause was found by replacing blocks with ideal stand-ins in scratch copies of the cells (extracted core of the working tree on commit a7c3f2a, schematic bias and DAC), each a plain `op` from zero with the sign-off's options, tt, 27 C, 3.3 V, code 34, 2 MHz range, the kit's mismatch for seeds 1 to 20:

| Circuit | Points without an operating point |
|---|---|
| as drawn | 4 of 20 (seeds 2, 3, 12 and 18) |
| kq_bias replaced by ideal sources (20.05, 2.735 and 27.2 uA) | 0 |
| IB1 and IB3 ideal, the f core's IB2 as drawn | 0 |
| IB2 ideal, the q core's IB1 and IB3 as drawn | 0 |
| kq_dac replaced by a diode on IB3 and an ideal 329 uA ITAIL | 0 |
| as above with ITAIL = 12.09 I(IB3), a controlled source | 2 |
| as above with ITAIL limited to 490, 700 or 1000 uA | 0 in each |
| the DAC's cascode line VCB held at 1.6 V | 3 |
| the adder followers' bases on the common mode of C and D, which opens the Q loop at DC | 0 |

A failing point at the trim point therefore needs the real bias and a tail current that follows IB3 without limit, and a ceiling on ITAIL at up to three times its value is enough. At tt, -40 C, 3.0 V, code 63, 20 MHz range (the point that failed in CI) the whole filter also ends with trouble in g2 (xcore.x426), and it converges with ideal IB1 and IB3, with ideal IB2 or with the ideal ceiling at 490 uA, but not with the Q loop opened, so there the loop is not the only way the overdrive harms (see the results below).

## Fix: a ceiling on IB3 in kq_dac

xlim, an sg13_hv_nmos of w=2u l=1u with its gate on VCC, is placed in series between the IREF pin and the reference. At the working current it is in triode, and since it is in series the whole of IB3 still reaches the reference, so the DAC's ratios, mismatch and temperature behaviour are as before. Its ceiling is least where its gate drive is least and IB3 is largest (ss MOS, best-case rsil, 85 C, 3.0 V) and greatest at ff MOS, -40 C and 3.6 V:

| MOS, passives and HBT, temperature, supply | Ceiling of IB3 | IB3 | Ceiling over IB3 | Across xlim |
|---|---|---|---|---|
| ss, bcs, 85 C, 3.0 V (crossing ss_bcs_hot) | 37.9 uA | 31.6 uA | 1.20 | 0.28 V |
| ss, wcs, -40 C, 3.0 V (slow_cold) | 47.2 uA | 23.4 uA | 2.01 | 0.08 V |
| tt, typical, 27 C, 3.3 V (tt) | 72.5 uA | 27.2 uA | 2.66 | 0.08 V |
| ff, bcs, 85 C, 3.6 V (fast_hot) | 97.6 uA | 31.7 uA | 3.08 | 0.09 V |
| ff, bcs, -40 C, 3.6 V | 142.7 uA | 30.0 uA | 4.75 | 0.05 V |
| ff, wcs, -40 C, 3.6 V (crossing ff_wcs_cold) | 142.7 uA | 23.5 uA | 6.09 | 0.04 V |

Over all 81 combinations of MOS (tt, ss, ff), passives and HBT (typical, bcs, wcs), temperature (-40, 27, 85 C) and supply (3.0, 3.3, 3.6 V) the ceiling lies 1.20 to 6.09 times above IB3 and at most 0.28 V falls across xlim. IB3 at 3.0 V lies 0.022 to 0.029 % under its value at 3.3 V at every combination, so the bias output stays in saturation. The IREF pin sits at 1.13 to 1.60 V and the reference's gate at 1.09 to 1.32 V. These figures come from a scratch deck outside the repository, on the present cells: kq_bias and kq_dac alone, IB1 and IB2 into the dac bench's core loads, ITAIL held at VCC - 1.45 V, RANGE high, no mismatch, one `op` a point with the sign-off's options, IB3 measured by a 0 V source between the blocks and the ceiling with the IREF pin held 0.4 V under VCC. The same deck with xlim at w=1u reproduces the ceilings that that size was chosen from (39.0, 54.8 and 71.2 uA at slow_cold, tt and fast_hot).

A longer limiter, w=1u l=2u, put the ceiling under IB3 already at slow_cold. A clamp of two npn13G2 diodes in series from IREF to ground was tried first: with Nx=1 it left the point at -40 C failing, and with Nx=10 it converged there but took 0.65 uA of IB3 at 27 C and 6 uA at 85 C (tt), which would move the held Q.

### Results with xlim at w=1u

xlim was first drawn at w=1u l=1u, and the runs of this section and the next used that size. Trim point under mismatch: a plain `op` from zero of the whole filter (extracted core of the working tree on commit a7c3f2a, schematic bias and DAC with xlim), tt, 27 C, 3.3 V, the kit's mismatch for seeds 1 to 20, codes 30 to 40 and both ranges, the sign-off's options, one ngspice a point from a scratch script outside the repository. All 440 points converged by dynamic gmin stepping, in at most 9 s each, with V(sense_q) from 52.6 to 57.2 mV. Without xlim, the same deck failed at 4 of 20 seeds at code 34 on the 2 MHz range (seeds 2, 3, 12 and 18), and at seed 2 code 40, each failure taking 34 to 129 s. The full 440 points were not run without xlim.

Sweep of `op_from_zero` (`taskset -c 2,3 signoff sim signoff/klobiquad.toml opsweep --corner tt --samples 0`, working tree): before the change 1 failure at tt (-40 C, 3.0 V, code 63, 20 MHz range, as in CI), with xlim 2 failures at tt, both at -40 C and 3.0 V on the 20 MHz range (codes 0 and 63), and the other 22 points converged with the same sense voltages as before. With xlim, `signoff sim signoff/klobiquad.toml opsweep --corner slow_cold,fast_hot --samples 0` gave 0 failures of 24 at each corner (5 min 24 s for both), as in CI before the change.

`taskset -c 2,3 signoff sim signoff/klobiquad.toml dac --corner tt --samples 0` with xlim gave step_pct 0.45444 and span_pct 28.63 (0.45445 and 28.63 before, note on the DAC), tail_v 1.8993 V.

The point at -40 C and 3.0 V on the 20 MHz range is therefore not cured by the ceiling. In scratch runs there it converged with ideal IB1 and IB3, with ideal IB2, with ITAIL = min(12.09 I(IB3), 490 uA) as a controlled source, and with two npn13G2 of Nx=10 as a clamp on IREF, but failed with xlim at l=1u or l=1.3u (ceilings of IB3 at that point 48.0 and 39.8 uA, about 1.8 and 1.5 times IB3), with an ideal fixed ITAIL of 329 uA, and with the Q loop opened at the adder followers. These outcomes do not single out one block. The overdrive of every bias output under the solver's shunt, which the table above shows, is common to both symptoms.

### Sweep on the redrawn core

With xlim, the new start-up of kq_bias (note on bias failures) and the node-2 common-mode loop sensing the nodes (note on the core floor plan), `signoff sim signoff/klobiquad.toml opsweep --corner tt,slow_cold,fast_hot --samples 0` gave 0 failures at every one of the 72 points (cells of commit 97c1860, extracted core, 2026-12-25). The point at tt, -40 C, 3.0 V on the 20 MHz range converges with these changes together. Which of the two later changes cured it was not isolated.

### Sweep with xlim at w=2u

With xlim at w=2u, `signoff sim signoff/klobiquad.toml opsweep --corner fast_hot --samples 0` (cells of commit 288f19c, extracted core, 3 min 8 s) found an operating point at all 24 points, among them ff, -40 C, 3.6 V, where the ceiling is 4.75 times IB3. In the clean-clone CI run of commit 8f18d60 the row op_from_zero gave 0 at tt, slow_cold and fast_hot. The 440 trim points under mismatch of the section above were not run again at w=2u.

## Sweep of 2026-12-25, restructured cores

Each delta-VBE core of kq_bias was redrawn so that no node is left without a diode or resistor to conduct (note on the bias design). `make opsweep` runs `signoff sim signoff/klobiquad.toml opsweep --corner tt,slow_cold,fast_hot --samples 0`, whose command bench benches/opsweep.py solves a plain `op` of the whole filter from zero in a fresh ngspice for each point: -40, 27 and 85 C, 3.0 and 3.6 V, trim codes 0 and 63, both ranges, at each of the three corners (72 points). It uses the sign-off's options (reltol=1e-4, method=gear, rshunt=1e12) and no nodesets, `.ic`, transient or temperature fallback. ngspice's own gmin and source stepping inside `op` count as converged, and its transient fallback counts as a failure. A point also fails when either core holds less than 0.8 or more than 1.2 times nf VT ln 8 across its resistor.

Run on 2026-12-25 on this machine (ngspice 45, three of its eight cores), extracted core of the working tree on commit 1d8783f with this change to kq_bias, schematic bias and DAC: all 72 points converged by dynamic gmin stepping, `op_failures = 0` at each corner, and `make opsweep` took 2 min 21 s with the three corners side by side (after its rebuild of the layout and extraction). The restructured cores also converged at all 72 points with one npn13G2 against sixteen in each core, before the diodes were split, and with the split (seven against 128) before the IB2 cells were drawn as arrays.

In the clean-clone CI run of commit 8a956df (doublet halves of eleven and twenty-two units, switched IB2 cells at 8.44 um, DAC at 1/220 a step), the same sweep failed at one point of 72: tt, -40 C, 3.0 V, code 63, 20 MHz range (`op_failures = 1` at tt, 0 at slow_cold and fast_hot). The row op_from_zero stands in signoff/pending. Its cause and the fix so far are in the first sections of this note. Under mismatch, Newton also failed at the trim point of some AC bench samples (note on the spread under mismatch), which the sweep, run without mismatch, does not see.

## Before the restructured cores

The operating point of klobiquad failed at scattered points of the 36-point sweep (-40, 27 and 85 C, 3.0, 3.3 and 3.6 V, trim code 0 and 63, RANGE low and high) when kq_bias is in place. Every run uses ngspice's default sequence (first Newton iteration, dynamic and true gmin stepping, source stepping, transient operating point) with reltol=1e-4 and method=gear. A failed run ends with NaN at every node.

## Cause as far as it is known

The first Newton iteration starts from zero volts at every node and fails at every point, even for kq_bias alone at 27 C. At the failing points it leaves NaN in the solution, and the later methods start from that vector and fail too. Skipping the first iteration (`.option noopiter`) made 3 of 4 failing tt points converge by dynamic gmin stepping. The PSP model of sg13_hv_nmos and sg13_hv_pmos has no voltage limiting and returns NaN near 1e5 V, and the npn13G2 model cannot be solved once one terminal is about 100 V from another, so a single large Newton step at a node with little conductance is enough.

The failures belong to kq_bias itself and not to the currents it delivers. With the core fed by ideal current sources and kq_bias driving dummy diode loads, the filter still failed at 2 of 3 failing points tried.

Within kq_bias the q core is the hard part. A bare q core with an ideal 2 uA kick failed dynamic gmin stepping at -40 C at 8 of 9 combinations of supply (3.0 to 3.6 V) and gmin factor (10, 2, 1.3). It passed all 9 with a 20 uA kick, with the collector clamp xmn2 shorted out, or with the sixteen collectors held 0.5 V above their bases. The clamp holds the collectors at VCB near zero, which puts the npn13G2 at the edge of saturation. Its collector node d_q also has almost no conductance while xmn2 is off, which is the likely trouble but was not measured.

## Changes tried

Counts are failing points out of 36 in the filter sweep. Rows marked ideal used ideal resistors or sources, only to test the idea before sizing kit devices.

| kq_bias | tt | tt, mismatch | ss, wcs | ff, bcs |
|---|---|---|---|---|
| as drawn | 6 | 9 | 10 | 6 |
| start-up nodes defined by resistors (ideal), kick 1u/10u | 4 | not run | not run | not run |
| as above, kick 4u/4u | 4 | not run | not run | not run |
| 0.25 V source degeneration in every mirror pmos (ideal) | 7 | not run | not run | not run |
| cascode bias from a 0.45 V source instead of xrb (ideal) | 12 | not run | not run | not run |
| pmos range switch made a transmission gate | 4 | not run | not run | not run |
| 0.3 V VCB margin on the sixteen collectors (ideal 22 and 113 kohm level shift) | 2 | not run | not run | not run |
| VCB margin, kick 2u/2u | 1 | not run | not run | not run |
| VCB margin, kick 4u/1u | 0 | 6 | 1 | 1 |
| VCB margin, kick 4u/1u, transmission gate | not run | 4 | not run | not run |

A collector margin together with a strong kick cuts the failures from 31 to 8 of 144 points. It does not remove them on its own. A resistor-defined start-up with the 4u/4u kick made kq_bias alone converge at all 54 points (tt, ss and ff, outputs into diode loads) but did not help the filter.

## What was taken

The collector margin (xrv_q, 22 kohm of rppd, and xrv_f, 113 kohm) and the strong 4u/1u kick were drawn with kit resistors, and the range switch was made a transmission gate. With that, the whole filter still found no operating point at ss, 3.0 V and -40 C, although the start-up bench, which ramps the supply in a transient, settles there to within 1 % of the hand values. The interactive benches therefore take the operating point from the start-up itself when the sets of rshunt and gmin all fail. They run the supply ramp as a transient from zero, give its end state as nodesets to a fresh load of the same deck (the same seed, so the same mismatch sample, which was checked), and solve the operating point from there. The Newton failure is still a property of the circuit and stays on the list of open items.

## Sweep of 2026-12-24 (cells of commit 4ae4fda, schematic)

A plain `op` of the whole filter from zero, at tt, ss with wcs passives and ff with bcs passives, -40, 27 and 85 C, 3.0 and 3.6 V, trim code 0 and 63, both ranges (72 points, seed 1, no mismatch, the sign-off's options reltol=1e-4 method=gear rshunt=1e12), run from a scratch script outside the repository. Every one of the 12 points at -40 C and 3.0 V failed or was solved only by ngspice's transient fallback, which the benches do not accept; the other 60 converged by dynamic gmin stepping. The failures are therefore not scattered but tied to cold and low supply, at every process corner. kq_bias alone, its outputs held at 1.0 V, converged at all 36 of its points. At the 12 failing points none of itl1=1000, gminsteps=100, rshunt=1e9, noopiter with more gmin steps, or source stepping alone helped; gmin=1e-10 moved three points to gmin or source stepping. What part of the core loses Newton at -40 C and 3.0 V was not found.

## Continuation in temperature

Runs by hand on the extracted core of commit b570998 at tt, 3.0 V and -40 C, code 32, 2 MHz range, no mismatch:

| Circuit | Plain `op` from zero |
|---|---|
| whole filter | fails after gmin stepping, source stepping and the transient op, in about 25 s |
| whole filter without the 22 dummy npn13G2 of the core | fails the same way |
| whole filter with the start-up kicks xms_q and xms_f removed | fails the same way |
| kq_bias and kq_dac, IB1 and IB2 into the core's diode loads | dynamic and true gmin stepping fail, source stepping converges |
| kq_core and kq_dac fed by ideal sources at kq_bias's currents there (19.4, 2.13 and 26.4 uA) | converges by dynamic gmin stepping in 0.8 s |
| whole filter, `dc temp 27 -40 -1` | converges at every step, in 5 s |
| whole filter, the same sweep in steps of 6.7 C | converges |
| whole filter, the same sweep in steps of 13.4 C or more | loses the solution at the first step |
| whole filter, DC sweep of the supply from 0 V in steps of 50 or 10 mV (27 and -40 C, 3.0 and 3.3 V) | fails in all eight |
| whole filter, 10 Mohm from each core's collector node (d_q, d_f) to ground or to its base node, as a test only | no change: still fails at -40 C and 3.0 V, and converges at 27 C (3.0 and 3.3 V) and at -40 C and 3.6 V as without them |

ngspice's transient op with a supply ramp (`optran 1 1 1 50n 40u 20u` and `optran 0 0 0 50n 40u 20u`) failed too. The solution at -40 C is an ordinary one with every device in its intended region (q core: pg_q 1.97 V, pc_q 1.53 V, collectors d_q 0.99 V over bases at 0.76 V), so the trouble is Newton's path to it, which runs through kq_bias and depends on the load the core puts on it.

Since then, when the first set of options fails, `Filterbench.solve` sweeps the temperature from 27 C to the run's own in steps of 1 C at the same code, range and supply, gives the sweep's last point as nodesets to a fresh load of the deck, and solves again. The other option sets and the supply ramp remain behind it. On `signoff sim signoff/klobiquad.toml ac_2m --corner slow_cold --samples 0` the two runs that needed it took 88 s each, against about 300 s with the supply ramp before, and the figures are those of the whole run that README cites, which took the ramp there (f0 1.5939 MHz at -40 C and 3.0 V, held Q 8.247 to 12.651).
