Sorva design review
===================

The plan was reviewed before design work (findings 1 to 11), three cases were added while the
first circuit was built (S1 to S3), the revision after the first circuit was reviewed in a
second round (findings 12 to 17), the plan beyond the specification in a third, of which
finding 23 is closed here, and the macro's budgets in a fourth, of which findings 25 to 27 are
closed here. The first circuit's own review found two serious faults, T1 and T2.
Each is kept below with its severity, the fix taken and the run that covers it. Serious findings
break the function at some corner; margin findings cost accuracy or correct a number.

Figures are from ``signoff run signoff/sorva.toml`` with the core (``sorva_bgr``: core, amplifier
and ladder) extracted from its layout, capacitance only, and the start-up block, comparator and
trim logic (RTL in d_cosim) as schematics. They are listed as tt, slow and fast unless the figure
names another corner or run.

First round and the first circuit
---------------------------------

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
     - Offset sigma 0.32, 0.29 and 0.39 mV. Kick on VREF 0.81 mV at tt (first circuit's run, the
       comparator is unchanged). VREF after trim 599.55, 599.59 and 600.55 mV.
   * - 2
     - One npn13G2 for Q1 with 10 % area sigma per instance gives 13 to 16 mV untrimmed sigma, and
       2 to 9 % of samples fall beyond the 31-LSB reach.
     - serious
     - Q1 of 8 and Q2 of 64 separate instances, never ``m=`` (see T1 and 14). The mirror
       degeneration, R1 and R3 are strings of a 2 um by 35 um rhigh unit.
     - untrimmed_sigma (30 samples); vref_trimmed_mismatch (10 samples at each corner)
     - Untrimmed sigma 8.62 mV on this layout's 30 draws (5.74 mV on the last layout's, 10.1 mV in
       the first circuit), budget 6.54 mV. All 30 trimmed samples within 598.90 to 600.83 mV.
   * - 3
     - Below about 40 % of its current the core's va - vb is under the amplifier offset, so a
       start-up that releases on any current lets samples collapse or hang.
     - serious
     - Eight npn13G2 at va against an eighth-scale copy of a mirror leg and the keeper (see 16).
       The copy is switched out once released.
     - startup on 5 mismatch seeds at slow and at fast (row startup_mismatch)
     - 39.6 to 43.0 us at slow, 24.1 to 25.6 us at fast (limit 100 us).
   * - 4
     - The last decision and TRIM_DONE on one edge let a tester store the trial bit.
     - serious
     - Decisions on rising edges 3 to 7, TRIM_DONE on edge 8.
     - trim bench, whose tester latches TRIM_Q while TRIM_DONE is high; fsm bench (row
       logic_bench), which checks TRIM_Q stable while TRIM_DONE is high and TRIM_DONE on edge 8
     - Codes 14, 13 and 15 stored and applied, VREF within 1.0 mV of 600 mV. The fsm bench passes
       all 41 cases, and the planted fault that releases the search one edge early fails all 41
       (``signoff sim signoff/sorva.toml fsm --corner tt``).
   * - 5
     - A core that never starts reads as settled at once and as 0 uA.
     - serious
     - Every bench leaves its figure unmeasured unless VREF is between 0.55 and 0.65 V and every
       awaited edge is found.
     - planted fault ``startup_never_releases`` (detector bases on vss) against the startup row
     - Caught (faults check of the run).
   * - 6
     - The sink copied from pg, the amplifier's own output, closes a positive loop that cuts the
       margin to 44 to 52 degrees.
     - serious
     - Bias copies take pg through a 3.8 MOhm, 2.1 pF low-pass, and the margin is designed on the
       whole return ratio.
     - loop bench (Tian probe between ea_out and pg)
     - Phase margin 71.3, 71.4 and 71.7 degrees on the extracted core (76.4 at each on the
       schematic). Bias pole 17.7 kHz in the sizing result.
   * - 7
     - A tap-select tree at 0.6 V on 1.14 V has switches of hundreds of kOhm, so VREF misses
       0.1 mV at the decision.
     - serious
     - Binary rppd segments at the foot of the output resistor, shorted by NMOS switches with full
       gate drive, and no switch in series with VREF.
     - vref_trimmed at slow; ladder bench
     - 599.59 mV at slow. Closed switch 22.9, 19.5 and 31.0 Ohm.
   * - 8
     - An NMOS pull-down on VREF leaks about 12 nA/um at 85 C and adds about 100 ppm/C at fast.
     - serious
     - No device on VREF. In power-down VREF falls through the output resistor.
     - tc_box at fast
     - 39.2 ppm/C at fast.
   * - 9
     - With TRIM_MODE high while VDD ramps, the FSM's reset never asserts.
     - margin
     - The FSM is held in reset while ready is low, as well as with TRIM_MODE low or PD high.
     - fsm_reset (row logic_reset), six power-up orders of PD and ready with TRIM_MODE high
     - No output bit unknown after reset in any order (``signoff sim signoff/sorva.toml fsm_reset
       --corner tt``).
   * - 10
     - The amplifier's input common mode falls to about 0.52 V at 85 C.
     - margin
     - Range restated as 0.50 to 0.70 V. The sizing oracle checks saturation at both ends at the
       slow corner.
     - loop and psrr at fast
     - Phase margin 71.7 degrees and PSRR 57.6 dB at fast.
   * - 11
     - R2/R1 near 9 gives about 480 ppm/C.
     - margin
     - R2/R1 set from the kit's VBE slope, re-centred with the rppd share (see 12).
     - tc_box and tc_box_tt
     - 1.3, 17.6 and 39.2 ppm/C.
   * - S1
     - A release level set by a MOS threshold moves apart from VBE at ss 85 C and ff 0 C, so the
       leg never releases or releases inside the dead band.
     - serious
     - The release compares the current of npn13G2 detectors at va with a copy of a mirror leg, so
       it is a ratio of currents and tracks VBE by construction.
       The detector is held high in power-down, so every release goes through the leg, and the
       keeper is a fifth of the detectors' current at the coldest crossing.
     - rows startup_slow_hot and startup_fast_cold, and the same two crossings with PD held high
       through the ramp (startup_pd bench), 5 seeds at 1.14 and 1.32 V each
     - Slow at 85 C: 35.2 to 41.8 us, and 29.2 to 35.8 us from PD. Fast at 0 C: 25.3 to 29.2 us,
       and 19.0 to 22.7 us from PD. All 40 runs settle.
   * - S2
     - Code 15 has one closed switch in series and code 16 four, so the centre step is one unit plus
       3 Ron and the rounding error grows by 4 Ron I.
     - margin
     - Switches of 20 um by 0.13 um in four fingers keep Ron at 31 Ohm or less. The trim error
       budget below carries 4 Ron I.
     - rows ladder_switch (at most 40 Ohm) and ladder_step_15_16 (0.8 to 1.2 LSB)
     - 22.9, 19.5 and 31.0 Ohm. Step 1.04, 1.05 and 0.92 LSB.
   * - S3
     - TRIM_MODE may rise while VREF is still settling after power-up or power-down, and the MSB can
       be decided 60 us later on an unsettled VREF.
     - serious
     - The datasheet requires TRIM_MODE to stay low for 100 us after VDD is in range or PD falls,
       so the first decision falls at least 160 us after. The trim bench follows that rule.
     - rows startup_settled_for_trim (after the ramp and after a power-down pulse) and
       startup_from_power_down_settled_for_trim (PD held high through the ramp): VREF within
       0.1 mV, at most 150 us
     - 60.6, 76.0 and 46.3 us; from PD 54.1, 69.0 and 40.2 us.

Second round and the first circuit's faults
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 24 18 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Measured
   * - T1
     - At cross_fast the nominal code was 26 and three of ten samples stopped at code 31, one
       trimming to 588.8 mV. The untrimmed sigma was 10.1 mV.
     - serious
     - R1, R2A and R2B carry the output resistor's rppd share at code 14, every core resistor is a
       string of one rhigh unit and the ladder's rppd unit, Q1 of 8 and Q2 of 64, amplifier offset
       sigma 0.39 mV, design centre at code 14.
     - trim_code_margin (codes 1 to 30, 10 samples at five corners), vref_trimmed_crossings,
       vref_trimmed_mismatch
     - Nominal codes 14, 13, 15, 11 (cross_slow) and 19 (cross_fast). Over the 50 samples the codes
       run from 7 to 26 and VREF after trim from 598.78 to 601.54 mV.
   * - T2
     - After the 10 us ramp at tt VREF peaked at 0.92 V (53 % above final) for about 5 us, and
       at 0.65 V after a PD pulse, because the leg released on an overshoot of the core current.
     - serious
     - Repaired in the start-up sequence. While the leg pulls, the amplifier's bias follows pg past
       its low-pass, and x is held through 240 kOhm at a replica of the second stage, so the
       amplifier holds the core near its final current before release and x no longer falls from
       VDD onto pg. The pull-down is 0.24 to 0.48 uA. The options weighed and the four attempts are
       in the design failures.
     - startup_peak and startup_from_power_down_peak at every corner, and their slow 85 C and fast
       0 C crossings on 5 samples at 1.14 and 1.32 V; planted fault ``startup_hold_to_vdd`` (the
       hold returned to VDD), caught by startup_peak
     - Met. After the ramp and a PD pulse 0.22, 0.13 and 0.63 % (0.25 and 0.17 % at cross_slow
       and cross_fast), with PD held high the same, and 0.09 to 0.73 % at the start-up crossings.
       The planted fault gives 28 to 51 % at the five corners.
   * - 12
     - With R1 and R2 given the rppd share and R2/R1 left at 7.1, the TC at tt rises to about
       180 ppm/C.
     - serious
     - R2/R1 re-centred in the same change: R1 is 5 rhigh and 4 rppd units, R2A and R2B 41 and
       41 each.
     - tc_box and tc_box_tt at five corners
     - 1.8 ppm/C at tt, 16.7 at slow, 38.5 at fast, 16.6 at cross_slow and 15.0 at cross_fast
       (``signoff sim signoff/sorva.toml tc --samples 0`` at each corner).
   * - 13
     - The branch current still moves 25 % with rhigh, so the crossings sit 2 codes further out
       than a linear split suggests.
     - margin
     - Design centre at code 14 (untrimmed bench at b3, b2 and b1 with the half unit in).
     - trim_code_margin
     - Codes 11 at cross_slow and 19 at cross_fast, as the review expected (9.8 and 19.6).
   * - 14
     - An untrimmed sigma of 6 mV is out of reach with the first circuit's terms, and at cross_fast
       a 3-sigma sample ends at code 31.
     - serious
     - The sigma is budgeted term by term (table below), and its largest terms were cut: Q1 of 8,
       amplifier offset 0.39 mV, R1 and R3 from 2 um by 35 um rhigh units.
     - own row untrimmed_sigma_budget (at most 7 mV, 30 samples at tt)
     - 5.99 mV over 30 samples on the extracted core with Q1 of 16, against 5.01 mV budgeted (met;
       see finding 25 and the budget below). With Q1 of 8 the row read 8.62 mV.
   * - 15
     - vref_trimmed_mismatch is locked to tt, slow and fast, so the case that failed at cross_fast
       is never rerun, and the CI time is not restated.
     - serious
     - Own row vref_trimmed_crossings: trim.vref 0.597 to 0.603 V, 10 samples, cross_slow and
       cross_fast. The CI time is restated in the datasheet.
     - vref_trimmed_crossings
     - 599.26 to 600.99 mV at cross_slow, 599.47 to 600.88 mV at cross_fast.
   * - 16
     - With Q1 of 8 the eight start-up detectors pass only Q1's current against the quarter-leg
       reference, so release moves to 81 % of the final current at tt and 86 % at slow.
     - margin
     - An eighth-scale reference, 0.36 um by 3.5 um with 1.6 MOhm of rhigh (eight times a leg's
       degeneration). With the keeper the leg releases at 62 to 90 % of the final current, where
       va - vb is 9 mV or more.
     - startup rows on mismatch samples at slow, fast and the start-up crossings
     - Every sample run settles: 39.6 to 43.0 us at slow and 24.1 to 25.6 us at fast, 35.2 to
       41.8 us at slow 85 C and 25.3 to 29.2 us at fast 0 C.
   * - 17
     - Turning one group's mismatch off with ``mm_ok=0`` shifts every later random draw, so a split
       of the sigma by sample runs is not paired.
     - margin
     - One-point sensitivities times each device's sigma (``make budget``); sample runs confirm the
       total only.
     - the budget below
     - Budget 5.01 mV with Q1 of 16 (6.54 mV with Q1 of 8) against 5.99 mV over 30 samples and
       5.10 mV over 120 samples of the extracted core.

Third round: beyond the specification
-------------------------------------

The plan's section on work beyond the specification was reviewed once more. Findings 18 to 22 and
24 concern the sampled low-power mode, which is not built yet. Finding 23 bears on the start-up.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 24 18 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Measured
   * - 23
     - A refresh switches the bandgap off for 1 to 4 ms, far longer than any PD pulse run so far,
       and the amplifier's 2.1 pF bias low-pass may drift through the PD transmission gate's
       leakage at fast, 85 C.
     - margin
     - The drift is real, so the restart no longer relies on the held level: while the leg pulls,
       the bias low-pass is bypassed and the bias follows pg. A train of ten PD pulses with off
       times of 1 us to 5 ms is run at the five corners.
     - rows startup_pd_cycling_peak and startup_pd_cycling (pd_cycling bench, fast is 85 C and
       1.32 V)
     - At fast the low-pass drifts from 0.71 V to 0.91 V through the 5 ms pulse, against 0.64 V
       in operation (a rerun of the fast deck with the low-pass saved). After that pulse VREF
       peaks 0.91 % above final and is within 1 mV after 27.2 us, as after the 10 us pulse
       (0.91 % and 24.2 us). Over the five corners 0.31 to 0.91 % and 24.2 to 40.4 us.

Fourth round: the macro's budgets
---------------------------------

The plan's budgets for the whole macro were reviewed after the start-up repair. Findings 25 to 27
are closed here; 28 and 29 concern the sampled low-power mode and the macro top cell, which are
not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 24 18 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Measured
   * - 25
     - Every term of the budget but Q1 and Q2 sums to 4.07 mV, and twice the HBT units alone gives
       about 5.6 mV once the core is re-centred. At cross_fast (code 19, LSB 1.63 mV) 3 codes to
       spare at 3 sigma need a sigma of at most 5.16 mV.
     - serious
     - Q1 of 16 units a site and Q2 of 128, the mirror legs and degeneration strings at twice the
       area, the core re-centred (R2A and R2B of 43 rhigh and 38 rppd units). The sizing flow found
       no robust amplifier under 0.38 mV of offset sigma, so that term stays at 2.36 mV. The core
       is redrawn at most 0.09 mm2.
     - the budget below; untrimmed_sigma_budget; trim code rows at five corners; the reach by
       calculation in ``make untrimmed``; own row core_area in ``signoff/sorva_bgr.toml``
     - Budget 5.01 mV against the aim of 5.0 mV. 30 samples of the extracted core give 5.99 mV
       (row met, 7 mV), and 120 samples 5.10 mV with every operating point found. Core 273.5 um by
       260.5 um, 71240 um2.
   * - 26
     - With Q1 of 16 the eight start-up detectors pass half of Q1's current against the
       eighth-leg reference and keeper, so ready may never rise at the cold corners, and va falls
       to about 0.476 V at fast, 85 C, under the amplifier's stated input range.
     - serious
     - Sixteen detectors, one for each unit of Q1, and the reference kept at an eighth of a leg
       (0.5 um by 5 um with 1.6 MOhm of rhigh). The input range is restated as 0.46 to 0.70 V in
       the amplifier's netlist, with the tail's headroom at that crossing.
     - release_fraction in ``signoff/sorva_startup.toml`` (the leg alone, against one leg drawn
       with the core's devices); the start-up rows on samples; a headroom reading at fast, 85 C
       and 1.14 V
     - Release at 0.178, 0.168 and 0.187 of a leg at tt, slow and fast (row 0.08 to 0.28). The
       start-up rows pass on samples at slow, fast, slow 85 C and fast 0 C in CI and at both
       crossings by ``signoff sim`` (at most 42.8 us to 1 % and 0.84 % overshoot). At fast,
       85 C and 1.14 V va is 0.476 V and the tail 0.465 V, 0.167 V above the tail sink's
       saturation voltage (schematic, ``signoff sim signoff/sorva.toml untrimmed --corner fast
       --at vdd=1.14 --schematic`` with the operating point printed).
   * - 27
     - CI took 95 CPU-min on one machine and 200 on another, and the later steps add cells and
       benches, while a 2-core machine at half speed would pass the 120-minute stop.
     - serious
     - Couplings under 1 fF lumped to vss in the simulated extraction, longer steps in the
       start-up and power-down cycling benches, the ladder bench as one transient, the sizing
       flow checked in CI at about 2.5 CPU-min. Each change is a design-failure note with its
       figures before and after.
     - the CPU figure of the clean-clone run in the README
     - 102.3 CPU-min (6057 s of user and 78 s of system time), 16.4 min on 8 cores, in the
       clean-clone run: over the 90 of this step and the project's 100, so the finding stays open.

Untrimmed VREF sigma budget
---------------------------

Each term moves one device by its own sigma in a copy of the schematic netlists at tt, 27 C and
code 14, reads the change of VREF, and scales it by the root of the group's count
(``make budget``, ``doc/budget.py``). The resistor unit sigma comes from 400 instances under the
kit's mismatch library, the npn13G2 term from the kit's 10 % area sigma per instance, the MOS terms
from the kit's threshold mismatch, and the amplifier term from the sizing result's offset sigma.

=============================== ======= ============ ================ ===========
Group                           Devices Device sigma One device (mV)  Term (mV)
=============================== ======= ============ ================ ===========
Q1                              16      2.59 mV VBE  +0.888           3.55
amplifier input offset          1       0.384 mV     -2.365           2.36
mirror pmos b                   1       0.489 mV     +1.491           1.49
Q2                              128     2.59 mV VBE  -0.101           1.14
degeneration b (rhigh)          8       0.443 %      +0.359           1.02
mirror pmos c                   1       0.489 mV     -0.949           0.95
degeneration c (rhigh)          8       0.443 %      -0.229           0.65
mirror pmos a                   1       0.489 mV     -0.547           0.55
R1 rhigh                        5       0.443 %      -0.238           0.53
degeneration a (rhigh)          8       0.443 %      -0.132           0.37
R3 rhigh                        25      0.443 %      +0.073           0.36
R2B rhigh                       43      0.443 %      -0.049           0.32
R2A rhigh                       43      0.443 %      +0.017           0.11
rppd parts and ladder units     98      0.671 %      under 0.03       0.09
=============================== ======= ============ ================ ===========

The root sum of squares is 5.01 mV, against 6.54 mV for the core with Q1 of 8 and the aim of
5.0 mV. Q1 of 16 units a site cut its term from 4.88 to 3.55 mV, and the mirror legs and
degeneration strings at twice the area cut theirs by about 1.4. The amplifier's offset stayed at
2.36 mV: the sizing flow found no robust point for an offset sigma under 0.38 mV (see the design
failures). The 30-sample run on the extracted core gives 5.99 mV against the own row's 7 mV
(``signoff sim signoff/sorva.toml untrimmed --corner tt``), and the 120-sample run of
``make untrimmed`` is in the datasheet.

Reach at each corner
--------------------

The reach is calculated at each corner from the nominal code of the tc bench's search and the LSB
of the ladder bench, both on the extracted core without mismatch, against 3 times the sigma of
120 samples of the extracted core (5.07 mV, ``make untrimmed``). The end codes catch half an LSB
beyond their own level, and 3 codes are budgeted to spare at each end.

=========== ============ ======== ================= =========== =========== ===============
Corner      Nominal code LSB (mV) Codes for 3 sigma Spare below Spare above Largest sigma
=========== ============ ======== ================= =========== =========== ===============
tt          14           1.82     8.4               6.1         9.1         6.96 mV
slow        14           1.51     10.1              4.4         7.4         5.79 mV
fast        14           2.47     6.2               8.3         11.3        9.46 mV
cross_slow  10           2.19     6.9               3.6         14.6        5.48 mV
cross_fast  19           1.58     9.6               9.9         2.9         5.01 mV
=========== ============ ======== ================= =========== =========== ===============

At cross_fast the top keeps 2.9 codes, a tenth of a code short of the budget.

Trim error budget
-----------------

The trim error is half an LSB at res bcs (1.24 mV at fast), 3 sigma of the comparator's offset and
input-referred noise in root sum of squares (3 x (0.39 mV, 30 uV) = 1.17 mV at fast), four closed
switches at the leg current (4 x 31 Ohm x 1.3 uA = 0.16 mV) and settling (0.1 mV), 2.67 mV against
3 mV. The noise is an estimate from ``.noise`` of the preamplifier and the StrongARM's input pair
(comp_noise bench), because ngspice has no periodic noise analysis and its devices are silent in
transient. The kit's poly resistors were checked to make noise in ``.noise``
(``tests/test_resistor_noise.py``). The noise reads 23.7, 21.1 and 29.9 uV at tt, slow and fast.

VREF's own noise was left out of this budget. From ``.noise`` on VREF with its 2 pF load (noise
bench) it is 228, 226 and 235 uV rms from 10 Hz to 100 kHz at tt, slow and fast, mostly the flicker
noise of PMOS devices in the core, and the density has fallen to 450 nV/sqrt(Hz) at 100 kHz, where
VREF's own 600 kOhm and 2 pF roll it off. Taken as 3 x 235 uV = 0.71 mV in root sum of squares
with the comparator's term, it raises that term to 1.37 mV and the trim error to 2.87 mV, still
inside 3 mV. This is an estimate from ``.noise`` for the same reason as above. VREF's noise comes
from runs on the core with Q1 of 8 and was not repeated on this core; the comparator's noise reads
22.6, 20.1 and 28.4 uV on its extraction in the clean-clone run.

Planted faults
--------------

================================= ====================================================== =======================
Fault                             Slip                                                   Caught by
================================= ====================================================== =======================
startup_never_releases            detector bases wired to vss, so ready never rises      spec:startup
npn_column_left_as_dummies        the npn array's inner columns stop one short, so a     lvs of sorva_bgr
                                  column of Q2 sites is drawn as dummies
comparator_pair_width_transposed  the preamplifier's second input device drawn 46 um     spec:model_vref_trimmed
                                  wide instead of 64 um, an offset of -19.2 mV that the
                                  model takes from its comparator block simulation
fsm_released_after_one_flop       the search released from the first synchroniser        spec:logic_bench
                                  flop, so TRIM_DONE rises on the seventh edge
startup_hold_to_vdd               the start-up hold of x returned to vdd instead of the  spec:startup_peak
                                  replica, so x falls onto pg after release (28 to 51 %
                                  at the five corners on the extracted core)
================================= ====================================================== =======================
