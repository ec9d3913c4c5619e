# Q trim DAC (kq_dac)

kq_dac sets the gain stage's tail current from the 6-bit trim code. It mirrors the Q-path reference IB3 (I_ref, about 26.6 uA) into a fixed main current of (220/21) I_ref and adds 0 to 63 trim units of I_ref/21, so that

2 I3 = (220/21) I_ref (1 + code/220).

One LSB is 1/220 of the code-0 current, 0.455 % of I3_0, and the 63 steps span 28.6 % (dac bench at tt, schematic, 2026-12-25: step_pct 0.45445, span_pct 28.63). The main current and the unit were chosen so that the trimmed codes of both ranges at tt, slow_cold and fast_hot sit about the middle of the code range, with room on each side for the mismatch spread of the loop gain. Until then the DAC had 24 reference fingers and 252 main fingers (1/252 a step, 25.0 % span), and the corners trimmed at codes 30 to 45, with the 2 MHz range at slow_cold 18 codes from the top. The first cut had 36 reference fingers and a main current of 7 I_ref.

## Circuit

Every mirror device is made of the same finger, sg13_hv_nmos w=1u l=12u, at 1.26 uA. The reference has 21 fingers, the main current source 220, and bit k has 2^k. Ratios between the reference, the main current and the trim bits are therefore exact finger counts, and they hold at every corner without any systematic step at the MSB. At 1.26 uA the finger runs at gm/ID 4.0 (VGS 1.10 V, VDSsat 0.40 V at tt, from the sizing table). The kit's mismatch model then gives a unit sigma of about 1 % (7 mV um threshold term over 12 um², plus the current-factor and width terms), and the MSB transition, which involves all 63 units, has a differential non-linearity of about 0.08 LSB sigma.

The reference is a wide-swing cascoded diode. NIN is the gate of the 21-finger device, and a cascode of 21 w=1u l=1u fingers sits between NIN and its drain, so the reference sees the same VDS as every output (0.65 to 0.82 V over corners). With 36 fingers the gate stayed between 0.98 and 1.12 V at 26.6 uA over the corners run, and it sits somewhat higher with 24. The cascode gate VCB comes from two mirror fingers (2.5 uA) turned round by an sg13_hv_pmos mirror into a w=1u l=30u diode. IB3 enters through xlim, an sg13_hv_nmos of w=2u l=1u with its gate on VCC, which is in triode at the working current and saturates above it at every combination of MOS, passives, temperature and supply, so that ITAIL stays bounded while a solver's shunt overdrives the bias (note on bias convergence). Its ceiling is least at ss MOS with best-case rsil, 85 C and 3.0 V, where IB3 is largest and the gate drive least. Being in series, it leaves the reference current and every ratio as they were. The reference's gate sits at 1.09 to 1.32 V and the pin at most 0.28 V higher.

Each bit has its own cascode (one w=1u l=1u finger per unit) and a steering pair of sg13_hv_nmos switches. The pair sends the bit current either to ITAIL or to VCC, so the sources and cascodes carry a constant current whatever the code. Two inverters per bit buffer the QTRIM pin and drive the pair rail to rail. The main current reaches ITAIL through its own cascode of 110 w=1u l=0.5u fingers. These have the W/L of the other cascode fingers at twice the current and half the drain area, which keeps the capacitance on the tail node low.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VCC | supply | 3.0 to 3.6 V | |
| GND | supply | 0 V | |
| IREF | current in | 1.13 to 1.60 V | IB3 from kq_bias, through xlim into the reference |
| ITAIL | current in | 1.2 to 2.5 V | tail current 2 I3 of the gain stage |
| QTRIM0 to QTRIM5 | input | 0 or VCC | trim code, QTRIM0 the least significant bit |

## Performance

The figures below are from the schematic of the first cut (36 reference fingers) with an ideal 26.6 uA reference into IREF in place of kq_bias, and the tail held at VCC - 1.45 V. They were not repeated on the block alone after the changes to 24 and then 21 fingers. On the present block the dac bench gives 0.454 % for dac_step at tt.

| Quantity | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| largest step between adjacent codes (dac_step) | 0.397 % | 0.397 % | 0.397 % | 0.5 % |
| span, code 0 to 63 | 24.99 % | 25.00 % | 24.99 % | |
| change of ITAIL from 1.2 to 2.5 V, worst code | 0.034 % | 0.039 % | 0.030 % | 0.1 % |
| capacitance at ITAIL, code 0 to 63 (1 MHz) | 119 to 227 fF | 115 to 171 fF | 123 to 240 fF | |

With ten fixed-seed mismatch samples at tt (the kit's mismatch sections, seeds 1 to 10), the largest step of the 1/252 DAC lay between 0.398 % and 0.412 % (dac_step_mc, limit 0.5 %). The same bench gave 0.397 % at the four crossings (ss with best-case passives at 85 C, ff with worst-case passives at -40 C, ff at 85 C and 3.0 V, ss at 85 C).

ITAIL/IREF at code 33 moves by at most 0.016 % from 3.0 to 3.6 V, with the tail following VCC, and by 0.015 % from -40 to 85 C (tt, ideal reference). IREF presents 8.5 kohm with a pole at 1.4 MHz, since the mirror gates add about 13 pF.

## Supply current

The inverters draw only leakage at rest, and the cascode bias draws 3.0 uA from VCC. A trim unit that is steered away from ITAIL draws its current from VCC, so the DAC's own supply current is the cascode bias plus (63 - code) units of 1.26 uA. With the first cut's 0.74 uA units that was 49.5 uA at code 0, 26 uA at code 32 and 3.0 uA at code 63 (tt, 3.3 V).

## Testbench

benches/dac.sp feeds kq_dac from kq_bias (20 MHz range) with IB1 and IB2 into the core's diode loads. ITAIL is held through a 0 V sense source at the tail voltage of a whole klobiquad at code 0 on the 20 MHz range. benches/dac.py solves that filter's operating point first, with the same corner, sample and fallbacks as the AC benches, and then runs the staircase deck with the voltage it found, so the held voltage follows the corner, supply, temperature and mismatch sample (the bench prints it as tail_v). The six QTRIM pins are driven through 1 kohm from pulse sources with 20 ns edges, which step the code from 0 to 63 in one transient, 2 us per code after 10 us at code 0. ITAIL is sampled 100 ns before the end of each code and written to dac_codes.txt in the run folder as code and current. measure/dac.py reads that table and prints step_pct (the largest |I3(c+1) - I3(c)|/I3(c) in percent), lsb_pct (mean step over I3_0), span_pct and worst_code (the lower code of the largest step). A missing table, a garbled line, a missing or repeated code and a current that is not positive each stop it with an error. So does any current under 1 uA, which means a dead reference.

Note that step_pct is a ratio, so it does not see a reference current that is wrong but alive. The absolute tail current is judged by the rows of the core.

## Planted fault

tests/faults/dac_msb_half.patch draws the MSB source xm5 with 16 fingers in place of 32. ITAIL then falls by 15 LSB from code 31 to code 32, and step_pct reads 5.30 % at every corner run (limit 0.5 %), with worst_code 31.
