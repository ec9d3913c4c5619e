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
     - dr_2m and dr_20m on the model, met at every corner on the extracted
       core (datasheet). The first cut's schematic estimate at tt gave
       41.5 dB on the 2 MHz range and 37.8 dB on the 20 MHz range, with 1 %
       THD at about 22 mV peak.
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

Review of the first landing and of the revised plan
---------------------------------------------------

The first landing was read as a design review and its benches were run beyond
CI (R11 to R19). The revised plan was then reviewed once more by reading, hand
arithmetic and a normalised loop model (R20 to R29). Each finding below names
the fix taken into the design and the row, test or run that covers it. Rows
marked as the project's own are in signoff/klobiquad.toml beside the
specification's.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - Dynamic range misses with plain pairs: the schematic estimate gave
       37.8 dB at tt and 36.9 dB at slow_cold on the 20 MHz range, with 1 %
       THD at 17 to 22 mV peak output and Q near 6 at 20 mV.
     - serious
     - g1 and g3 are 1:4 multi-tanh doublets, each half on its own tail. The
       tail fingers of g1, g2 and g3 are re-solved so that the diode loads
       carry the same current as before (a1 = 0.40, Q0 = 0.70, both finger
       and capacitor ratios). The gain stage runs at 1.5 times the current
       with 5 rsil units in place of 6, which lowers its noise at the same
       A_G.
     - dr_2m and dr_20m on the model, met at every corner (datasheet).
       Before the model, the transistor estimate (benches dr_est_2m and
       dr_est_20m, since replaced by the agreement benches) gave 47.4, 45.8
       and 47.9 dB on the 2 MHz range and 44.2, 43.5 and 44.5 dB on the
       20 MHz range at tt, slow_cold and fast_hot (schematic, note on the
       linearised loop), and 47.6, 45.7 and 48.1 dB and 44.4, 43.4 and
       44.7 dB on the extracted core (commit 9081c61).
   * - R12
     - f0 had almost no margin at the ends of temperature and supply, where
       no row looked.
     - serious
     - The nine switched IB2 cells are 5.75 % wider than the fixed one, so the
       f0 ratio of the ranges is near 10, and R_F centres both ranges in
       their windows.
     - f0_2m_held and f0_20m_held, rows of the project's own at the held-Q
       rows' temperature and supply points, and range_ratio (func bench).
   * - R13
     - The node-2 common-mode loop overshot 27.1 % at fast_hot.
     - serious
     - The node-2 loads are split into a fixed part mirrored from a tail
       finger and a smaller part under the loop's control, which lowers the
       loop's gain and the capacitance on its gate line.
     - cm2_overshoot, a row of the project's own, now at most 15 %
       (4.3 % worst, at fast_hot, on the extracted core in the clean-clone
       run of commit 08804d6).
   * - R14
     - No bench overdrove the input or changed RANGE or the code while the
       filter ran.
     - minor
     - A 300 mV burst bench and a mode-change bench.
     - overload_recovery, mode_change_settle and mode_change_decay, rows of
       the project's own at every corner.
   * - R15
     - The held Q falls with temperature and uses most of the window.
     - minor
     - Not done. The held-Q rows are met, and the slope is listed as an open
       design target in signoff/pending. The note on held Q over temperature
       splits it into a fall of Q0 at every corner and a loop gain that falls
       with temperature on the 2 MHz range at slow_cold.
     - q_held_2m, q_held_20m and their mismatch rows.
   * - R16
     - The DAC bench held the gain-stage tail at VCC - 1.45 V at every corner.
     - minor
     - The bench solves a whole filter first and holds the DAC's
       output at that filter's tail voltage, at the run's corner, supply,
       temperature and sample. That filter runs at code 0, since at code 32
       one mismatch sample oscillated and rippled the tail.
     - dac_step and dac_step_mc; the planted DAC fault is still caught.
   * - R17
     - The command benches rely on ngspice keeping the first definition of a
       subcircuit, so that the sign-off netlist wins over the cells.
     - minor
     - The order is kept.
     - The note on benches on the extracted core shows a command bench
       simulating the extraction, with its run.
   * - R18
     - The response plot's axis labels collide and its title is cut.
     - minor
     - Plain decade ticks in the datasheet's figures.
     - The datasheet's figures.
   * - R19
     - Headroom at slow_cold fell short in the node-2 common-mode tail and in
       the gain pair.
     - minor
     - The cascode base is 30 mV under VCC and the node-2 loads are wider.
       The gain pair still keeps only 0.27 to 0.30 V of the 0.35 V budget on
       the 2 MHz range (optable, schematic, cells of commit 4ae4fda), listed
       in signoff/pending.
     - The optable bench, whose least margins of each device group at
       slow_cold and fast_hot are in the note on operating points.
   * - R20
     - Doublets in g1 and g3 alone lift 1 % THD only to about 31 mV.
     - serious
     - A low a1 keeps node 1 small, so g2 and the gain stage stay plain and
       compress little. The gain-stage doublet was not needed.
     - dr_2m and dr_20m on the model; the hd3 benches print Q at 20 mV, within 2 %
       of small-signal Q at every corner on both ranges in the runs of the note
       on the linearised loop (schematic); power_20m.
   * - R21
     - A bleed would make a1 and Q0 follow a difference of nmos and pmos
       currents.
     - serious
     - No bleed. a1 and Q0 are ratios of fingers of one IB2 mirror and of
       capacitors.
     - q_held_2m and q_held_20m at 3.0 and 3.6 V.
   * - R22
     - One R_F could not centre both ranges with a range ratio of 9.59.
     - serious
     - The switched IB2 cells are wider, as under R12.
     - f0_2m_held, f0_20m_held and range_ratio.
   * - R23
     - A model built on DC transfer curves would read the 1 % THD level
       about 4 dB high.
     - serious
     - The model solves the loop in time through each stage's measured curve
       and the node capacitances. Its block deck leaves the common mode of
       node 1 and node 2 free, since holding it made the diode loads expand
       and read the level 2.4 to 2.7 dB low (note on model failures).
     - model_thd_2m and model_thd_20m (the project's own, tt), within 0.6 dB
       of transient sweeps at every corner in the note on the model against
       the transistors.
   * - R24
     - Self-heating was set aside on wrong numbers.
     - minor
     - The gain-stage pair at the 20 MHz currents was simulated with
       selft=1 against selft=0: A_G moves by -0.11 to -0.23 %, and after the
       trim at 27 C less than 0.05 % of loop gain is left.
     - The note on self-heating, with its run.
   * - R25
     - 10 uV is below reltol on a 2.5 V node.
     - minor
     - The overload bench compares two transients, with and without the
       burst, at the same fixed maximum step.
     - overload_recovery.
   * - R26
     - RANGE from 0 to 1 can stop the f core and fire the shared start-up.
     - minor
     - Measured: the f core's current dips to 13 to 32 % of its final value
       for 0.1 to 0.6 us, the start-up node stays under 0.1 V and the q core
       moves by under 0.01 %.
     - mode_change_settle, and the datasheet.
   * - R27
     - Dummies extract as devices, and a one-row ABBA cannot map P onto N.
     - minor
     - Dummies stand in the schematic as drawn, pairs are drawn as
       cross-coupled quads.
     - LVS of kq_core in signoff/kq_core.toml.
   * - R28
     - The gain stage's noise formula undercounted its shot noise.
     - minor
     - Corrected. The gain stage was resized for noise at fixed A_G.
     - The noise breakdown in the note on the linearised loop.
   * - R29
     - The CPU table undercounted the extracted run.
     - minor
     - Long sweeps stay make targets (dr, crossings).
     - The CI time recorded in the README.

Review of the second and third landings
---------------------------------------

The second and third landings were reviewed against the runs of their
clean-clone CI and the notes (R30 to R37). Each finding below names the fix
taken and the row, test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R30
     - Q under mismatch misses the locked rows, because single npn13G2
       instances (the area-1 device of each g1 doublet half and the q core's
       diode) set the loop gain and the kit gives every instance a 10 % area
       error whatever its Nx. 1/Q scattered by 0.070 rms at a held code.
     - serious
     - Each doublet half is eleven Nx = 1 area-1 units against twenty-two
       Nx = 2 area-4 units, and each bias core seven npn13G2 against 128.
       The trim DAC steps by 1/220 of I3_0, so the corners trim at codes 28
       to 39. make mismatch (20 samples at each of the three corners, both
       ranges) gave 0.033 to 0.034 rms in 1/Q at code 32, and every sample
       trimmed into 8.5 to 11.5 at codes 15 to 51.
     - q_trim_2m_mc, q_trim_20m_mc and the project's own q_held_2m_mc and
       q_held_20m_mc; make mismatch (note on the spread under mismatch).
   * - R31
     - f0 under mismatch scattered by 6.1 % rms, with 3.2 % of margin at
       the slow corner.
     - serious
     - The f core and g3 split as in R30. f0 now scatters by 2.1 to 2.8 %
       rms over the three corners and both ranges, over the 2 % aimed at.
       On the schematic core the f core of kq_bias gives 1.9 to 2.0 %, the
       I2 sinks 1.1 % (2 MHz) and 0.4 % (20 MHz) and g3 0.7 %. The slowest
       of 20 samples at slow_cold lies at 1.515 MHz.
     - The project's own f0_2m_mc and f0_20m_mc at tt; make mismatch.
   * - R32
     - The bias had no Newton solution from zero at -40 C and 3.0 V, and
       none at most points once its diodes were split.
     - serious
     - Both delta-VBE cores redrawn without the collector clamp, every node
       on a diode or resistor, a start-up for each core. The start-ups' long
       pmos stacks, whose inner nodes ngspice drove to -16 V on a 1 us
       ramp, became a diode-fed weak source, and the kicks feed the left
       collector nodes. kq_dac limits IB3 to about twice its value, so
       gmin stepping's overdrive of the bias cannot latch the Q loop. The
       node-2 common-mode loop senses the nodes, so node 2 no longer falls
       under node 1 on a slow ramp. make opsweep converged at all 72 points
       on the redrawn core.
     - The project's own op_from_zero, startup_1us and startup_1ms.
   * - R33
     - The held Q at slow_cold on the 2 MHz range reached 12.65, and Q0
       fell with temperature unexplained.
     - minor
     - Traced to the gain pair's base loading of node 1, whose beta falls
       from about 780 to 300 over -40 to 85 C with hbt_wcs. Not cancelled.
       The held Q lies within 8.54 to 11.77 at the three corners and 8.26
       to 11.77 at the five crossings with the new bias and trim span.
     - q_held_2m and q_held_20m; held_q_slope in signoff/pending; note on
       held Q over temperature.
   * - R34
     - The core's ratios were not drawn common-centroid.
     - minor
     - Every doublet half, g2, the diodes, the gain quad and every I2 sink
       share a centroid with their reference; the layout script prints the
       table.
     - The centroid table in the note on the core floor plan; kq_core's
       DRC, LVS and extraction.
   * - R35
     - The range ratio had 0.27 % of margin and no mismatch row.
     - minor
     - IB2 cells drawn as arrays (0.089 % rms from the cells) and the
       switched cells recentred, 9.925 to 10.078 over the corners. Under
       mismatch the ratio still spreads from 9.875 to 10.147 in five
       samples. The spread comes from the core's I2 sinks, chiefly the
       reference diode xmb2 (0.65 % rms of 0.75 %); sinks of 24 by 8 um
       fingers halve it on the schematic, but they add about 10,000 um2 to
       a core that leaves 330 um2 under the row core_area, and one sample
       of five still reaches 10.104 with them. Not drawn. On the redrawn
       core the five CI samples lie within 9.963 to 10.059, while 2 of 20
       samples of make mismatch at tt exceed 10.1.
     - range_ratio and the project's own range_ratio_mc; make mismatch;
       range_ratio_spread in signoff/pending.
   * - R36
     - No bench measured the output common mode.
     - minor
     - The func bench prints it, 0.776 to 0.887 V under VCC over the
       corners.
     - The project's own out_cm_2m and out_cm_20m.
   * - R37
     - Notes pointed at the plan, the operating-point note cited a missing
       commit, constants and SPICE readers were repeated, and benches
       depended on the working directory.
     - minor
     - Constants in measure/ranges.py, one reader in measure/netlist.py
       that stops on a repeated subcircuit, paths from the repository root,
       one line a device group in the operating-point note, rerun on the
       split core at slow_cold and fast_hot.
     - The tests of the reader and of the benches run from another folder.

Faults found in later runs
--------------------------

Later runs outside CI found these faults in the landed design.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A differential DC input lowers Q, and a large one removes the
       bandpass. The ports table did not exclude it.
     - minor
     - Ports tables and operating conditions ask for none.
     - README and the datasheet.
   * - D2
     - At ss MOS with bcs passives, 85 C and 3.0 V, the DAC's limiter
       clipped IB3 and held Q fell to 4.3.
     - serious
     - xlim widened to w=2u, ceiling 1.2 to 6.1 times IB3.
     - Own rows q_held_2m_ss_bcs_hot, q_held_20m_ss_bcs_hot; make crossings.
