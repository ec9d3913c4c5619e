# Bias: failures met and their fixes

## A dead core looked alive to a voltage detector

The first start-up sensed each core by the voltage of its nmos clamp node. At slow_cold the q core's operating point came out dead, with the clamp node at 0.97 V from the leakage of the mirror through the nmos and npn13G2 diodes, which was enough to switch the start-up off. The detector now senses current: a small pmos copy of each core's mirror feeds an nmos diode, and a dead core gives it only leakage.

## A half-on kick passes the 20 % gate

With a weak sink of 0.7 uA against a detector that gave little more at ff with wcs passives, -40 C and 3.6 V, the node that held the kick off sat at 2.36 V instead of near VCC. The kick stayed partly on and raised the f core's current by 13 %, which is inside the start-up row's 20 % band. The detectors were made ten times stronger than the weak source. bias_step.sp prints start_peak_v so that a kick that stays on is visible at every corner.

## The kick gate was carried up by the ramp

A pmos kick whose gate had to be held low by a 0.2 uA sink followed VCC through its capacitance during a 10 us ramp, and the cores only started at 2.4 to 2.8 V (ss, 85 C). The kick is now an nmos whose gate start is pulled high by the weak stack and by a 0.22 pF cap_cmim from VCC. The cores start by 2.1 V on a 10 us ramp and by 2.1 V on a 1 ms ramp, where the stack alone acts.

## Operating point at 3.0 V and -40 C

With kq_bias in place the operating point of the whole filter failed at 3.0 V and -40 C ("Transient op failed, timestep too small"), while the core with ideal bias sources converged. kq_bias alone failed at 2 of 32 supply, temperature and corner points. More iterations (itl1) did not help, and gmin and source stepping made every point fail. rshunt=1e12 made all points converge with both cores running. The kit's resistors and npn13G2 carry thermal nodes with almost no conductance to ground, which is the likely cause.

## ngspice traps met while writing the tables

`wrdata file -i(a) -i(b)` is read as one expression, the difference of the two currents, so each vector is given a name with let first. Operating-point values of a device (such as @n.x1.nsg13_hv_nmos[gm]) are kept during a sweep only when they are listed in save before it, otherwise every row holds the last point. A clamped figure such as 100 (p - 1) (p gt 1) prints as -0.000000e+00 when p is under 1, so the bench takes abs() of it to avoid a negative sign.
