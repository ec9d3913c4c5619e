# Benches: failures met and their fixes

## Temperature lost on reset

In the interactive benches a trim at 27 C is followed by measurements at the run's own temperature, with alterparam and reset between them. reset reloads the deck and brings back its .temp, so a temperature set before it was silently lost and the trim could run at the corner's temperature. The temperature is now set with `option temp` after every reset.

## Fallback operating point

When gmin and source stepping both fail, ngspice falls back to a transient operating point. On the 2 MHz range of the schematic at tt that fallback gave AC results that changed with the integration method (Q 9.59 with gear, 10.93 with trap) and disagreed with a transient of the same circuit. The session now treats the fallback as a failure rather than reporting a Q.

## A vector lost between plots

The common-mode step bench measures both ranges in one deck. The overshoot of the first range was a vector of the first transient's plot, and after the second transient the comparison of the two read "vector not available". The comparison now names the first plot explicitly (tran1).

## Noise with a restricted save list

The dynamic-range bench first ran .noise in a deck that saves only the outputs, and ngspice answered "no data saved for Noise analysis". The bench now runs its transients first and issues `save all` just before the noise analysis, so the transients keep their short save list.

## Integration band against the written sweep

The noise sweep's limits are written with six significant digits, and the integration band was taken from the unrounded values, so the band fell a few parts per million outside the sweep and the integration refused it. The band is now rounded exactly as the command is written.

## Scale of a temperature sweep taken as a node

The end state of the supply ramp is given back as nodesets, and the first column of its wrdata file, the scale, was left out by its name, time. When the operating point was also taken from a sweep of temperature, that filter still named time, while a sweep's scale is named temp-sweep, so the scale was written as a nodeset on a node that does not exist. The scale is now taken as the first column of the file, whatever its name.

## Plots refused the sign-off run

doc/plots.py first held its --source against the netlist column of the run's values.csv, taking "configured" for the extracted core. In the clean-clone run of commit 4476d05 that column reads "schematic" on every row, because kq_bias and kq_dac stay schematic, although every bench simulated the extracted core. The script stopped at the held-Q figure. It now reads the source from the cells that signoff gave the ac_2m bench at tt, which mark an extracted cell with "* kq_core, extracted by the project", and the figures were drawn from that run.
