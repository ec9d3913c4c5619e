Design review
=============

The plan was reviewed before design against the specification, and a second
review of the plan found two more cases (S1 and S2). Each finding is listed
with the fix taken into the design and the sign-off row, test or run that
covers it. Rows named here are rows of the specification in the sign-off
configuration unless marked as the project's own.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The npn13G2 emitter resistance is no ratio. With single small devices
       the 20 MHz loop is about 12 % stronger than the 2 MHz one and Q moves
       from 6.7 to 14 over temperature with the code held.
     - serious
     - Every loop transistor is built from repeated Nx = 10 instances, with
       pairs and diodes at equal current density, so that RE stays under 1 %
       of re at the 20 MHz currents. The netlist comments give RE/re for each
       loop device.
     - q_trim_20m, q_held_2m and q_held_20m at every corner.
   * - R2
     - Dynamic range does not close with plain pairs: about 37.8 dB at 27 C
       and 36.6 dB at -40 C, with the gain stage noise alone taking slow_cold
       to 39.8 dB.
     - serious
     - Linearised stages, C1 of 12 pF, a noise budget at the summing node and
       every pair's nonlinearity in the model. The first cut keeps plain pairs
       (see the datasheet) and measures the dynamic range from the schematic.
     - dr_2m and dr_20m on the model (pending until the model exists). The
       schematic estimate at tt by ``make dr`` gives 41.5 dB on the 2 MHz range
       and 37.8 dB on the 20 MHz range, with 1 % THD at about 22 mV peak.
   * - R3
     - A load of 10 kohm per side returned to ground draws 0.24 mA per side
       and takes the power from 5.0 to 6.6 mW.
     - serious
     - The load is 20 kohm differential returned to the output common mode,
       with 1 pF per side.
     - power_20m.
   * - R4
     - With I_LSB at exactly 0.5 % of I3_0 about half of the mismatch samples
       fail the step limit.
     - serious
     - I_LSB is 0.4 % of I3_0, so the span is 25.2 %.
     - dac_step and dac_step_mc.
   * - R5
     - A loop gain just above 1 gives a limit cycle that a large step rings
       down toward, and an AC magnitude search cannot tell L = 1.07 from
       L = 0.93.
     - serious
     - Steps of 0.5 mV with the final DC removed and windows placed by the
       Q = 13 envelope time constant. The trim search reads the phase at the
       peak and counts an inverted peak as too high.
     - decay_2m and decay_20m. The trim search and the phase rule have
       known-answer tests with an inverted peak.
   * - R6
     - An input set from the AC gain gives only 14.7 mV at the output, so HD3
       reads 5 dB better than at a true 20 mV.
     - serious
     - The HD3 bench adjusts its input in transient until the output
       fundamental is 20 mV peak within 2 % and prints the input and the Q at
       that level.
     - hd3_2m and hd3_20m at every corner.
   * - R7
     - A start-up row judged against typical values fails every corner but tt,
       and judged against its own final values passes a dead core.
     - serious
     - Values at 100 us are final, and no figure is printed unless each lies
       within 20 % of its hand value at the run's corner.
     - startup at every corner.
   * - R8
     - With nf, RE and parasitics the 20 MHz range lands at 14.9 MHz at
       slow_cold.
     - minor
     - I2 is set from a tt run of the whole filter, with tt near 0.96 of
       nominal.
     - f0_2m and f0_20m at slow_cold and fast_hot.
   * - R9
     - The output common mode reaches VCC - 0.73 V at fast_hot, above the
       old top of the input window.
     - minor
     - Input window VCC - 1.25 V to VCC - 0.70 V, and Nx = 1 output followers.
     - vce drives both ends of the input window.
   * - R10
     - The CPU table left out extraction and fault reruns.
     - minor
     - Faults are aimed at the short dac bench.
     - The README records the time of the whole sign-off run (9.4 minutes on
       7 cores for the schematic).
   * - S1
     - Held Q is never checked under mismatch. A 2 mV offset in the rsil
       ΔVBE loop adds 3.7 % to I3 at 27 C and 4.8 % at -40 C, and trim removes
       only the first.
     - serious
     - The Q-path ΔVBE loop of kq_bias is closed by npn13G2 matching, with no
       MOS amplifier in it. Simulated on the schematic of kq_bias as first
       drawn (the bias design note gives the runs): a 2 mV offset in its pmos mirror moves
       IB3 by -0.61, -0.52 and -0.46 % at -40, 27 and 85 C, and a 2 mV offset
       between its npn bases by 4.7, 3.6 and 3.0 %, which leaves +1.1 % and
       -0.6 % after a trim at 27 C.
     - q_held_2m_mc and q_held_20m_mc, rows of the project's own: five
       fixed-seed samples, each trimmed at 27 C and 3.3 V, then measured at
       -40 and 85 C and 3.0 and 3.6 V.
   * - S2
     - No bench can see instability in the common-mode loop of node 2, and
       the step bench of the bias loops is missing.
     - serious
     - Node 2 carries a third of C1 as capacitance to ground, which gives its
       common-mode loop a dominant pole.
     - cm2_overshoot, a row of the project's own: a common-mode current step
       into node 2 on both ranges at every corner (schematic until the core is
       drawn). The bias loops are stepped by bias_step, with rows on their
       overshoot and settling.
