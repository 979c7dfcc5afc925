Sorva design review
===================

The plan was reviewed before design work by reviewers who had no part in it, and a second review
of the plan added cases 12 to 14. Each finding is kept below with its severity, the fix taken and
the run that covers it. Serious findings break the function at some corner; margin findings cost
accuracy or correct a number.

Figures are from the schematic (transistor netlists with estimated wire loads, the trim logic as
RTL in d_cosim) in ``signoff run signoff/sorva.toml``, listed as tt, slow and fast, unless the
figure names another run. Nothing here has been run on a drawn or extracted core yet.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 24 18 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Measured
   * - 1
     - A StrongARM pair sized for 0.5 mV pulls 0.2 to 0.4 pC from VREF (600 kOhm, 2 pF) at each
       evaluation, so every bit is kept and the code ends at 31.
     - serious
     - Static preamplifier with the 0.5 mV pair, powered only while the comparator is enabled,
       with 2 pF hold capacitors between it and the StrongARM.
     - comp bench with VREF's own 600 kOhm and 2 pF on inp (row comp_offset_sigma, 20 samples);
       vref_trimmed rows
     - Offset sigma 0.32, 0.29 and 0.39 mV. Kick on VREF 0.81 mV at tt. VREF after trim 599.73,
       599.39 and 600.33 mV.
   * - 2
     - One npn13G2 for Q1 with 10 % area sigma per instance gives 13 to 16 mV untrimmed sigma, and
       2 to 9 % of samples fall beyond the 31-LSB reach.
     - serious
     - Q1 of four and Q2 of 32 separate instances, never ``m=``. The mirror degeneration, R1 and R3
       were widened once the untrimmed run showed rhigh mismatch as the largest term (7.1 mV from
       the 0.5 um degeneration alone).
     - untrimmed_sigma (30 samples); vref_trimmed_mismatch (10 samples at each corner)
     - Untrimmed sigma 10.1 mV against the 7 mV the plan expected, with HBT 5.7 mV and MOS 4.5 mV
       in 12-sample splits outside CI. All 30 trimmed samples within 598.97 to 601.38 mV.
   * - 3
     - Below about 40 % of its current the core's va - vb is under the amplifier offset, so a
       start-up that releases on any current lets samples collapse or hang.
     - serious
     - Eight npn13G2 at va against an eighth-scale copy of a mirror leg and the keeper. Release
       comes at 62 to 90 % of the final current, where va - vb is 9 mV or more, and the copy is
       switched out once released.
     - startup on 5 mismatch seeds at slow and at fast (row startup_mismatch)
     - 39.4 to 40.0 us at slow, 19.6 to 19.9 us at fast (limit 100 us).
   * - 4
     - The last decision and TRIM_DONE on one edge let a tester store the trial bit.
     - serious
     - Decisions on rising edges 3 to 7, TRIM_DONE on edge 8.
     - trim bench, whose tester latches TRIM_Q while TRIM_DONE is high; the fsm bench is not built
       (pending)
     - Codes 18, 20 and 15 stored and applied, VREF within 0.7 mV of 600 mV.
   * - 5
     - A core that never starts reads as settled at once and as 0 uA.
     - serious
     - Every bench leaves its figure unmeasured unless VREF is between 0.55 and 0.65 V and every
       awaited edge is found.
     - planted fault ``startup_never_releases`` (detector bases on vss) against the startup row
     - Caught: 3 of 3 corners give no figure.
   * - 6
     - The sink copied from pg, the amplifier's own output, closes a positive loop that cuts the
       margin to 44 to 52 degrees.
     - serious
     - Bias copies take pg through a 3.9 MOhm, 2 pF low-pass, and the margin is designed on the
       whole return ratio.
     - loop bench (Tian probe between ea_out and pg)
     - Phase margin 82.9, 82.4 and 83.5 degrees at 106, 87 and 117 kHz. Bias pole 17.9 kHz in the
       sizing oracle.
   * - 7
     - A tap-select tree at 0.6 V on 1.14 V has switches of hundreds of kOhm, so VREF misses
       0.1 mV at the decision.
     - serious
     - Binary rppd segments at the foot of the output resistor, shorted by NMOS switches with full
       gate drive, and no switch in series with VREF.
     - vref_trimmed at slow; ladder bench
     - 599.39 mV at slow. Closed switch 31.1, 33.5 and 32.2 Ohm.
   * - 8
     - An NMOS pull-down on VREF leaks about 12 nA/um at 85 C and adds about 100 ppm/C at fast.
     - serious
     - No device on VREF. In power-down VREF falls through the output resistor.
     - tc_box at fast
     - 19.5 ppm/C at fast.
   * - 9
     - With TRIM_MODE high while VDD ramps, the FSM's reset never asserts.
     - margin
     - The FSM is held in reset while ready is low, as well as with TRIM_MODE low or PD high.
     - fsm_reset, not built (pending); the trim bench starts with ready low
     - Not measured yet.
   * - 10
     - The amplifier's input common mode falls to about 0.52 V at 85 C.
     - margin
     - Range restated as 0.50 to 0.70 V. The sizing oracle checks saturation at both ends at the
       slow corner.
     - loop and psrr at fast
     - Phase margin 83.6 degrees and PSRR 53.2 dB at fast.
   * - 11
     - R2/R1 near 9 gives about 480 ppm/C.
     - margin
     - R2/R1 is 7.1 from the kit's VBE slope.
     - tc_box and tc_box_tt
     - 19.1, 42.6 and 19.5 ppm/C.
   * - 12
     - A release level set by a MOS threshold moves apart from VBE at ss 85 C and ff 0 C, so the
       leg never releases or releases inside the dead band.
     - serious
     - The release compares the current of npn13G2 detectors at va with a copy of a mirror leg, so
       it is a ratio of currents and tracks VBE by construction.
       In power-down a transmission gate holds the amplifier's bias low-pass at its working
       level, which cured the last failing restart.
     - rows startup_slow_hot and startup_fast_cold, and the same two crossings with PD held high
       through the ramp (startup_pd bench), 5 seeds at 1.14 and 1.32 V each
     - Slow at 85 C: 37.2 to 39.0 us, and 30.7 to 32.0 us from PD. Fast at 0 C: 18.7 to 19.6 us,
       and 14.4 to 14.7 us from PD. All 40 runs settle.
   * - 13
     - Code 15 has one closed switch in series and code 16 four, so the centre step is one unit plus
       3 Ron and the rounding error grows by 4 Ron I.
     - margin
     - Switches of 20 um by 0.13 um in four fingers keep Ron near 33 Ohm. The trim budget carries
       4 Ron I = 0.16 mV (34 Ohm, 1.2 uA), for 1.33 + 1.17 + 0.16 + 0.1 = 2.8 mV against 3 mV.
     - rows ladder_switch (at most 40 Ohm) and ladder_step_15_16 (0.8 to 1.2 LSB)
     - 31.1, 33.5 and 32.2 Ohm. Step 1.04, 1.05 and 0.92 LSB.
   * - 14
     - TRIM_MODE may rise while VREF is still settling after power-up or power-down, and the MSB can
       be decided 60 us later on an unsettled VREF.
     - serious
     - The datasheet requires TRIM_MODE to stay low for 100 us after VDD is in range or PD falls,
       so the first decision falls at least 160 us after. The trim bench follows that rule.
     - rows startup_settled_for_trim (after the ramp and after a power-down pulse) and
       startup_from_power_down_settled_for_trim (PD held high through the ramp): VREF within
       0.1 mV, at most 150 us
     - 45.3, 53.4 and 33.8 us; from PD 40.1, 42.4 and 28.4 us.
