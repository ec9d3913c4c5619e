# Held Q over temperature

With the code held from the trim at 27 C, the held Q rises when cold and falls when hot. The worst case is the 2 MHz range at slow_cold, 12.5 to 12.7 at -40 C and 8.2 to 8.3 at 85 C in the clean-clone run of commit 08804d6, inside the 7 to 13 rows but well outside the plus or minus 15 % that the plan aims at. The crossings show the slope mostly with worst-case passives and HBT (note on crossings).

## Split into Q0 and loop gain

Since 1/Q = (1 - L)/Q0 and the trim scales the loop gain L with I3, which the DAC moves from 1 to 1.25 times its code-0 value, two codes at one temperature give both terms. With L0 the loop gain at code 0, 1/Q(0) - 1/Q(63) = 0.25 L0/Q0. The runs used Filterbench's AC run at codes 0 and 63, 3.6 V (where Newton converges at every temperature without the sweep of temperature), -40, 27 and 85 C, with the sign-off's netlists (extracted core, schematic bias and DAC) of the clean-clone run of commit 08804d6, from a scratch script outside the repository. The split takes L as linear in I3, which holds only roughly: at tt on the 2 MHz range it puts Q at the trimmed code 13 % under the measured one.

| Corner | Range | Q0 at -40, 27, 85 C | L0 at -40, 27, 85 C |
|---|---|---|---|
| tt | 2 MHz | 0.822, 0.770, 0.716 | 0.784, 0.789, 0.797 |
| slow_cold | 2 MHz | 0.725, 0.708, 0.704 | 0.796, 0.786, 0.776 |
| fast_hot | 2 MHz | 0.907, 0.862, 0.834 | 0.772, 0.778, 0.782 |
| tt | 20 MHz | 0.939, 0.891, 0.849 | 0.770, 0.776, 0.782 |
| slow_cold | 20 MHz | 0.873, 0.806, 0.738 | 0.779, 0.787, 0.797 |
| fast_hot | 20 MHz | 0.986, 0.964, 0.932 | 0.763, 0.766, 0.771 |

Q0 falls with temperature at every corner and on both ranges, by 3 to 16 % from -40 to 85 C. The loop gain rises with temperature by 1.0 to 2.3 % in five of the six cases, which works against the fall of Q0. On the 2 MHz range at slow_cold the loop gain falls by 2.5 % instead, so both terms lower Q when hot, and with 1 - L near 0.07 at the trimmed code that gives most of the slope.

Q0 is a ratio of IB2 mirror currents and capacitors in the plan, so its drift comes from something the plan leaves out, such as the output conductance at node 2 or the emitter and base resistances of the biquad's devices, and the loop gain's change of sign points at the 2 MHz range's small currents or the MOS corner. Neither was isolated, and nothing was changed.
