# Q trim DAC: failures met and their fixes

## Errors in the control block do not fail the run

ngspice reports an invalid expression inside a .control block and carries on with exit status 0. In an early version of the dac testbench, two vectors were defined in the transient plot and then read after `setplot new`, so every sample failed. The table was still written, holding the initial contents of `vector(64)`, that is 0 to 63 as currents. The testbench now fills the current column with -1 before sampling, so that any code that is not sampled reaches measure/dac.py as a non-positive current and fails the run.

## echo keeps six digits

`echo $&vector` prints a value with six significant digits, which would quantise a 0.4 % step to about 0.03 % of itself and hides a small DNL. The testbench writes its table with `wrdata`, which keeps nine digits, with the code as the plot's scale (`setscale`, `wr_singlescale`).

## Drain capacitance of the main cascode

The first main cascode had 252 fingers of w=1u l=1u, which put 190 to 310 fF on ITAIL over corners and codes. The fingers were changed to w=1u l=0.5u, 126 of them, at the same W/L and current density. The capacitance fell to 115 to 240 fF, and the change of ITAIL from 1.2 to 2.5 V rose from 0.021 % to 0.040 % at worst, still under the 0.1 % that the gain stage needs.

## A weak reference source passes the step row

With a stand-in reference whose pmos mirror sat in triode, ITAIL came out 16 % low and the step figures were unchanged, because step_pct is a ratio of currents from the same reference. The dac rows therefore do not guard IB3 or the 7 I_ref ratio. These are judged by the core's Q rows. A dead reference leaves only leakage on ITAIL, which can give any step figure, so measure/dac.py refuses a table with any current under 1 uA.

## The input limiter clipped IB3 at slow MOS with best-case rsil

xlim was first drawn at w=1u l=1u, sized from its ceilings at slow_cold, tt and fast_hot alone. At ss MOS with best-case passives, 85 C and 3.0 V its ceiling is 28.5 uA, while the rsil ΔVBE core gives 31.6 uA there, since best-case rsil and heat both raise IB3. 1.46 V fell across xlim, the bias output left saturation and IB3 was held at 0.905 of its value at 3.3 V. ITAIL follows I3, and Q = Q0/(1 - L) turned that loss into a held Q of 4.31 (2 MHz) and 4.37 (20 MHz) at the crossing ss_bcs_hot, against 7 to 13. No CI corner puts slow MOS against low-value rsil, and the crossings had last run before xlim existed.

xlim is now w=2u l=1u, whose ceiling lies above IB3 at every combination of MOS, passives, temperature and supply (note on bias convergence), and the held Q there is 9.31 and 9.27. The crossing is kept as the rows q_held_2m_ss_bcs_hot and q_held_20m_ss_bcs_hot in benches/crossings.toml, which `make crossings` runs.
