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

## Open: the redrawn cores overdrive on a 1 us ramp

On a 1 us supply ramp both cores run at about four times their currents while VCC rises, and recover only in 1 us (q core) to 10 us (f core), since the mirror line is pulled back up by the reference current alone (1.7 and 0.33 uA) while the left devices saturate. At slow_cold and fast_hot ngspice then stops in the core's gain pair (xcore.x262) before the ramp ends. With the cell before the redrawn cores the same runs settled in 0.32 and 0.20 us. A start-up cap of 54 fF in place of 0.22 pF with 16:1 detectors did not help at fast_hot, and was not kept. Not fixed.

## Open: the core stops on a 1 ms ramp

In a scratch run at tt with an earlier state of this change (shared start-up), the bias cores ran from VCC about 1.5 V on a 1 ms ramp, and node 2's common mode of the core then fell to about 0.16 V at VCC 1.65 V, under node 1, and climbed with VCC. In the sign-off runs of the cell as drawn, ngspice stops in the gain pair (xcore.x262) at VCC 1.5 to 2.0 V at all three corners. The design review saw the same with the cell before. It lies in the core and is not fixed here.

## ngspice traps met while writing the tables

`wrdata file -i(a) -i(b)` is read as one expression, the difference of the two currents, so each vector is given a name with let first. Operating-point values of a device (such as @n.x1.nsg13_hv_nmos[gm]) are kept during a sweep only when they are listed in save before it, otherwise every row holds the last point. A clamped figure such as 100 (p - 1) (p gt 1) prints as -0.000000e+00 when p is under 1, so the bench takes abs() of it to avoid a negative sign.
