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

Q0 is a ratio of IB2 mirror currents and capacitors in the plan, so its drift comes from something the plan leaves out. The split above takes L as linear in I3, which is too rough to say which term moves. The model bench's terms say it directly.

## The model's terms at -40 and 85 C

`signoff sim signoff/klobiquad.toml model --corner slow_cold --samples 0 --at temp=-40,85` and the same at tt (--at temp=85, and the corner's own 27 C) were run on commit 1d8783f (extracted core, schematic bias and DAC) on 2026-12-25. The model's Q follows the transistors' within 1.5 % on the 2 MHz range at these points.

| Corner, range | Temp | s_g1 | g_d | a1 | A_G | Q0 | L | model Q |
|---|---|---|---|---|---|---|---|---|
| slow_cold, 2 MHz | -40 C | 155.7 uS | 400.0 uS | 0.3893 | 2.434 | 0.686 | 0.9474 | 12.74 |
| slow_cold, 2 MHz | 85 C | 151.5 uS | 397.4 uS | 0.3813 | 2.420 | 0.672 | 0.9224 | 8.38 |
| slow_cold, 20 MHz | -40 C | 1601.5 uS | 4024.7 uS | 0.3979 | 2.361 | 0.699 | 0.9394 | 11.36 |
| slow_cold, 20 MHz | 85 C | 1560.4 uS | 3943.4 uS | 0.3957 | 2.347 | 0.695 | 0.9285 | 9.40 |
| tt, 2 MHz | 27 C | 171.1 uS | 437.5 uS | 0.3910 | 2.376 | 0.689 | 0.9287 | 9.46 |
| tt, 2 MHz | 85 C | 168.7 uS | 433.4 uS | 0.3892 | 2.373 | 0.685 | 0.9232 | 8.71 |

Every transconductance of the biquad (s_g1, s_g2, s_g3) falls by 2.6 to 2.7 % from -40 to 85 C at slow_cold on both ranges, as the PTAT current over rppd and the emitter resistance give. The node-1 conductance g_d falls with them on the 20 MHz range (2.0 %) but only by 0.65 % on the 2 MHz range. Since a1 = s_g1/g_d and Q0 goes as sqrt(s_g2 s_g3)/g_d, both lose about 2 % there, and the loop gain loses 2.6 %, which with 1 - L near 0.05 moves Q from 12.7 to 8.4.

The part of g_d that does not fall is a conductance of fixed size on node 1, which weighs ten times more on the 2 MHz range, whose currents are ten times smaller. The gain pair is the one load of node 1 whose current does not change with the range: its bases present gm/beta per side, with gm near 6 mS (156 uA a side at code 32). beta of an npn13G2 Nx=10 at 50 uA, from a DC sweep of the base current on one device, is about 780 at -40 C and 300 at 85 C with hbt_wcs, and 770 at 27 C with hbt_typ. The pair's input conductance therefore rises from about 8 to 20 uS, 3 % of g_d on the 2 MHz range and 0.3 % on the 20 MHz range. Had g_d fallen by 2.7 % like the transconductances, it would read 389 uS at 85 C on the 2 MHz range, so the shortfall is 8 uS there, of the size of that rise. On the 20 MHz range the shortfall is 27 uS, which the pair's bases alone do not explain, and which is a smaller share of g_d. The output conductance of node 2 doubles over the same span (0.28 to 0.54 uS on the 2 MHz range) but enters Q0 as g_o/C2 against g_d/C1, 0.3 %.

The cure has to take the gain pair's base current off node 1, for example with followers in front of the pair, which lowers the pair's emitters by one VBE and so needs the DAC's tail to work below its present 1.2 V floor. Nothing was changed yet. The same model bench at tt and -40 C stopped in its block deck (timestep too small in the adder's xq1 during the supply ramp that starts kq_core_open), so the tt rows of the table are at 27 and 85 C only.
