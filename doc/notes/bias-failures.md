# Bias: failures met and their fixes

## A dead core looked alive to a voltage detector

The first start-up sensed each core by the voltage of its nmos clamp node. At slow_cold the q core's operating point came out dead, with the clamp node at 0.97 V from the leakage of the mirror through the nmos and npn13G2 diodes, which was enough to switch the start-up off. The detector now senses current: a small pmos copy of each core's mirror feeds an nmos diode, and a dead core gives it only leakage.

## A half-on kick passes the 20 % gate

With a weak sink of 0.7 uA against a detector that gave little more at ff with wcs passives, -40 C and 3.6 V, the node that held the kick off sat at 2.36 V instead of near VCC. The kick stayed partly on and raised the f core's current by 13 %, which is inside the start-up row's 20 % band. The detectors were made ten times stronger than the weak source. bias_step.sp prints start_peak_v so that a kick that stays on is visible at every corner.

## The kick gate was carried up by the ramp

A pmos kick whose gate had to be held low by a 0.2 uA sink followed VCC through its capacitance during a 10 us ramp, and the cores only started at 2.4 to 2.8 V (ss, 85 C). The kick is now an nmos whose gate start is pulled high by the weak stack and by a 0.22 pF cap_cmim from VCC. The cores start by 2.1 V on a 10 us ramp and by 2.1 V on a 1 ms ramp, where the stack alone acts.

## Operating point at 3.0 V and -40 C

With kq_bias in place the operating point of the whole filter failed at 3.0 V and -40 C ("Transient op failed, timestep too small"), while the core with ideal bias sources converged. kq_bias alone failed at 2 of 32 supply, temperature and corner points. More iterations (itl1) did not help, and gmin and source stepping made every point fail. rshunt=1e12 made all points converge with both cores running. The kit's resistors and npn13G2 carry thermal nodes with almost no conductance to ground, which is the likely cause.

## The nmos collector clamp left Newton without a path

The figures of this and the next seven sections come from scratch copies of the bias step and start-up decks and of the cell alone, run by hand outside the repository on 2026-12-25 at tt unless a corner is named.

Each core held the collectors of its sixteen right-hand npn13G2 about 0.3 V above their bases with an nmos clamp, whose gate came from an nmos diode and an rppd level shift in the left branch. Newton found no operating point of the whole filter from zero at -40 C and 3.0 V, and with the q core's diode split into five instances it failed even at 27 C (note on bias convergence). The clamp and the level shift were removed. The degenerated devices are now diode-connected and drive the joined bases, and the left collectors run into a small nmos diode whose copy feeds the mirror's reference. The right devices see one VBE from collector to emitter and the left ones the 1.0 V of that diode. Every node then has a diode or a resistor to conduct through, and the 72-point sweep converges everywhere.

## A high-gain loop rang

The first redrawn core had no diode on the left collector node, only the gate of the nmos that feeds the reference. The loop gain was then about a thousand, with the dominant pole on that node and a second one on the mirror line, which a reference current of 1.7 uA charges slowly. The bias step bench gave 273 % overshoot on IB2 and IB3 moved 11 % after the supply step, so the loop oscillated. An nmos diode (xmx_q, xmx_f) on the node takes an eighth of the left branch, which brings the loop gain to about 16. The seven left devices against 128 right ones keep N = 8 with that eighth taken away.

## The cascode line was a second slow pole

With the diode in place the overshoot was still 52 %. The cascode line hangs from the mirror line through the 265 kohm and 1.36 Mohm of xrb_q and xrb_f, which with the cascode gates makes a pole near 0.5 MHz. A cmim across each resistor (2 pF and 0.7 pF) removes it. A cap from the mirror line to ground instead let IB3 jump 12.6 % on the 100 mV supply step, and one to VCC delayed the start-up past 20 us. With RANGE low the f core lacks the gates of cells 2 to 10 and overshot 19 %. Drawing cell 1 as a 4 by 4 array put enough gate on the line to bring that to 1.3 %.

## A weak kick held a core past its point

Kicks limited to a fraction of the reference current, with detectors on the left collector node, were tried to save the detectors' supply current. Where the kick overdrove a core, its left devices saturated and pulled that node to ground, so the detectors read the core as dead and the kick stayed on: a second stable state at two to four times the currents. The detectors sense the mirror current again, as before, so an overdriven core turns the kick off, and they are five to ten times smaller than before (57 and 55 nA).

## Without the start-up cap the cores started after the ramp

With the 0.22 pF from VCC to start removed, the stack (four pmos of 0.5 by 100 um, about 0.1 uA) had to charge its own gate load of about 0.5 pF, so start stayed under 0.3 V through a 10 us ramp. The cores started only at 12 us and overshot to 2.6 and 4 times their currents. The cap is back. The state at DC does not depend on it, and a 1 ms ramp starts on the stack alone.

## A longer IB2 cell drifted the range ratio over temperature

Cell 1 was first made 4.4 times longer (L 22 um) for its area. Its threshold and its temperature coefficient then differed from those of the switched cells at L 5 um, and the ratio of the IB2 currents moved from 10.511 at 27 C to 10.545 at -40 C and 10.492 at 85 C, against 10.511 to 10.513 before. Cell 1 is now a 4 by 4 series-parallel array and each switched cell a 2 by 2 array of L 5 um devices, which tracks to 10.510 to 10.512 over the three corners.

## A range switch on the mirror line upset the f core

With the gates of cells 2 to 10 switched between the mirror line and VCC, switching to the 20 MHz range joined about 3.5 pF of gate at VCC to the f core's mirror line. The f core's current collapsed, its detector let the kick on, and the kick overdrove both cores. The power bench, which switches RANGE and the code at 5 ns, read 5.25 mW at 2 to 4 us against 5.52 mW once settled after 10 us, and the mode change bench showed start at 0.85 V. The switched cells now stay on the mirror line and their cascodes are switched, and the supply current of that bench settles to within 0.4 % by 2 us and to 0.01 % by 6 us.

## A shared start-up kept one core overdriven

With one start node and the two detectors in series, a core that started first stayed kicked until the other ran. On a 1 us ramp the q core then ran at four times its current for some microseconds, and ngspice stopped in the core's gain pair (timestep too small in xcore.x262). Each core now has its own stack, cap, detector and kick.

## A long pmos stack broke the 1 us ramp in ngspice

The figures of this and the next two sections come from scratch copies of the start-up decks (extracted core, RANGE high, code 32) and of the weak source alone, run by hand on 2026-12-25 outside the repository, and from `signoff sim signoff/klobiquad.toml startup_1us startup_1ms startup bias_step --corner <corner> --samples 0` on the cell as changed here.

The weak source of each start-up was a stack of four sg13_hv_pmos of w 0.5 um and l 200 um with their gates on GND. On a 1 us ramp ngspice drove the inner nodes of the stacks far outside the supply: at tt, w1_q and w3_q reached -16.4 and -16.8 V by 0.3 us, and the run stopped with "timestep too small" at 0.62 us. With other kicks the nodes were still at -4 to -6 V at the end of the ramp and snapped back in a few ns, and the run stopped there (1.01 us). ngspice names a device of g3 (xcore.x241, the first of 22 in parallel) in every case, which hid the cause. The stack alone, with the start cap and a diode load, stops at the end of the ramp as well ("trouble with node a1", inner node at -18.7 V). Sixteen devices of l 50 um reach -8.9 V. The node is left to the channel charge of the long devices, which the quasi-static model moves to the ends at once, while a real channel of 200 um fills in tens of microseconds, so the swing is an artefact of the model in a fast ramp and not a circuit state.

The weak source is now a short pmos (w 0.5 um, l 2 um) for each core, a 36th copy of a diode (xmwd) fed by an rppd of 1.36 Mohm (xrw, as xrb_f). It gives about 50 nA at 3.3 V as before and has no floating inner node. Its branch adds 2.0, 1.5 and 2.5 uA of supply current at tt, slow_cold and fast_hot (bias alone into nmos diodes, 3.3, 3.0 and 3.6 V: 129.47, 105.44 and 156.92 uA against 127.51, 103.92 and 154.42 uA), and the outputs do not move.

## A kick on the mirror line opened the core's loop

With the new weak source and the old kick, an nmos of w 4 um and l 1 um pulling the mirror line down, the 1 us ramp ran through at tt and slow_cold but the cores ran at up to 4 to 9 times their currents (IB2 peak 7.4 and 9.5 times its final value, IB3 5.2 and 5.8 times). The loop is open as soon as the kick draws more than the reference current (1.7 uA in the q core, 0.33 uA in the f core): the left devices then take the whole left branch, their collectors saturate, xmf_q and xmf_f carry nothing, and only the reference diode pulls the mirror line back. The f core took 9.8 us (tt) and 11.8 us (slow_cold) to settle, and the core's tails at three to four times their current pulled node 2 down to saturate g2. At fast_hot the run stopped at 0.91 us in that state.

The kick is now a pmos (xms_q, xms_f, w 1 um, l 4 um) that feeds the left collector node. Its gate kick_q (kick_f) is pulled down by an nmos on the start node and held up by another 36th copy of the weak source once start falls. The left devices take the extra current, so while kicked the core runs at ln(8 + 18 Ik/I)/ln 8 times its current and the loop stays closed whatever the kick. The detectors, the start caps and the start nodes are unchanged, so bias_step reads the same node. A full inverter in place of the weak pull-up worked as well in the ramps but made plain op from zero fail at tt, -40 C, 3.0 V, code 0 and 20 MHz range, besides the point at code 63 that already fails (scratch copies of those two sweep points).

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| startup_1us, settling | 7.402 us | 8.499 us | 5.397 us |
| startup (10 us ramp), settling | 3.638 us | 5.15 us | 1.116 us |
| IB2 peak over final, 1 us ramp (scratch) | 1.79 | 1.96 | 1.66 |
| IB3 peak over final, 1 us ramp (scratch) | 1.43 | 1.44 | 1.40 |
| start_peak_v (bias_step) | 8.8 mV | 7.8 mV | 11.0 mV |

The 10 us ramp settles later than with the old kick (0.47, 3.54 and 0.08 us), because the f core now starts on a few uA instead of a hard pull on its mirror line. The bias_step figures are those of the cell before to within 0.01 % and 0.01 us. At tt, `signoff sim signoff/klobiquad.toml opsweep --corner tt --samples 0` still fails at the one point it failed at before (-40 C, 3.0 V, code 63, 20 MHz range), and `signoff sim signoff/klobiquad.toml power mode_change --corner tt --samples 0` gives 5.572 mW (5.5656 mW before) and 1.43 us of mode-change settling. The other corners of these benches were not run.

## Node 2 falls under node 1 on a slow ramp

It lies in the core, and every run of the 1 ms ramp stopped there before the change below: the sign-off runs of the new start-up at 0.670 ms (tt, VCC 2.21 V), 0.554 ms (slow_cold, 1.66 V) and 0.560 ms (fast_hot, 2.02 V), and the clean-clone run of 8a956df at 0.67 ms (tt). The bias is not involved: at tt, IB1, IB2 and IB3 are at 86 to 91 % of their final values at VCC 1.5 V and within 1.5 % from 1.7 V.

A scratch copy of the tt deck with steps of at most 20 ns (the bench allows 2 us) runs through and shows the event. Up to VCC 1.45 V node 2 sits at VCC, because g2's tail (TAIL2 at VCC minus two VBE) has no headroom. At 1.50 V g2 turns on and node 2 falls to 0.135 V within 3 us, 0.7 V under node 1, so g2 saturates. The common-mode loop of node 2 cannot act: its sense pair xmn1a and xmn1b has its gates on TAIL2, and TAILCM stays at 0 V until VCC exceeds two VBE plus the pair's VGS and xmtc's saturation voltage, about 2.2 V at tt. Meanwhile the fixed load xmp1 and xmp2 carries only three quarters of g2's current, so nothing holds node 2 up. At VCC 2.21 V the loop wakes and node 2 jumps from 0.74 to 1.46 V in 0.5 us. The run with 2 us steps stops at either edge. Which corner stops is a matter of the step history: the clean-clone run gave 0 us at slow_cold with the cell before, while a scratch copy of the same deck and cell stopped at 0.807 ms. With the schematic core (cells/kq_core.spice in place of the extraction) the runs stop at 0.456, 0.807 and 0.560 ms.

The change, in kq_biquad, moves the sense gates from the emitters to the nodes: xmn1a and xmn1b on N1P and N1N, xmn2a and xmn2b on N2P and N2N. The loop then needs one VBE less supply, about 1.6 V at tt, near the 1.5 V where g2 turns on, and node 2 follows node 1 from there. Because the gates no longer see g3's lower VBE, xmn1a and xmn1b go from w 20 um (ng 4) to w 12 um (ng 2), so that node 2 sits as close to node 1 as before. In a scratch copy of the schematic core with this change and the new start-up:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| 1 ms ramp | runs through, settled by the end of the ramp | same | same |
| lowest node 2 minus node 1, VCC above 1.2 V | -3.4 mV | -3.5 mV | -3.6 mV |
| node 2 minus node 1 at the end, changed / as drawn | -3.3 / -4.8 mV | -3.4 / -3.7 mV | -3.6 / -5.3 mV |
| 1 us ramp, settling, by the bench's 1 % rule with final values at 40 us | 7.39 us | 8.48 us | 5.38 us |

The change was then drawn (note on the core floor plan) and run on its extraction with `signoff sim signoff/klobiquad.toml startup_1ms startup_1us cm2_step --corner tt,slow_cold,fast_hot --samples 0` (working tree of 2026-12-25): startup_1ms 0 us at all three corners, startup_1us 7.402, 8.499 and 5.396 us, and a node-2 common-mode overshoot of 0.056 to 1.87 %, against 0.045 to 3.18 % with the sense on the emitters in the clean-clone run of commit 8a956df.

## ngspice traps met while writing the tables

`wrdata file -i(a) -i(b)` is read as one expression, the difference of the two currents, so each vector is given a name with let first. Operating-point values of a device (such as @n.x1.nsg13_hv_nmos[gm]) are kept during a sweep only when they are listed in save before it, otherwise every row holds the last point. A clamped figure such as 100 (p - 1) (p gt 1) prints as -0.000000e+00 when p is under 1, so the bench takes abs() of it to avoid a negative sign.
