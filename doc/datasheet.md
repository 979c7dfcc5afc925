# Sorva datasheet

Sorva is a 600 mV bandgap reference hard macro on IHP SG13G2. A Banba current-mode core with npn13G2 diodes in a 1:8 ratio makes a current that is flat in temperature, and a copy of that current through the output resistor sets VREF, so the output needs no buffer. It drives 2 pF and no DC current, draws 3.6 uA at typical (Characteristics, from the clean-clone run), and is trimmed once at 27 C to within 3 mV. The trim code is found on chip by a successive-approximation search against a tester-forced target, read out, and applied from fuses on the static TRIM pins from then on.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.32 V, 1.2 V nominal |
| PD | input | power-down, active high; every branch off, VREF falls to VSS through the output resistor, trim logic in reset |
| TRIM[4:0] | input | static trim code, used while TRIM_MODE is low, PD is high or the start-up leg has not released, and until the search starts |
| TRIM_MODE | input | high during production trim only |
| VTGT | input, analog | tester-forced 600 mV target, gate load only |
| TRIM_CLK | input | 25 kHz trim clock, needed only while TRIM_MODE is high |
| TRIM_DONE | output | high once the code is final |
| TRIM_Q[4:0] | output | the code found, stable while TRIM_DONE is high |
| VREF | output, analog | 600 mV, 2 pF load, no DC load |

## Operation

With PD low the core starts by itself once VDD rises. A start-up leg pulls the mirror gates low with 0.24 to 0.48 uA (the pull-down alone at the five corners and at 0 and 85 C, in a deck run outside CI) until the diodes conduct and the core carries most of its final current, then releases and stays off. While the leg pulls, the amplifier's bias follows the mirror gates directly, past its low-pass, and the second stage's gate is held through 240 kOhm at the level of a replica of the second stage, so the amplifier already holds the core near its final current when the leg lets go and nothing steps onto the mirror gates at release. VREF is within 1 % of its final value 41 us after the start of a 10 us supply ramp at every corner and within 0.1 mV after 76 us. The same holds after PD falls, whether PD was raised after power-up or held high through the ramp, and after supply ramps from 1 us to 1 ms. In power-down the start-up detector is held high, so every release of PD goes through the leg, and a transmission gate isolates the amplifier's bias low-pass, which draws no current.

VREF rises at most 0.7 % above its final value after a 10 us ramp and after PD falls, over the corners, the start-up crossings and their mismatch samples, at most 2.8 % during a 1 ms ramp at slow, where the core follows the supply below 1 V, and at most 0.9 % after any release of a train of PD pulses from 1 us to 5 ms, as the start-up plot below shows. When PD rises, VREF rises by 13 mV for about 100 ns before it falls (the same startup run at tt that draws the plot).

The code on TRIM[4:0] moves VREF in steps of 1.8 mV at tt, 1.6 mV at res wcs and 2.2 mV at res bcs at 27 C, where the trim is made, rising to 2.5 mV at the fast corner (85 C), as the Trim range table gives. The design centre is code 14, which the typical corner trims to. The pins are static, and a change of code settles to 0.1 mV within half a trim clock.

## Trim procedure

1. Power the part at 27 C with PD low, TRIM_MODE low and VTGT forced to 600 mV.
2. Wait at least 100 us after VDD is within 1.14 to 1.32 V (or after PD falls). Then raise TRIM_MODE and run TRIM_CLK at 25 kHz.
3. Wait for TRIM_DONE, which rises on the eighth rising edge of TRIM_CLK after TRIM_MODE rises.
4. Latch TRIM_Q[4:0] while TRIM_DONE is high, and store it in the fuses.
5. Drive the stored code on TRIM[4:0] and lower TRIM_MODE. TRIM_CLK may stop.

The first comparison falls on the falling clock edge after the second rising edge, at least 60 us after TRIM_MODE rises. The wait in step 2 puts it 160 us or more after power-up or the fall of PD, where VREF has settled to 0.1 mV with margin (rows startup_settled_for_trim and startup_from_power_down_settled_for_trim below). A search started on an unsettled VREF stores a wrong code. While TRIM_MODE is low, PD is high or the start-up leg has not released, the logic is held in reset and the comparator draws no current.

## Trim logic testbench

The trim logic is simulated as RTL in Icarus around the chip-level model, in `signoff sim signoff/sorva.toml fsm --corner tt` (failures = 0). The model runs at 27 C on a parameter set written for the test, not fitted to the transistors, and each VTGT is placed against the model's own VREF at the search codes, with the half unit shorted. TRIM_CLK runs at 25 kHz. The release is the moment when TRIM_MODE is high, PD is low and ready is high together. One nanosecond after every change of a pin the testbench checks that shift and the comparator enable are high from the second to the eighth rising edge after the release and low otherwise, and that the comparator clock is the inverted trim clock within that span and rises only on a falling trim clock. It also checks that TRIM_DONE rises on the eighth edge, that TRIM_Q holds while TRIM_DONE is high, and that the ladder takes the TRIM pins until the second edge and the SAR code from then until the release ends. After each search the code stored at TRIM_DONE must be the expected one, and the trimmed VREF must lie within half a step of VTGT plus the comparator offset. The model's offset is the input difference at which the decision changes, so a positive offset moves the trimmed VREF up.

| Case | Searches | Codes found | Result |
|---|---|---|---|
| Every code 0 to 31 | VTGT 0.01 LSB inside each end of the code's window and 0.01 LSB outside it, 124 searches | the code inside, its neighbour outside | 32 cases pass |
| VREF above the reach | VTGT 0.01 LSB and 50 mV below the code 0 level | 0, 0 | pass |
| VREF below the reach | VTGT one step and 0.01 LSB, and 50 mV, above the code 31 level | 31, 31 | pass |
| Offset +1.5 mV | VTGT at the centre of code 14, then 0.01 LSB below and above the moved threshold between codes 13 and 14 | 15, 13, 14 | pass |
| Offset -1.5 mV | as above | 13, 13, 14 | pass |
| TRIM_MODE dropped | low for two periods from 10 us after edge 5, and for 5 us from 30 us after edge 6 | 21, 10 | pass |
| PD raised | high for three periods from 30 us after edge 5, and for two periods from 10 us after edge 9, past TRIM_DONE | 11, 25 | pass |
| TRIM_CLK stopped high | five more periods at edge 2, and at edge 5 | 6, 27 | pass |
| TRIM_CLK stopped low | five more periods after edge 1, and after edge 4 | 6, 27 | pass |
| ready falls | low for two periods from 10 us after edge 5, and for 5 us from 30 us after edge 7 | 18, 3 | pass |

Every interrupted search restarts and ends on the eighth rising edge after the new release with the right code.

The reset test (`signoff sim signoff/sorva.toml fsm_reset --corner tt`, unknowns = 0) powers the logic up with TRIM_MODE high, TRIM_CLK running and PD and ready unknown from time zero. Ready is first known low, because it is the NOR of the start-up detector and PD and stays low until the leg releases. Each order below runs in its own instance. Every output bit is sampled at each change and every microsecond from the moment both inputs are known until 600 us, and the test counts the bits ever found unknown. Every order then finishes a search.

| Order | PD | ready | Unknown output bits |
|---|---|---|---|
| PD low, then ready low | low at 10 us | low at 30 us, high at 130 us | 0 |
| ready low, then PD low | low at 30 us | low at 10 us, high at 130 us | 0 |
| PD and ready low together | low at 10 us | low at 10 us, high at 130 us | 0 |
| PD high, then ready low | high at 10 us, low at 90 us | low at 30 us, high at 130 us | 0 |
| ready low, then PD high | high at 30 us, low at 90 us | low at 10 us, high at 130 us | 0 |
| ready released before PD is known | low at 90 us | low at 10 us, high at 50 us | 0 |

## Trim range

The untrimmed VREF at code 14 has a sigma of 5.45 mV over the 30 mismatch samples of the own row (at most 7 mV) at tt on the extracted core, in the `.ci/run` of the next section, and of 5.07 mV over 120 samples (`make untrimmed`, `doc/untrimmed.md`), where every sample found its operating point and the mean is 599.34 mV. The budget from one-point sensitivities on the schematic (`make budget`, `doc/budget.md`) is 5.16 mV, led by Q1 (3.72 mV), the amplifier's offset (2.37 mV) and mirror b (1.50 mV), against an aim of 5.0 mV. A 30-sample sigma carries about 0.8 mV at this level, and the extracted netlist lists its devices in the extractor's order, so each change of the drawn core hands the mismatch draws to other devices.

The reach is calculated at each corner from the nominal code of the tc bench's search and the LSB of the ladder bench, both on the extracted core without mismatch, against 3 times the 120-sample sigma. The end codes catch half an LSB beyond their own level, and the trim range is budgeted for 3 codes to spare at each end.

| Corner | Nominal code | LSB | Codes for 3 sigma | Spare below | Spare above | Largest sigma for 3 spare codes |
|---|---|---|---|---|---|---|
| tt | 14 | 1.82 mV | 8.4 | 6.1 | 9.1 | 6.96 mV |
| slow | 14 | 1.51 mV | 10.1 | 4.4 | 7.4 | 5.79 mV |
| fast | 14 | 2.47 mV | 6.2 | 8.3 | 11.3 | 9.46 mV |
| cross_slow | 10 | 2.19 mV | 6.9 | 3.6 | 14.6 | 5.48 mV |
| cross_fast | 19 | 1.58 mV | 9.6 | 9.9 | 2.9 | 5.01 mV |

At cross_fast a part 3 sigma above nominal keeps 2.9 codes to spare, a tenth of a code short of the budget. On the 10 mismatch samples of the trim rows the codes found are 10 to 19 at tt, 9 to 19 at slow, 10 to 18 at fast, 7 to 14 at cross_slow and 14 to 25 at cross_fast.

The trim error is half an LSB at res bcs (1.24 mV), 3 sigma of the comparator's offset and noise and of VREF's own noise in root sum of squares (1.37 mV at fast), four closed switches at the leg current (0.16 mV) and settling (0.1 mV), 2.87 mV in all against 3 mV. The comparator noise (24, 21 and 30 uV at tt, slow and fast) and VREF's noise (235 uV rms from 10 Hz to 100 kHz at fast, see Supply rejection, noise and power-down) are estimates from `.noise`, because ngspice has no periodic noise analysis and its devices are silent in transient.

## Characteristics

The figures are from one run of `.ci/run` on a clean clone (`signoff run signoff/sorva.toml`, SIGNOFF PASS). The core (`sorva_bgr`: core, amplifier and ladder), the start-up block and the comparator are simulated from their extracted layouts with capacitance, the couplings under 1 fF of the core and the start-up block taken to vss, and the trim logic as RTL in ngspice. Mismatch rows give the range over the samples. The source column says where each figure comes from: extracted (the drawn cells in the circuit), model (the chip-level model in Icarus), RTL, or routed logic (the stock flow's result timed by OpenSTA).

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| VREF after trim at 27 C | 597 to 603 mV | 599.70 mV (code 14) | 600.61 mV (code 14) | 599.57 mV (code 14) | extracted |
| VREF after trim, 10 mismatch samples | 597 to 603 mV | 599.08 to 600.31 mV | 598.78 to 600.43 mV | 598.75 to 601.01 mV | extracted |
| Box TC, 0 to 85 C | 100 ppm/C (60 at tt) | 8.0 ppm/C | 5.9 ppm/C | 37.8 ppm/C | extracted |
| Supply current, comparator idle | 9 uA at tt (5 uA stretch) | 3.60 uA | | | extracted |
| PSRR at 1 kHz | 40 dB | 56.1 dB | 59.6 dB | 54.4 dB | extracted |
| Loop phase margin | 55 deg | 73.4 deg | 72.7 deg | 74.3 deg | extracted |
| Start-up to 1 %, ramp and power-down | 100 us | 32.7 us | 41.0 us | 25.5 us | extracted |
| Start-up, 5 mismatch samples | 100 us | | 41.5 to 42.7 us | 25.9 to 26.7 us | extracted |
| Settling to 0.1 mV before the first trim decision | 150 us | 58.2 us | 68.0 us | 46.0 us | extracted |
| Start-up to 1 % from the fall of PD, PD held high through the ramp | 100 us | 26.2 us | 33.7 us | 19.4 us | extracted |
| Settling to 0.1 mV from the fall of PD, PD held high through the ramp | 150 us | 51.7 us | 61.2 us | 39.9 us | extracted |
| VREF overshoot after the ramp and after power-down | 10 % (own row) | 0.18 % | 0.07 % | 0.67 % | extracted |
| VREF overshoot with PD held high through the ramp | 10 % (own row) | 0.19 % | 0.07 % | 0.67 % | extracted |
| VREF overshoot after ramps of 1 us, 100 us and 1 ms | 10 % (own row) | 0.18, 0.06 and 0 % | 0.07, 0.09 and 0.95 % | 0.67, 0.34 and 0 % | extracted |
| Settling to 1 % from the end of those ramps | 100 us (own row) | 26.0, 0 and 0 us | 33.7, 7.7 and 0 us | 19.0, 0 and 0 us | extracted |
| VREF overshoot after every release of ten PD pulses of 1 us to 5 ms | 10 % (own row) | 0.59 % | 0.46 % | 1.06 % | extracted |
| Settling to 1 mV after those releases, where PD then stays low for 100 us or more | 100 us (own row) | 35.9 us | 41.0 us | 29.1 us | extracted |
| Untrimmed VREF sigma, 30 samples | 7 mV (own row) | 5.45 mV | | | extracted |
| Comparator offset sigma, 20 samples | 0.5 mV | 0.28 mV | 0.26 mV | 0.33 mV | extracted |
| Comparator input-referred noise, estimate | 88 uV | 22.6 uV | 20.1 uV | 28.4 uV | extracted |
| Ladder switch resistance | 40 Ohm | 22.7 Ohm | 19.3 Ohm | 30.9 Ohm | extracted |
| Step from code 15 to 16 | 0.8 to 1.2 LSB | 1.03 LSB | 1.03 LSB | 0.92 LSB | extracted |
| Line regulation, VDD 1.14 to 1.32 V, code 14 | 10 mV/V (own row) | 1.42 mV/V | 0.87 mV/V | 3.32 mV/V | extracted |
| Model VREF against the transistors, 0 to 85 C | 1.5 mV at tt | 0.08 mV | | | model against extracted |
| VREF after the model's own trim at 27 C | 597 to 603 mV at tt (own row) | 599.73 mV (code 14) | | | model |
| Trim logic testbench, failures | 0 | 0 of 41 cases | | | RTL and model |
| Reset test, unknown outputs | 0 | 0 in six orders | | | RTL |
| Setup slack of the routed logic, slow and fast Liberty, 5 % derate | 0 ns or more | 998.98 ns | | | routed logic |
| Hold slack of the routed logic, slow and fast Liberty, 5 % derate | 0 ns or more | 0.124 ns | | | routed logic |
| Routing and antenna violations of the routed logic | 0 | 0 | | | routed logic |

At the passives-against-transistors corners the trim gives 599.21 mV (code 10, cross_slow) and 599.53 mV (code 19, cross_fast), the box TC 12.9 and 25.5 ppm/C, PSRR 58.7 and 54.5 dB, and the phase margin 72.9 and 74.4 degrees. With fast transistors at 85 C and 1.14 V the PSRR is 45.1 dB. Start-up was also run on 5 mismatch samples at 1.14 V and at 1.32 V each at the crossings of the corners: with slow transistors at 85 C it settles in 37.1 to 42.8 us with an overshoot of 0.50 to 0.73 %, and with fast transistors at 0 C in 26.9 to 29.7 us with 0.09 to 0.14 %. With PD held high through the ramp, the same crossings settle in 30.7 to 36.3 us and 20.4 to 23.2 us after PD falls. At both crossings of the passives against the transistors, 5 mismatch samples at each temperature and supply of the start-up rows settle in 27.2 to 41.5 us after the ramp and in 20.8 to 35.1 us after PD falls, with an overshoot of at most 0.84 %, and reach 0.1 mV within 81.3 us (`signoff sim signoff/sorva.toml startup startup_pd --corner cross_slow --samples 5`, and cross_fast). The PD pulse train gives at most 0.53 and 0.60 % and settles within 25.0 and 47.1 us at cross_slow and cross_fast. At fast, 85 C and 1.14 V, where va falls to 0.476 V, the amplifier's tail sits at 0.465 V, 0.17 V above the saturation voltage of its sink (schematic operating point, `signoff sim signoff/sorva.toml untrimmed --corner fast --at vdd=1.14 --schematic`). The supply current includes 8.6 nA of logic cell leakage, an estimate from the kit's Liberty, because the logic runs as RTL.

The run took 102.3 CPU-min (6057 s of user time and 78 s of system time) and 16.4 min on 8 cores, over the budget of 100 CPU-min, of which the 55 trim runs take most. One trim run at tt took about 60 s of CPU in `signoff sim signoff/sorva.toml trim --corner tt --samples 0`. The noise and power-down benches have no row, so `signoff run` leaves them out, and their figures below come from `signoff sim` runs of their own on the core with Q1 of 8, not repeated on this core.

## Supply rejection, noise and power-down

Each figure below comes from `signoff sim signoff/sorva.toml BENCH --corner CORNER --samples 0`, with the bench in the last column and the corner of its column, on the extracted core. Line regulation is taken at code 14 from a dc sweep of VDD from 1.14 to 1.32 V at the corner's process and temperature. Its slope is held to 10 mV/V at every corner by the own row line_regulation, which is the 40 dB PSRR limit taken at dc. The other figures have no row. The PSRR bench keeps code 16. The power-down current is the supply current of the whole macro with PD raised at 80 us, after start-up, averaged from 150 to 200 us of a transient. A bench prints no figure unless VREF lies within 0.55 to 0.65 V with ready high (at every point of the sweep), and the power-down bench also requires VREF and ready to have fallen.

| Figure | tt | slow | fast | cross_slow | cross_fast | Bench |
|---|---|---|---|---|---|---|
| VREF change, VDD 1.14 to 1.32 V | 0.04 mV | -0.13 mV | 0.52 mV | 0.003 mV | 0.14 mV | line |
| Line regulation, end to end | 0.24 mV/V | -0.70 mV/V | 2.87 mV/V | 0.02 mV/V | 0.79 mV/V | line |
| PSRR at 10 Hz | 73.7 dB | 58.2 dB | 58.0 dB | | | psrr |
| PSRR at 1 kHz | 66.1 dB | 57.4 dB | 57.6 dB | | | psrr |
| PSRR at 10 kHz | 47.0 dB | 45.1 dB | 47.8 dB | | | psrr |
| PSRR at 100 kHz | 23.9 dB | 22.7 dB | 25.3 dB | | | psrr |
| Power-down current, transistors | 7.9 nA | 1.0 nA | 262 nA | 2.7 nA | 33.4 nA | idd_pd |
| Power-down current with the logic estimate | 16.4 nA | 9.6 nA | 270 nA | 11.3 nA | 41.9 nA | idd_pd |

In the curves of the same runs the rejection is least between 180 and 320 kHz (20.1 dB at 251 kHz at tt, 20.7 dB at 178 kHz at slow and 19.0 dB at 316 kHz at fast). The line regulation is worst at fast, where the rejection falls at the low end of the supply (45.6 dB at 1 kHz with fast transistors at 85 C and 1.14 V). The trim logic runs as RTL in power-down too, so its share of the power-down current is the cell leakage estimate of 8.6 nA from the kit's typical Liberty at 25 C, added at every corner. It understates the logic's leakage at the hot corners.

The output noise at tt is below, from `.noise` on VREF with the 2 pF load (`signoff sim signoff/sorva.toml noise --corner tt --samples 0`). The kit's rhigh and rppd, which make every resistor of the core, give their thermal noise in `.noise`, as the unit test of resistor noise checks against 4kTR. The bands are integrated over the density on a grid of 20 points a decade.

| Figure | tt |
|---|---|
| Noise density at 10 Hz | 12013 nV/sqrt(Hz) |
| Noise density at 1 kHz | 1399 nV/sqrt(Hz) |
| Integrated noise, 0.1 to 10 Hz | 81.5 uV rms |
| Integrated noise, 10 Hz to 100 kHz | 228 uV rms |

At slow and fast the same bench gives 81.6 and 84.8 uV rms from 0.1 to 10 Hz, and 226 and 235 uV rms from 10 Hz to 100 kHz. The density is still 450 nV/sqrt(Hz) at 100 kHz.

## Chip-level model

The model (`model/sorva_model.sv`) is SystemVerilog with real numbers. It gives VREF for any temperature, code and shift from the core's equations, and the comparator's decision with its offset, so that the trim logic and the whole trim can be run in Icarus. Temperatures are in kelvin in the diode law (T0 = 300.15 K) and in degrees Celsius elsewhere, with every resistor written as R(T) = R27 (1 + a1 (T - 27) + a2 (T - 27)^2).

| Quantity | Equation |
|---|---|
| Q1's base-emitter voltage | VBE = VG0 - (VG0 - VBE27) T/T0 - eta VT ln(T/T0) |
| Difference of Q1 and Q2 | dVBE = n VT ln N, with n = n27 (1 + alpha (T - 27)) |
| Current in each mirror leg | I = (VBE + Vos)/R2 + (dVBE + Vos)/R1 |
| Output resistor | Rout = R3 + k Ru + Rh while shift is low, R3 + k Ru while it is high (k the code) |
| Output | VREF = I Rout, and 0 V with PD high |
| Decision | high when VREF - VTGT > Voff, taken on the rising comparator clock |

The model takes its parameters from block simulations at the corner that the `model` bench runs at, and none is typed in. The core is the drawn core extracted from its layout.

| Parameter | Taken from | Value at tt |
|---|---|---|
| VBE27, VG0, eta | va of the running core at code 14, at 0, 42.5 and 85 C, solved exactly | 568.23 mV, 1.0007 V, 1.848 |
| N | diode-connected npn13G2 on Q2's node over those on Q1's, counted in the netlist | 8 |
| n27, alpha | va less Q2's node over VT ln N, fitted linear | 1.0136, 1.34e-4 /C |
| Vos | vb less va, mean of the three points | -0.012 mV |
| R2 | 0.2 V forced on va in power-down, where Q1 does not conduct, with every node shunted by 10 TOhm | 1.132 MOhm, -2136 ppm/C |
| R3, Ru, Rh | 1 uA into VREF in power-down, at codes 0 and 31 and with the half unit shorted | 624.1 kOhm, 1991.8 Ohm, 971.4 Ohm |
| R1 | vb less Q2's node over the leg current less vb/R2, the leg current read as VREF over Rout at code 14 | 130.9 kOhm, -2115 ppm/C |
| Voff | the comp bench's bisection, widened to 40 mV either side at 10 uV | 0.034 mV |

VG0 and eta absorb the temperature dependence of Q1's own current, so they are not the device's band gap and exponent. The model's equations assume equal mirror legs, so the output leg's own error lands in R1.

The `model` bench runs the trim logic and the model in Icarus through a production trim at 27 C, then holds the code found from 0 to 85 C in 5 C steps. The transistors are swept over the same temperatures at that code, and the bench prints the largest difference. At tt (`signoff sim signoff/sorva.toml model --corner tt`, about 30 s of CPU time):

| Figure | Model | Transistors, extracted core |
|---|---|---|
| Code found at 27 C | 14 | 14 (tc bench) |
| VREF at 27 C | 599.73 mV | 599.69 mV |
| Box TC, 0 to 85 C | 5.5 ppm/C | 8.0 ppm/C |
| Largest difference, 0 to 85 C | 0.08 mV (row model_agreement, at most 1.5 mV) | |

The model's own trim is held to 597 to 603 mV by a row of the project's own, model_vref_trimmed. A planted fault that types the width of the preamplifier's second input device as 46 um instead of 64 um moves the model's comparator offset to -19.2 mV, and the model then trims to code 4 and 580.74 mV. The transistor trim bench on the same fault also stops at code 4, at 580.87 mV (`signoff sim signoff/sorva.toml trim --corner tt` on a patched copy).

## Plots

The plots are drawn by `make plots` from `signoff sim` runs at the plain corners, with the core extracted from its layout.

![VREF against temperature after a 27 C trim at tt, slow and fast](vref_temperature.png)

![Start-up at tt from a 10 us ramp and after a power-down pulse, from `signoff sim signoff/sorva.toml startup --corner tt --samples 0`](startup.png)

![One trim search at tt: VREF, the ladder code, shift and TRIM_DONE](trim.png)

![VREF against VDD at code 14 at tt, slow and fast](line.png)

![PSRR against frequency at code 16 at tt, slow and fast](psrr.png)

![VREF noise density at code 14 at tt](noise.png)

## Corners

| Corner | Transistors | VDD | Temperature | Resistors, capacitors | HBT |
|---|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical | typical |
| slow | ss | 1.14 V | 0 C | wcs | wcs |
| fast | ff | 1.32 V | 85 C | bcs | bcs |
| cross_slow | ss | 1.32 V | 27 C | bcs | wcs |
| cross_fast | ff | 1.14 V | 27 C | wcs | bcs |

The last two are corners of the project's own, where the passives move against the transistors. Every row without a corner list runs there too.

## Layout

Each leaf cell is drawn by a KLayout script from the kit's cells, reading every device size, count and net from the cell's netlist, and passes DRC and LVS in an analog configuration of its own (`signoff run signoff/sorva_bgr.toml`, `signoff/sorva_startup.toml` and `signoff/sorva_comp.toml`, each SIGNOFF PASS). Every bench that holds a drawn cell simulates its extraction with capacitance.

The core, amplifier and ladder are drawn as one cell, `sorva_bgr`, by `layout/sorva_bgr.py`. The 208 npn13G2 sit in a 3 by 3 common-centroid array, sixteen to a site, with Q1 at the centre, Q2 in the eight sites around it and a ring of dummies. R1, R2A, R2B and R3 are interdigitated from one 2.8 um by 49 um rhigh unit with dummies at both ends, and their rppd parts sit beside the ladder's units. The three mirror legs are interdigitated, with their degeneration strings in a row of their own, and the amplifier's input pair is common-centroid. The start-up leg (`layout/sorva_startup.py`) is two rows of devices with the detector block beside the reference capacitor. Its detectors are not matched to Q1 by layout, because the release is a current ratio with margin. The comparator (`layout/sorva_comp.py`) has its preamplifier pair in common centroid over two rows with dummies, and its StrongARM, latch and output stages mirrored about one axis.

| Cell | Size | Area | Farthest N+ from a substrate tie (LU.b, at most 20 um) |
|---|---|---|---|
| sorva_bgr | 273.5 um by 260.5 um | 71240 um2 (own row, at most 90000 um2) | 10.9 um |
| sorva_startup | 210.3 um by 38.4 um | 8072 um2 | 8.2 um |
| sorva_comp | 119.5 um by 102.6 um | 12255 um2 | 17.5 um |

No space beside a wide line breaks the wide-line rules in any cell. The areas are the cells' bounding boxes, and the distances are measured by `layout/rules.py`, both in the runs above. The macro top cell, with the trim logic and the blocks of the sampled mode, is not assembled yet, so the area of the whole macro is not given.

![The drawn core](layout.png)

![The start-up leg](layout_startup.png)

![The comparator](layout_comp.png)

## Trim logic

The trim logic (`rtl/sorva_trim.sv`) is placed and routed as a block of its own by the kit's stock OpenROAD flow, with the configuration and constraints in `flow/`. TRIM_CLK runs at 25 kHz. The comparator clock is a clock generated through the gate that forms it, and the ladder code, the shift and the comparator enable must settle within 1 us of the rising edge of TRIM_CLK, leaving 19 us for the ladder and the preamplifier before the comparator decides. Data checks at that gate require the enables to change only while TRIM_CLK is high, so the comparator clock cannot glitch. The comparator's decision is taken as settled 10 us after its clock rises, and TRIM_Q and TRIM_DONE must be valid 10 us before the next rising edge of TRIM_CLK. TRIM_MODE, PD and the start-up block's ready are asynchronous and are bounded to 1 us, and the static TRIM pins are not timed.

The routed block was timed at each Liberty corner of the standard cells on its own, with a 5 % derate early and late, on parasitics extracted with the flow's rules, in `signoff sim signoff/sorva.toml flow --corner tt`. The setup slack is set by the two 1 us bounds. The hold slack includes the data checks at the comparator clock gate.

| Corner | Liberty | Setup slack | Hold slack |
|---|---|---|---|
| slow | sg13g2_stdcell_slow_1p08V_125C | 998.98 ns | 0.293 ns |
| fast | sg13g2_stdcell_fast_1p32V_m40C | 999.56 ns | 0.124 ns |

| Figure | Value |
|---|---|
| Cells | 74, of which 13 are flip-flops |
| Cell area | 1157.6 um2 |
| Die | 97.0 um by 97.0 um |
| Routing and antenna violations | 0 |

The die is set by the platform's power ring and straps, which need a core about 54 um wide. The run took 71 s of CPU time and 64 s of wall time, with OpenROAD on one thread.
