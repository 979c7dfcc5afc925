# Design failures

Each entry is a failure met while building Sorva, with its cause and the fix taken. Runs are `signoff sim signoff/sorva.toml BENCH --corner CORNER` on the schematic unless stated.

## Start-up leg oscillated with a quarter-copy hold threshold

The first start-up leg compared the detector current with a quarter-scale copy of a mirror leg both before and after release. Near the release point the copy and the detector traded places on every cycle of the loop's settling, and the leg pulled pg again each time. The hold threshold is now the keeper alone (about 20 nA), so once released the leg comes back only when the core has collapsed to zero current.

## Trim logic stopped on time reversals

The trim bench at tt printed `Error: time reversal` from the Icarus shim at most clock edges. ngspice stepped back by 30 to 40 ps after the logic had advanced, and with a 1 ps time precision each step back was more than one tick. The logic now runs with a 1 ns precision and a 1 ns input delay, and the trim bench runs clean (VREF 0.599924 V, code 17).

## Operating points fell back to a short transient

The tc bench at tt reported 1322 ppm/C, and PSRR read 44.5 dB where the same circuit gives 63 dB. Newton and gmin stepping failed on the whole circuit, so ngspice took its 10 us transient operating point, which leaves the 7 us bias low-pass of the amplifier unsettled. Two causes were found. The npn13G2 self-heating node stalled the solver, so self-heating is turned off (`selft=0`), which changes the device temperature by under 1 mK at 0.1 uA. The start-up detector saturates once released and pulled det down with no bound, so a cascode with its gate on va now sits between the detector and det. The operating point now converges by gmin stepping, and tc.py fails when any point falls back to a transient.

## The trim search in tc read a wrong operating point

With `option temp=27` followed by `reset` the search and the temperature sweep disagreed by up to 70 mV. Each step of the search is now a one-point `dc temp 27 27 1`, which sets the temperature explicitly at every corner.

## Ladder step read with the wrong sign

The ladder bench read its codes back through plot names (`op2.v15`) and reported a step of -1.05 LSB from code 15 to 16. Each `op` opens a new plot, and the plot numbers shifted. The figures are now carried in control variables, and the step reads +1.04 LSB at tt.

## Nominal sizing point failed the oracle

The first nominal geometric program put the tail, sink and bias devices out of saturation at the slow corner and the unity-gain frequency above its window. The fitted monomials were optimistic where the sweep was sparse. The robust sets and two rounds of range refinement removed the saturation failures. The point taken is the first robust point that passed every oracle check (coverage 0.95, eighth iteration).

## Restart after power-down oscillated

Started from a 10 us supply ramp the core settled, but after a power-down pulse the startup bench stopped with 'timestep too small' at tt and at fast (slow passed). Three causes were found, one under the other.

- During power-down pg and the amplifier's bias low-pass (3.9 MOhm, 1.9 pF) sit at VDD, and the power-down switch held x low, so the second stage was fully on when PD fell. The start-up leg pulled pg down against it, the Miller capacitor dragged x down with pg, and on release the second stage threw pg back to VDD before the bias had followed. The core collapsed and the leg pulled again, a relaxation oscillation.
- With four detectors against a half-scale reference, release needed q1 to carry half a leg. Q1 carries 26 to 35 % of a leg at the final point, so release happened only on an overshoot, which set the amplifier against the leg every time.
- The 1 um cascode over the detectors left col near 0.1 V, so the detectors saturated and undercounted.

Attempts, each a deck of its own at one corner outside CI, then at the corners and the crossings:

1. A 1 pF capacitor on det to slow release and re-trigger. No change at tt.
2. A series switch and a pull-down that park the bias low-pass at VSS in power-down, with eight detectors. The ramp itself then failed at 11.8 us, because the low-pass rode up with VDD through its capacitor.
3. A diode from pgf to pg, so the bias follows a large fall of pg. The ramp improved (to 0.1 mV in 36.7 us at tt against 58.9 us), but release after power-down still oscillated, as the second stage was still driven against the leg.
4. A weaker pull-down (0.3 um by 8 um). The leg could no longer overcome the second stage after power-down, and pg stayed at VDD.
5. Eight detectors against a quarter-scale reference, a 20 um by 10 um cascode, and a switch in the second stage's source opened while the bias is absent. This passed tt, slow and fast and the slow corner at 85 C, but failed fast at 0 C and 1.32 V. There the switch only stopped the pull-up, x still followed pg down, and R2 lifted pg toward the bias node, which sat near VDD. The switch also cost the amplifier 0.7 degrees of its own phase margin, enough to fail the sizing oracle.

The fix taken keeps the detector changes of attempt 5 and parks x instead. A copy of the bias current against a 20 nA keeper holds x at VDD while the bias is absent, so the second stage is off while the leg pulls and x starts from VDD when the bias arrives. The park also covers power-down, which removed the old switch that pulled x low. On the plain corners and at the four crossings of slow at 85 C and fast at 0 C with 1.14 and 1.32 V the startup bench passes. The figures are in the datasheet.

## Start-up runs stopped in the simulator on mismatch samples

With the fix above, the mismatch rows of the startup bench lost 3 of 30 runs to 'timestep too small' in q1 under gear: one near 0.5 V of the ramp (fast, 0 C, 1.14 V) and two just after release from power-down. The same decks ran through with the trapezoidal rule, but then 4 other samples stopped, and a larger iteration limit changed nothing. A charge tolerance of 1e-16 C under gear ran 5 of the 6 failing decks, so the startup bench uses it. A weaker pull-down (0.3 um by 2 um) also cleared two of them but put the tc bench's operating point at tt into a wrong state (1280 ppm/C), so it was dropped.

One run then stayed open: fast, 0 C, 1.32 V, seed 1. After power-down the leg released 0.3 us after PD fell, with the core near five times its final current. The bias low-pass was still near VDD, so the parked amplifier could not hold pg, R2 lifted pg, and the core current fell until the leg pulled again 2.4 us later, where the run stopped. The other nine runs of that row settled in 17.5 to 18.3 us. The fix is in the next entry.

## Bias low-pass lost its level in power-down

Cause: in power-down pg sits at VDD, and R2 charged the bias low-pass to VDD in about 8 us, so every restart began with the bias copy off and the amplifier unable to hold pg (the open run above). The low-pass has to keep its working level through power-down without a current path.

1. A pmos switch (1 um by 2 um, gate on PD) between pg and R2, open in power-down. All startup rows passed, the open run included (21.2 to 24.8 us at fast, 0 C), but the ramp slowed: 0.1 mV was reached in 120 us at slow against 62.7 us, inside the 150 us row but past the datasheet's 100 us wait before TRIM_MODE. While the start-up leg holds pg near VSS the pmos is off, so the low-pass stays near VDD until pg rises. A wider switch (4 um by 0.5 um) still took 107 us in a deck of its own at slow, so the cause was the off state and not the on resistance.
2. The fix taken: a transmission gate, with an nmos of the same size driven from a minimum inverter on PD, so the gate conducts at any level of pg. In decks of their own at tt, slow and fast the ramp settles as before (0.1 mV in 44.2, 62.7 and 33.5 us), and the restart after the 20 us power-down reaches 1 % in 4 to 10 us. The sizing flow was rerun with the gate in its netlist (bias pole 17.9 kHz, as without a switch). The full run passes every startup row, the open run included.

Power-up with PD held high was not a bench until this fix. With the switch open through the ramp, the low-pass rides up with VDD through its capacitor, so release meets the same state as the open run. The bench `startup_pd` now covers it (rows startup_from_power_down, with slow at 85 C and fast at 0 C on 5 samples at 1.14 and 1.32 V).

## Comparator bench stopped near balance

The comp bench found the offset by bisection, with `alterparam` and `reset` between transients. Once the target came within about 0.1 mV of balance, every later transient stopped with 'timestep too small' on inp at a clock edge, and the sigma read 0.77 mV at tt. The same step run alone in a fresh deck finished. The target is now moved with `alter` on its source, which needs no reset, and the bench integrates by the trapezoidal rule with a charge tolerance of 1e-16 C, since both gear and the default tolerance still stopped at a clock edge in 2 of 60 mismatch runs. The sigma over 20 samples is 0.32 mV at tt.

## Trim range did not hold the untrimmed spread

At the passives-against-transistors crossings the nominal code was 11 (cross_slow) and 26 (cross_fast), and with an untrimmed sigma of 10.1 mV three of ten samples at cross_fast stopped at code 31, one trimming to 588.8 mV. Two causes were found. The output resistor held about 33 kOhm of rppd at the centre code while R1 and R2 were rhigh alone, so every change of rppd against rhigh scaled the ladder's share of VREF. The spread was also too wide for 31 codes: Q1 of four instances carried most of it.

R1, R2A and R2B now carry the rppd share that the output resistor has at code 14, built from the ladder's unit (R1 5 rhigh and 4 rppd, R2A and R2B 41 and 41, R3 24 and 4), which re-centres R2/R1 and the TC in the same change. Q1 is eight npn13G2 and Q2 sixty-four, the mirror degeneration is eight rhigh units of 2 um by 35 um (0.2 V), and the amplifier's offset sigma is 0.39 mV. Every resistor of the core is a string of one rhigh unit and the ladder's rppd unit. The design centre is code 14. The budget and the codes at the five corners are in the design review.

## Robust sizing found no point at 0.4 mV offset

The amplifier was resized for an offset sigma of at most 0.4 mV (from 0.6 mV). Four runs of `python3 -m sizing`:

1. The default flow, 8 iterations: no oracle point passed. The input pair and loads grew long for the offset, and the phase margin fell to 67 to 72 degrees against the 76 that the second-pole target implies, with systematic offset above its limit.
2. 16 iterations: the same failures.
3. The second pole raised to 3 times the crossover in place of 4: phase margin 43 to 70 degrees, still no point.
4. The cause was the load mirror's own pole, which the geometric program did not model: long loads put it near 1.5 MHz, inside the crossover's reach. A constraint now holds that pole above 8 times the crossover, and the degeneration moved to 0.2 V with the core's rhigh unit. With 12 iterations, 48 oracle calls and 300 simulations the flow is feasible at coverage 0.80: 1.82 uA, offset sigma 0.393 mV, phase margin 68.9 degrees in the oracle, gain 82.2 dB.

## PSRR missed 40 dB with fast transistors at 85 C and 1.14 V

`make crossings` gave 38.4 dB at that crossing on the first circuit, and a first try with the 0.2 V degeneration and the old amplifier gave 24 dB. The mirror pmos ran in strong inversion, so pg sat near 0.29 V at fast and hot, which pushed the sink XM7 and the bias copy XM9 into triode at 1.14 V. The mirror of the new sizing result (2.85 um by 3.5 um) runs in weak inversion and the bias copy takes the same length, which gives 44.7 dB on the extracted core. The crossing is kept as the own row psrr_1k_fast_hot_low_supply.

## Extracted core stopped every operating point

The first benches on the extracted core failed at tt: psrr and tc stopped with 'timestep too small' in an npn13G2, and the bgr bench took 370 s where the schematic took 4 s. Magic writes npn13G2 without `selft=0`, so the forty dummies of the array, which carry no current, brought back the self-heating node that stalls the solver (see the entry on operating points above). `layout/extracted.py` now adds `selft=0` to each npn13G2 of the extraction, as in the schematic, and the configurations simulate that netlist. The time went to the sparse solver with 4491 coupling capacitors: KLU runs the same deck in 8 s. Both configurations use KLU, and the noise bench goes back to the sparse solver, because KLU breaks `.noise`.

## Ladder bench lost its ammeter

The ladder bench measured the switch resistance with a zero-volt source between the core's output leg and the ladder. In the drawn core the two are one cell, so the source has no place. The bench now injects 1 uA into VREF and reads the change of each segment's drop. The mirror output is a current source, so the whole step flows down the ladder. The first version lost the figure, because the next `op` opened a new plot before it was stored in a variable.

## VREF overshoot at start-up

After the 10 us ramp VREF peaked at 0.878 V at tt, 45 % above its final 0.604 V, and at 43 % with PD held high through the ramp (startup_pd bench). After a power-down pulse it peaked at 10 % at tt and at up to 34 % over the corners and their mismatch samples. Two causes were found, one for each case.

- After power-down the 1 um by 0.5 um pull-down drove pg to within 10 mV of VSS. The reference was still sized for the earlier mirror (2.15 um by 6.85 um with 4 rhigh units) and passed about half a leg with pg that low, so the core reached 2.5 times its final current before ready rose.
- After the ramp, and after PD falls when it was held high through the ramp, the amplifier's bias low-pass starts near VDD, so x is still parked at VDD when the leg releases. When the bias copy outweighs the park keeper 3 to 10 us later, x falls about 0.35 V to its working level and drags pg down by nearly as much through the 3.9 pF Miller capacitor, because nothing else holds pg. The core then carries 1.6 to 2 times its final current. With the park removed in a trial deck, a current-limited leg gave 0.3 % at tt.

Q1 carries 30 to 80 % of a leg at the final point over the corners, not the 26 to 35 % the quarter-scale reference assumed, so no ratio of detector to leg current marks the final point at every corner.

Attempts, each in a deck of its own at tt before the corners:

1. An eighth-scale reference alone. The peaks stayed at 44 and 42 %, because the pull-down still drove pg to VSS.
2. A current-limited pull-down of 0.15 um by 10 um with the eighth-scale reference. The peak after power-down fell below 0.6 % at every corner and crossing, but after the ramp and with PD held high it stayed at 24 to 49 %, since that overshoot comes from the parked amplifier after release. At fast, 0 C, 1.32 V one mismatch sample then stopped in the solver. After the restart from power-down the core dipped below the keeper's hold point, and the leg pulled again on every dip.
3. A diode-connected half-scale copy of a leg with a 2 MOhm sink on pg, to hold pg while x leaves VDD. After the ramp the amplifier pulled the core up against the copy with x still at VDD, so the overshoot came on release instead (38 %). After power-down the second stage held the core at 22 % and ready never rose. Even an ideal 250 kOhm source at the final level of pg left 8 %.
4. An abort latch. Two detectors against the released eighth-scale reference set a latch that pulled pg to VDD until ready fell, so the leg started again with x free. At tt the peak fell to 11 %, limited by va lagging the leg current. Because Q1 carries up to 80 % of a leg at the fast corner, that comparator would trip at the final point there, so it was dropped.

Attempt 2 with the pull-down shortened to 0.15 um by 5 um (2.4 to 5.1 uA) was taken first. It ended the repeated pulls, and after a power-down pulse VREF peaked at most 0.4 % above its final value. The first CI run on the extracted core then showed that the weaker pull-down leaves a dc state with the leg on and the core near a quarter of its current: the tc bench's temperature sweep fell into it (14590 ppm/C at tt, no operating point at fast), and 2 of the 30 untrimmed samples read a dead core at 0.125 V. The second stage at full drive outweighs 2.4 uA, so the dead band is no longer left by force. The pull-down is back at 1 um by 0.5 um with the eighth-scale reference (attempt 1), which passes every settling row at the corners, the crossings and their samples, and the peak rows stay missed at 40 to 64 %.

Four further attempts changed the amplifier, each in the sign-off benches on the schematic (`signoff sim signoff/sorva.toml startup --schematic` and `startup_pd`), at tt before the corners.

5. Two series nmos (0.5 um by 1 um, gates on park and on PD's inverse) join the bias low-pass to pg while the bias is absent, so the bias follows the leg's pull. The peaks fell to 20 % after the ramp and 17 % with PD held high at tt, and to 1.3 % and 3.2 % at fast, but stayed at 29 to 32 % at slow and cross_slow. The park still released x from VDD in the middle of the pull, 0.27 V, and pg followed it to 0.04 V.
6. The same with the park of x removed. Every peak fell below 1 % at tt, slow, fast, cross_slow and the slow 85 C and fast 0 C crossings, but after the power-down pulse at cross_fast the leg and the amplifier fell into the old relaxation (x free in power-down follows pg down, the second stage pulls pg back on release) until the solver stopped. Settling at slow grew to 81 us after the ramp.
7. Attempt 6 with the pull-down at 0.15 um by 10 um: no run stopped, but settling at tt took 101 us against the 100 us row. At 0.15 um by 2.5 um the ramp at fast, 0 C, 1.32 V stopped in the solver at 24 us.

8. With the strong pull-down, the park's release slowed by a long pull-up on parkb (0.15 um by 20 to 80 um) and 0.2 to 1 pF on parkb, so that the loop would take x over gradually. The peaks stayed at 44 to 47 % at tt and 39 to 40 % at slow, and settling at slow grew to 103 us at the slowest release. With the strong pull-down the core is already driven past its final current by the leg itself before ready rises.

The peak rows stay on the pending list with the figures of the design as it stands. Parking x away from VDD without the relaxation needs a change to the amplifier's second stage that was not found in these attempts.

## Model read 10 mV low with every block in one deck

The first model bench simulated the running core and four power-down copies of the drawn core (for the output resistor and R2) in one deck, and the model missed the transistors by 10.2 mV at tt. The power-down copies leave the amplifier's inner nodes floating, and the operating point went through gmin and source stepping with singular-matrix warnings. The running core's VREF in that deck read 588.8 mV at 42.5 C and 590.0 mV at 85 C, against 599.89 and 599.98 mV for the same core alone. The running core alone agreed within 3 uV for reltol from 1e-4 to 1e-7. The running core and the power-down copies are now two decks.

## Model missed by 0.9 mV with a constant emitter ratio

With the decks apart the model still missed by 0.90 mV at tt. Two terms were absent. dVBE read 1.0125, 1.0186 and 1.0247 times VT ln 8 at 0, 42.5 and 85 C, so a constant ratio cannot follow it. The amplifier holds vb 0.11 to 0.14 mV above va, and that offset reaches both R2B and R1. The model now takes the emitter ratio from the netlist's device count (64 to 8), an ideality with a first-order temperature coefficient fitted to dVBE, and the amplifier's offset as the mean of vb less va. The largest difference fell to 0.26 mV (`signoff sim signoff/sorva.toml model --corner tt`).

## R2 read 1 % low in power-down

The model's R2 came out with a first-order coefficient of -2340 ppm/C and a second-order one of 5.2e-6, where its 41 rhigh and 41 rppd units give about -2117 ppm/C, and R2 over R3 was not monotonic in temperature (1.813, 1.805 and 1.818 at 0, 42.5 and 85 C). In the power-down deck the dummy ends of the strings and the amplifier's inner nodes float, the operating point went through gmin stepping, and at 42.5 and 85 C about 1 % more current flowed into the forced va than R2 takes. With every node shunted by 10 TOhm, R2 reads 1.16625, 1.06601 and 0.97354 MOhm, -2118 ppm/C, while the output resistor moves by under 0.01 %. The resistors deck now sets the shunt, and the largest difference of the model is 0.10 mV at tt, with its box TC 2.2 ppm/C against 1.8 ppm/C for the transistors.

## VREF overshoot at start-up, repaired in the sequence

The eight attempts above changed sizes and the park, and the peaks stayed at 33 to 64 %. The cause is the order of events. The amplifier's bias is a low-pass copy of pg, so it is absent while the leg pulls, the second stage is parked at VDD, and after release x falls about 0.35 V to its working level and drags pg down through the Miller capacitor. The options weighed first, each with the reasoning from one tt waveform:

| Option | Reasoning at one point | Taken |
|---|---|---|
| Bias low-pass bypassed while the leg pulls (attempt 6) | The bias then follows pg, so the amplifier is biased at release. But x is free: in power-down and during the pull it follows pg down through the Miller capacitor, and the first stage winds it toward VSS against the leg. At release the second stage at full drive throws pg to VDD, the core collapses and the leg pulls again. This windup accounts for the relaxation seen after PD at cross_fast, which no run of the new sequence shows. | yes, with the hold |
| x held near its working level instead of the rail | The step of x at release (0.35 V at tt, 0.27 V on pg) disappears if x already sits at the level where the second stage carries the sink's current. Holding x also stops the windup of the bypass. | yes |
| The Miller capacitor's charge kept through power-down | Helps only after PD. After a supply ramp there is no charge to keep, and the ramp gives the largest peaks. | no |
| ready gated on the amplifier's bias reaching a fraction of its final value | It delays the release, and while the leg still holds pg near VSS the core current keeps rising with VDD, so the peak during the pull grows. | no |
| An amplifier bias at zero core current | With no core current va and vb sit at 0 V, below the input pair's range, so the amplifier still cannot act, and at low current va and vb are equal through R2A and R2B, where the offset decides. The leg stays necessary and the windup stays. | no |

Attempts of the new sequence, in the sign-off benches at tt and then the five corners and the start-up crossings, schematic before extracted:

1. Bypass (nmos gated by the leg's start) and x held hard at a replica of the second stage (half width, same current density) while start is high, with the strong pull-down. Every peak after PD was 0 %, after the ramp at most 5.4 % at cross_fast, but 9.4 to 14.1 % on the samples at fast, 0 C. With x held nothing opposes the strong pull, so pg sits at 0 V during the ramp and the core current follows VDD until the detectors release. At 0 C Q1 carries a small share of the leg, so the release came at 95 to 98 % of the final current (measured on a 400 us ramp), and ready lagged the slow fall of det by about 1 us.
2. Twelve detectors in place of eight. The release at fast, 0 C only moved from 98 to 95 % of the final current. At 0 C Q1 conducts only near the final point because R2A takes most of the leg, so no detector ratio releases much earlier there, and an earlier release would fall into the dead band where va equals vb. Peaks 4.6 to 8.4 % at fast, 0 C, too little margin. Dropped.
3. x held through 240 kOhm instead of hard, so the amplifier can hold the core at its final current against the pull, with the pull-down at 0.15 by 5 um (2.4 to 5.1 uA). Peaks fell below 1 %, but 3 of 60 sample runs at 0 C stopped in the solver. The amplifier held the core against a few uA of pull, and at release that current, now unopposed, stepped pg up 0.2 V in 50 ns. The core collapsed, ready fell and the leg pulled again.
4. The soft hold of attempt 3 with the pull-down at 0.15 by 50 um (0.24 to 0.48 uA). The pull now only has to outweigh the second stage held at its bias, the amplifier holds the core near its final current before release, and the step at release is a tenth as large. Every peak row is met on the samples at the corners and the crossings, and no run stops. This is the fix taken.

The bypass alone is not what removes the peak: with it left out the peaks stay under 1.1 %, but settling to 0.1 mV at slow grows from 75 to 93 us, close to the datasheet's 100 us wait before TRIM_MODE, so it is kept. The hold returned to VDD instead of to the replica brings back 13 to 40 % at the five corners, and is the planted fault startup_hold_to_vdd for the row startup_peak.

The first runs of the new sequence at every start-up crossing, not only those of the rows, found one more failure. At cross_fast, 0 C, 1.32 V one mismatch sample never settled: after release det stayed halfway, ready and start toggled every 2 us, and VREF sat 10 % high. The keeper (0.15 by 40 um, 210 nA there) was as strong as Q1's current at the final point, which is smallest with fast transistors at 0 C. The keeper is now 0.15 by 160 um (20 to 50 nA over the corners and supplies), and every sample at the four start-up crossings of tt, slow, fast and cross_fast settles.

## First CI run of the new sequence

The first full run on a clean clone missed three rows, each on a cause that the single-bench runs had not reached.

- tc_box at cross_fast read 4972 ppm/C. The sweep's first point at 0 C was solved afresh: gmin and source stepping failed, the transient fallback ended at VREF 0.845 V, and the next points crept back to the right branch by 15 C. The solver reported a singular node inside the hold resistor, which after release hung between an off switch and a replica held only by its diode at zero current, with the replica's own switch node between two off transistors. The replica is now held at VDD through a pmos while start is low, with its switch on the drain side, so no node of it floats. The same sweep then gives 19.0 ppm/C.
- startup_pd_cycling_peak at slow read 10.04 %, after a 10 us pulse. In power-down va falls and the start-up cascode's gate pulled det 0.35 V below VSS. The weak keeper needed over 10 us to bring det back, so after a short pulse ready rose at once, the leg never pulled, and the core restarted on the amplifier alone, with x free. det is now held high in power-down by a pmos, so every release goes through the leg. The peak at slow is 0.39 %. The same weak keeper let ready rise with VDD for the first 7 us of a 10 us ramp, before det had charged. A 150 fF capacitor from det to VDD now carries det up with the supply, and ready stays low until the leg releases.
- untrimmed_sigma_budget had one sample (25) without an operating point. With the replica held it converges at 598.3 mV.

The 1 ms ramp then stopped in the solver at tt and slow with 1 us steps, at the slow edge of ready. The ramp bench now takes steps of at most 200 ns, 22 s of CPU for the 1 ms ramp.

## Core bench lost its start at fast

With the new amplifier the core bench of the drawn core alone (bgr, in `signoff run signoff/sorva_bgr.toml`) read VREF 0.27 mV at fast. Its start-up kick, a 1 um by 1 um nmos on pg for 5 us, ran with the amplifier's start pin tied low, so the amplifier had neither its bias bypass nor its hold, wound x toward VSS against the kick, and threw pg to VDD when the kick ended. The kick is now the leg's own weak pull-down for 40 us with the start pin raised alongside it, as the start-up block does, and the bench reads 602.1, 603.6 and 603.0 mV at tt, slow and fast.

## Temperature sweep ran on a wrong branch at cross_slow

The second CI run, with the replica held, read 2791 ppm/C at cross_slow. Again gmin and source stepping failed at the sweep's first point (0 C), the transient fallback ended off the operating point, and this time the whole sweep stayed 7.5 mV below the VREF that the search had found at 27 C, with its first point at 0.735 V. At that point the drop across R1 was 78 mV against the 49 mV of VT ln 8 that va = vb requires, so the point does not satisfy the core's own equations. The other corners agree with their search within 1 uV. The tc deck now shunts every node by 100 TOhm (at most 13 fA at the supply), with which gmin stepping converges at cross_slow (at cross_fast one sweep still falls back to the transient and lands on the search's branch), and tc.py fails a run whose sweep, read at 27 C, lies more than 0.2 mV from the search's VREF, so a sweep on a wrong branch can no longer pass unseen.

## Power-down cycling stopped in the solver

The PD cycling bench, ten pulses over 10.6 ms, first ran with the trapezoidal rule and steps up to 20 us, because gear with those steps stopped in a core npn13G2. On the new sequence the trapezoidal run stopped at tt as well, once 9 us after the release that follows 5 ms of PD, on the slow edge of ready, and once during the ramp in an rppd of the ladder. With gear and steps of at most 2 us both tt runs finish, and the peak and the settling agree within 0.2 percentage points and 2 us with a trapezoidal run at the same steps. The bench uses gear with 2 us steps, at about 70 s of CPU a corner on the extracted core.

## Sizing flow did not reproduce its recorded search

After the amplifier's start-up devices changed, `python3 -m sizing` found no robust point in 12 iterations. The committed flow, run unchanged on this machine, also finds none: its first 12 oracle calls repeat the recorded ones to the last digit, and the thirteenth (iteration 4) comes out at 1.499 uA against the recorded 1.422 uA, from where the search takes another path. Python's hash seed does not change this (four seeds give the same path), and the oracle's simulations agree, so the difference lies in the solver library the geometric programs run on. The start-up devices are off in every oracle bench, so the recorded design values still hold. `python3 -m sizing --recheck` draws them on the current netlist and judges them again in the oracle against the recorded targets: every check passes (phase margin 68.95 degrees against 68.68, offset sigma 0.393 mV), and the amplifier draws 1.748 uA, 0.07 uA less than with the park. The search history in the result is the recorded one.

## Untrimmed sigma row missed on the new layout's draws

With the start-up devices added to the amplifier, the 30-sample untrimmed sigma on the extracted core read 8.62 mV against the own row's 7 mV, where the last design read 5.74 mV. The design's sigma did not move. The budget from one-point sensitivities is 6.54 mV (6.52 mV before), and on the schematic, whose mismatch draws for the core and the amplifier are the same before and after the change, 30 samples give 5.93 mV against 5.97 mV. The extracted netlist lists its devices in the extractor's order, so every change of the drawn core hands the draws to other devices. Over 120 samples the last design's extraction gives 6.51 mV and the new one 7.23 mV (one of the 120 runs, sample 39, found no operating point, which the 30 samples of the row do not reach). A 30-sample sigma carries about 0.9 mV at this level, so the row passes or fails with the draw. The row stays on the pending list with its figure. Margin needs the largest term cut, Q1's area mismatch (4.9 mV of the 6.5 mV).

## Sizing flow took another path under a newer SciPy

Run from an empty build folder with SciPy 1.17.1, `python3 -m sizing` repeated the recorded search for six oracle calls. In iteration 2 the nominal program then gave no point for the oracle, where the recorded search had one at 1.668 uA, and after 44 oracle calls the flow ended with no robust point. SciPy 1.16 replaced the Fortran SLSQP, on which the geometric programs run, by a new implementation, and the earlier note on this flow's thirteenth oracle call had the same cause. The Python packages are now pinned in `requirements.txt`, with SciPy at 1.15.3, and every solution is snapped to the design grid (0.05 um, 1 nA, 1 fF) before it reaches the oracle or becomes the next fit's centre, with one BLAS thread and a fixed BLAS kernel. A run from an empty folder then repeats the recorded search in every oracle call and ends at the recorded design: robust 0.99 at 0.881 uA after 45 oracle calls in 12 iterations, with every drawn size the same and the fitted coefficients within 1e-15 of the recorded ones. `sizing/result.json` is written by `make sizing`, the `--recheck` path is gone, and `make sizing_check` in CI repeats the run and compares its drawn amplifier and mirror with the netlists. The flow still depends on its solver's version, which the pins hold but do not remove.

## Amplifier offset target of 0.30 mV not reached

The spread budget asked for an amplifier offset sigma of about 0.30 mV. The flow found no robust point at any target under 0.38 mV: targets of 0.30 mV with wider bounds on the pair and load, 0.35 mV, 0.30 mV with 1 um minimum widths in the bias devices, and 0.36, 0.37 and 0.38 mV. Each time the oracle's phase margin came out at 44 to 64 degrees against the 68.7 degrees the fits promised, and the tail and sink copies were off by up to 1.7 times. A mirror-leg target three times the area (1.15/600) gave no point, nor did a degeneration target of 0.25 %, nor leg targets of 1.25 and 1.3. A leg target of 1.2 converged only with its constraints relaxed by 1.62 in log, at a phase margin of 12 degrees, and was rejected, because the flow accepts such heavily relaxed points. The amplifier is sized at 0.384 mV (0.393 mV before) with the mirror legs at twice their area. With Q1 of 16 the one-point budget comes to 5.16 mV, over the aim of 5.0 mV, with the amplifier's 2.37 mV its second term after Q1's 3.72 mV.

## Untrimmed bench found no operating point on some draws

Over 120 mismatch samples of the extracted core at tt, the untrimmed bench with `optran 1 1 1 1u 400u 0` found no operating point on 8 draws (samples 4, 7, 20, 26, 37, 51, 72 and 73, four of them among the row's 30). Newton from zero failed, gmin and source stepping stopped on singular matrices in the rhigh strings, and the transient fallback, started at the full supply from the last iterate, ended with a step too small in an npn13G2. The same happened on the schematic when one rppd part of R1 was moved by its sigma for the budget. The bench now skips Newton from zero, which left gmin stepping nowhere to go, and its last resort is a power-up as on a tester, a 20 us supply ramp in 100 ns steps (`optran 0 1 1 100n 400u 20u`). Every one of the 120 samples then finds its operating point, 18 of them by the power-up, and after the core was re-centred (see below) again all 120, 21 by the power-up (`make untrimmed`). The budget's one-point deck also repeats the power-up once from a clean start (`reset`), because on the moved rppd part of R3 the power-up from the last iterate of the failed stepping still stopped, and from a clean start it settles at 599.40 mV with ready high. signoff takes any ngspice error in a log as a failed run, so the untrimmed bench cannot retry and carries one attempt. The decks with a DC sweep keep `optran 1 1 1 1u 400u 0`: with a supply ramp in optran, the tc deck's temperature sweep read 0 V at 27 C, and without Newton its trim search stopped at tt.

## Release bench read a lumped mirror leg

The release bench first drove pg from one diode-connected device of twenty legs' width (81 um) over rhigh strings of twenty legs' width. At the same gate voltage it carried 1.8 times the current of twenty real legs, so the start-up reference, an eighth-scale copy of a real leg, stood against a leg current that was too low, and the release read 0.22, 0.25 and 0.29 of a leg at slow, tt and fast, above the own row's 0.28 at fast. The bench now drives pg through a buffer from one leg drawn with the core's own devices, and reads 0.168, 0.178 and 0.187.

## CI over its CPU budget

A clean CI run took 200 CPU-min against the 90 allowed, 117 of them in the 55 trim runs, 39 in the start-up benches and 12 in the PD cycling bench. Two changes are kept, and no limit, row, corner or sample changed with them.

Every coupling below 1 fF between two nets other than vss and vdd is now written by `layout/extracted.py` as a capacitor to vss at each end, one a net. On the core that is 3616 of 3726 couplings (0.48 pF of 4.94 pF), and on the start-up block 205. Every net keeps its total capacitance, the couplings to vdd and those of 1 fF or more stay as they are, and the pex check passes on both cells. The trim deck's matrix fell from 58258 to 38212 non-zeroes, fill-in included, and a transient iteration takes about a quarter less CPU. The start-up, start-up from power-down and ramp benches now take steps of at most 500 ns (100, 100 and 200 ns before), and the PD cycling bench 5 us (2 us before). Most of their steps fall on the edges of the supply and of PD, where the error control sets the step, and between the edges the limit alone held them short.

| Bench | Runs in CI | tt before (CPU s) | tt after (CPU s) | CI runs before (CPU s) | CI runs after (CPU s) |
|---|---|---|---|---|---|
| trim | 55 | 79.2 | 61.1 | 4148 | 3329 |
| startup | 35 | 22.6 | 10.6 | 921 | 331 |
| startup_pd | 25 | 14.3 | 5.6 | 421 | 135 |
| ramp | 9 | 43.9 | 17.9 | 158 | 58 |
| pd_cycling | 5 | 84.1 | 50.3 | 464 | 277 |

The tt figures come from before and after runs side by side on the same machine, the trim's from `/usr/bin/time signoff sim signoff/sorva.toml trim --corner tt --samples 0 -j 1` and the others' from ngspice alone on the decks that the same command wrote. The CI runs are every corner and sample of the bench's rows, `signoff sim signoff/sorva.toml BENCH -j 3`, with the lumped netlists given through `-D extracted` and `-D startup_extracted`. The start-up benches' sets before the change ran while other work loaded the machine, so their totals overstate the saving somewhat.

The trim at tt reads code 15, VREF 599.672 mV and TRIM_DONE 305.05 us after TRIM_MODE both before and after. Over the 55 runs every row's figure is unchanged: VREF from 599.174 mV (cross_slow) to 601.409 mV (tt, sample 5), codes from 7 to 27. 54 runs find the same code, with VREF within 1 uV. Slow sample 4 went from code 17 (601.042 mV) to 16 (599.476 mV). Its last decision is taken with VREF 0.276 mV above VTGT in every setting tried, which on that draw lies within microvolts of the comparator's offset, so its code follows any change of the netlist or of the steps. With the full extraction it reads 17 at steps of 50, 100 and 200 ns and 16 at 1 us, and with the couplings lumped 16 at 50 ns as well.

The start-up rows moved as follows, each figure being the worst over the row's runs.

| Row | Runs | Before | After | Largest move of one run, share of margin |
|---|---|---|---|---|
| startup_mismatch | 10 | 41.89 us | 41.39 us | 0.9 % |
| startup_settled_for_trim | 5 | 73.68 us | 73.23 us | 0.9 % |
| startup_peak | 5 | 0.60 % | 0.66 % | 0.6 % |
| startup_from_power_down_slow_hot | 10 | 35.63 us | 35.23 us | 0.7 % |
| startup_from_power_down_settled_for_trim | 5 | 67.58 us | 67.00 us | 0.9 % |
| startup_from_power_down_peak | 5 | 0.61 % | 0.66 % | 0.6 % |
| startup_ramps | 9 | 33.62 us | 33.59 us | 0.0 % |
| startup_ramps_peak | 9 | 1.05 % | 1.05 % | 0.6 % |
| startup_pd_cycling | 5 | 43.75 us | 46.76 us | 6.5 % |
| startup_pd_cycling_peak | 5 | 1.14 % | 1.09 % | 2.1 % |

No run of the other start-up rows moved by more than 0.9 % of its row's margin. The settling after PD cycling moved most (slow, 37.14 to 40.79 us), because the 1 mV crossing is interpolated between steps that may now be 5 us long. Both planted faults of the start-up block are still caught: with the hold returned to VDD the peak reads 39.5 % at tt and 20.3 % at fast, and with the leg never released the start-up rows find no value. At tt the lumping moved the loop's phase margin from 73.58 to 73.44 degrees, PSRR at 1 kHz from 56.49 to 56.40 dB and the line slope from 1.377 to 1.378 mV/V, and left the supply current at 3.602 uA.

These settings were tried and not kept.

- `set xtrtol=7`. When a circuit holds XSPICE A devices, ngspice cuts trtol from 7 to 1 for the whole circuit, which only tightens the analog steps. On the full extraction, setting it back cut the trim's iterations at tt from 22191 to 13327 with 1 us steps. On the lumped netlist 2 of the 55 runs (slow sample 5, cross_slow sample 10) then stopped with a timestep too small in a Q2 npn13G2 (x426) while the core started, and so did tt with 200 ns and 500 ns steps. The start-up benches' `chgtol=1e-16` avoided the stop at tt but took 79 s there, about what the trim took before. Of the 53 runs that finished, 3 changed their code.
- Steps of 1 us in the trim bench. On the full extraction they took a sixth less CPU than 200 ns on slow sample 4 (72.2 against 87.5 s), and steps of 2 or 5 us saved about 3 % more. With the lumped netlist slow sample 4 stopped in the same device 5.8 us into the supply ramp, and slow sample 3 went from code 13 to 12.
- Steps of 1 us in the start-up bench took more CPU than 500 ns (more steps rejected) and moved its peak from 0.17 to 0.24 %, and 10 us in the PD cycling bench took as long as 5 us.

## Temperature sweep left the search's operating point

On the core with Q1 of 16, the tc bench failed at four of the five corners. At tt the search found no operating point at its third trial (code 12), and at slow and cross_fast the temperature sweep, started from scratch at 0 C, read 4.6 mV and 16.4 mV off the search's VREF at 27 C. From scratch, gmin stepping lands on points of the DC equations that are not the powered-up circuit's, and in a DC sweep ngspice goes on from whatever point it landed on. The search now falls back to a power-up (`optran 1 1 1 100n 400u 20u`) where gmin and source stepping fail, and prints its operating point at 27 C. A second deck then holds the code found, gives that operating point as `.nodeset`, and sweeps from 25 C up to 85 C and from 25 C down to 0 C. Where either half fails or the two disagree at 25 C, it sweeps once from 0 C, and a sweep that reads more than 0.2 mV off the search's VREF at 27 C still fails the bench. The box TC then reads 7.8, 6.1, 37.7, 12.6 and 25.5 ppm/C at tt, slow, fast, cross_slow and cross_fast (`signoff sim signoff/sorva.toml tc --corner CORNER --samples 0`), cross_fast through the whole sweep. A supply ramp in optran cannot serve the sweep, because with it every point after the first read 0 V. Tighter tolerances (reltol 1e-6, vntol 1 nV) made the sweep at cross_fast fail outright, and 1 C steps still jumped by 0.35 mV between 25 and 24 C.

## Ladder bench's later operating points fell to zero current

With the couplings lumped, the ladder bench's first operating point at tt fell back to ngspice's transient and stopped with a step too small. With a power-up for that point, each later point, taken after an `alter` of the code or the test current, started again from scratch by gmin stepping and landed on VREF 0 V with ready low. The bench is now one transient: a power-up, then plateaus of 50 us at code 0 with and without the 1 uA test current, and at codes 15, 16 and 31, each read over its last 10 us. It reads a switch of 22.78, 19.41 and 30.99 Ohm and a step of 1.032, 1.024 and 0.918 LSB at tt, slow and fast, against 22.78 Ohm and 1.038 LSB at tt from the operating points before the lumping, in about 12 s of CPU a corner.

## Core centred one code high on its extraction

With Q1 of 16 the schematic reads 599.39 mV at code 14, but the extracted core reads about 1.5 mV less, so the trim found code 15 at tt and code 20 at cross_fast, where 3 sigma of the untrimmed spread then left under 2 codes to spare at the top. R3 now has one more rppd unit, exactly one LSB of the ladder, which moves VREF up by one code at every code. The tc bench's search then finds codes 14, 14, 14, 10 and 19 at tt, slow, fast, cross_slow and cross_fast (`signoff sim signoff/sorva.toml tc --corner CORNER --samples 0`). At cross_fast 3 sigma of the 120-sample spread (5.07 mV) still leaves 2.9 codes to spare, against the 3 budgeted (`make untrimmed`), where a sigma of 5.01 mV would leave 3. That reach stays short by a tenth of a code.

## Line bench's DC sweep found no operating point

The line bench swept the supply from 1.14 to 1.32 V in a DC sweep, whose first point at cross_slow failed gmin and source stepping and ngspice's transient fallback in the clean-clone run of the re-centred core. The bench now powers up to 1.14 V as a tester does, holds until 150 us, ramps to 1.32 V by 350 us and holds, and reads VREF over the last 10 us of each plateau. The slope reads 1.42, 0.87, 3.32, 1.47 and 1.75 mV/V at tt, slow, fast, cross_slow and cross_fast against 10 mV/V, where the DC sweep read 1.38 mV/V at tt (`signoff sim signoff/sorva.toml line --corner CORNER --samples 0`).

## CI still over its CPU budget

The clean-clone run of the re-centred core took 104 CPU-min (6178 s of user and 60 s of system time, 15.9 min on 8 cores). The trim bench now lowers TRIM_MODE 10 us after TRIM_DONE (430 us) and ends at 480 us instead of 515 us, with the same settling time before VREF is read. At tt, slow and cross_fast it finds the same codes (14, 14, 19), VREF (599.70, 600.61 and 599.53 mV) and TRIM_DONE time (305.05 us after TRIM_MODE), and until 430 us it integrates exactly as before. Lumping the comparator's couplings as well cut its bench at tt from 16.3 to 15.1 s and the trim at tt from 63.6 to 58.5 s, but in the next clean-clone run slow sample 7 of the trim then stopped with a step too small in a Q2 npn13G2 5.7 us into the supply ramp. `chgtol=1e-16` let that sample finish but doubled the trim's CPU, and `gmin=1e-11` moved VREF at tt by 0.38 mV, so the comparator's lumping was taken out again. The figure of the run after these changes is in the README.
