# Filter core: failures met and their fixes

## Range-to-range mirror ratio

The first tail sinks used sg13_hv_nmos at L = 2 um. The figures here come from operating points of the core's schematic at tt with ideal bias currents. The reference diode sits at its gate voltage while the tails sit 1 V higher, and in weak inversion at 2.65 uA the mirror gave 8.58 against 8.22 at 26.5 uA. Together with the parasitic loss at 20 MHz this put the two ranges 6.7 % apart in f0 per unit of IB2, which left no room for the rppd and cmim spread on both ranges at once. The I2 group (reference, three tails and the common-mode tail) was lengthened to L = 4 um at the same density, which brought the ratio difference to 2 %.

## Range ratio spread from the I2 reference diode

Under mismatch the range ratio at tt scattered by 0.87 % rms in the five sign-off samples (9.875 to 10.147) against the 9.9 to 10.1 of range_ratio_mc. A threshold error of the I2 group's reference diode xmb2 (96 um2, 0.71 mV) moves every tail by gm/ID times that error, near 14 per volt at 2.65 uA and 6 per volt at 26.5 uA, so it does not cancel between the ranges. With only the I2 sinks left with mismatch the schematic core's ratio scattered by 0.65 % rms, with every other device 0.12 %. Drawing every I2 sink finger 24 by 8 um instead of 12 by 4 um, at the same density, halved it to 0.32 % in scratch runs of the schematic core. On a scratch copy of the extraction the five samples' rms about the nominal fell from 0.87 to 0.54 %, and sample 5 still gave 10.104. The change is proposed and not made, since the core is laid out; the note on the spread under mismatch gives the runs and the re-centring of the ratio that it needs.

## Held Q drift with ideal bias sources

In the first AC runs of the core's schematic at tt, outside the sign-off benches, the bias and DAC were ideal PTAT sources. With the code held, Q went from 10.1 at 27 C to 12.5 at -40 C and 8.8 at 85 C. The gain stage's gm VT/IC read 0.986, 0.975 and 0.966 at -40, 27 and 85 C, so the model's emission coefficient moves with temperature and an ideal VT/R source does not follow it. With the rsil ΔVBE core of kq_bias, whose ΔVBE carries the same coefficient, the held Q at tt stays between 8.9 and 10.5.

## Self-heating network and the operating point

With the kit's default selft=1 the operating point of the whole filter failed at many cold points, with "The temperature limiting function received NaN" in the log, and where it converged the 2 MHz AC gain of the schematic at tt and code 63 was 45 against 19 with selft=0. A lone npn13G2 at 5 uA gives the same gm either way within 0.1 %, and the model's own thermal resistance (about 1.4 kK/W at Nx = 10) gives a rise of a few mK at the currents used here. Every npn13G2 of the project was given selft=0.

## Scattered operating-point failures

Even with selft=0 the operating point failed at about one point in six over temperature, supply, code and range, and a different shunt or gmin only moved the failures. A sweep with ideal sources in place of kq_bias converged at every point, so the bias block is where Newton loses its way, as the bias notes record. The benches that drive ngspice interactively try four fixed sets of rshunt and gmin in turn at each point, and then take the operating point from a supply-ramp transient given back as nodesets. A point that none of these solves fails its row.
