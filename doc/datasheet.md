# Sorva datasheet

Sorva is a 600 mV bandgap reference hard macro on IHP SG13G2. A Banba current-mode core with npn13G2 diodes in a 1:8 ratio makes a current that is flat in temperature, and a copy of that current through the output resistor sets VREF, so the output needs no buffer. It drives 2 pF and no DC current, draws under 5 uA at typical, and is trimmed once at 27 C to within 3 mV. The trim code is found on chip by a successive-approximation search against a tester-forced target, read out, and applied from fuses on the static TRIM pins from then on.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.32 V, 1.2 V nominal |
| PD | input | power-down, active high; every branch off, VREF falls to VSS through the output resistor, trim logic in reset |
| TRIM[4:0] | input | static trim code, used while TRIM_MODE is low |
| TRIM_MODE | input | high during production trim only |
| VTGT | input, analog | tester-forced 600 mV target, gate load only |
| TRIM_CLK | input | 25 kHz trim clock, needed only while TRIM_MODE is high |
| TRIM_DONE | output | high once the code is final |
| TRIM_Q[4:0] | output | the code found, stable while TRIM_DONE is high |
| VREF | output, analog | 600 mV, 2 pF load, no DC load |

## Operation

With PD low the core starts by itself once VDD rises. A start-up leg sinks 2.4 to 5.1 uA from the mirror gates until the diodes conduct and the core carries 62 to 90 % of its final current, then releases and stays off. VREF is within 1 % of its final value 45 us after the start of a 10 us supply ramp at every corner, and within 0.1 mV after 65 us. The same holds after PD falls, whether PD was raised after power-up or held high through the ramp. In power-down a transmission gate isolates the amplifier's bias low-pass, which keeps its level for the restart and draws no current. After a power-down pulse VREF rises to its final value with at most 0.4 % overshoot. After the supply ramp, or when PD was held high through it, the amplifier's second stage is still parked when the leg releases, and when it leaves the park it drives the core to up to twice its final current. VREF then rises to 0.78 to 0.97 V for about 5 us before it settles, as the start-up plot below shows.

The code on TRIM[4:0] moves VREF in steps of about 2 mV (1.6 mV at res wcs, 2.7 mV at res bcs). Code 16 is the centre of the range. The pins are static, and a change of code settles to 0.1 mV within half a trim clock.

## Trim procedure

1. Power the part at 27 C with PD low, TRIM_MODE low and VTGT forced to 600 mV.
2. Wait at least 100 us after VDD is within 1.14 to 1.32 V (or after PD falls). Then raise TRIM_MODE and run TRIM_CLK at 25 kHz.
3. Wait for TRIM_DONE, which rises on the eighth rising edge of TRIM_CLK after TRIM_MODE rises.
4. Latch TRIM_Q[4:0] while TRIM_DONE is high, and store it in the fuses.
5. Drive the stored code on TRIM[4:0] and lower TRIM_MODE. TRIM_CLK may stop.

The first comparison falls on the falling clock edge after the second rising edge, at least 60 us after TRIM_MODE rises. The wait in step 2 puts it 160 us or more after power-up or the fall of PD, where VREF has settled to 0.1 mV with margin (rows startup_settled_for_trim and startup_from_power_down_settled_for_trim below). A search started on an unsettled VREF stores a wrong code. While TRIM_MODE is low, PD is high or the start-up leg has not released, the logic is held in reset and the comparator draws no current.

## Characteristics

Figures are from the schematic, with transistor netlists, estimated wire loads and the trim logic running as RTL in ngspice, from the run `signoff run signoff/sorva.toml` at the three corners below. The mismatch rows give the worst sample. No figure comes from a drawn or extracted core yet, and the rows marked for the extracted layout in the specification will be rerun on it.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| VREF after trim at 27 C | 597 to 603 mV | 599.73 mV | 599.39 mV | 600.33 mV |
| VREF after trim, 10 mismatch samples | 597 to 603 mV | 599.37 to 601.04 mV | 598.97 to 601.01 mV | 599.56 to 601.38 mV |
| Box TC, 0 to 85 C | 100 ppm/C (60 at tt) | 19.1 ppm/C | 42.6 ppm/C | 19.5 ppm/C |
| Supply current, comparator idle | 9 uA at tt (5 uA stretch) | 4.90 uA | | |
| PSRR at 1 kHz | 40 dB min | 61.9 dB | 61.4 dB | 53.2 dB |
| Loop phase margin | 55 deg min | 82.9 deg | 82.4 deg | 83.5 deg |
| Start-up to 1 %, ramp and power-down | 100 us | 27.9 us | 39.5 us | 19.7 us |
| Start-up, 5 mismatch samples | 100 us | | 40.0 us | 19.9 us |
| Settling to 0.1 mV before the first trim decision | 150 us | 45.3 us | 53.4 us | 33.8 us |
| Start-up to 1 % with PD held high through the ramp, from the fall of PD | 100 us | 22.0 us | 32.6 us | 14.6 us |
| Settling to 0.1 mV from the fall of PD, PD held high through the ramp | 150 us | 40.1 us | 42.4 us | 28.4 us |
| VREF overshoot after the ramp and after power-down | 10 % | 42.3 % | 38.0 % | 35.0 % |
| VREF overshoot with PD held high through the ramp | 10 % | 42.0 % | 38.0 % | 35.0 % |
| Comparator offset sigma, 20 samples | 0.5 mV | 0.32 mV | 0.29 mV | 0.39 mV |
| Ladder switch resistance | 40 Ohm | 31.1 Ohm | 33.5 Ohm | 32.2 Ohm |
| Step from code 15 to 16 | 0.8 to 1.2 LSB | 1.04 LSB | 1.05 LSB | 0.92 LSB |
| Untrimmed VREF sigma, 30 samples | reported | 10.1 mV | | |

The supply current includes 8.6 nA of logic cell leakage, an estimate from the kit's Liberty, because the logic runs as RTL. Start-up was also run at the crossings of the corners, 5 mismatch samples at 1.14 V and at 1.32 V each. With slow transistors at 85 C it settles in 37.2 to 39.0 us, and with fast transistors at 0 C in 18.7 to 19.6 us. With PD held high through the ramp, the same crossings settle in 30.7 to 32.0 us and 14.4 to 14.7 us after PD falls. The overshoot rows are missed at every corner and crossing (29 to 61 %), for the reason given under Operation.

## Plots

Both plots are drawn by `make plots` from `signoff sim` runs of the schematic at the plain corners.

![VREF against temperature after a 27 C trim at tt, slow and fast](vref_temperature.png)

![Start-up at tt from a 10 us ramp and after a power-down pulse](startup.png)

## Corners

| Corner | Transistors | VDD | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical |
| slow | ss | 1.14 V | 0 C | wcs |
| fast | ff | 1.32 V | 85 C | bcs |

## Area

The core is not drawn yet, so no area is given. It stands on the pending list.
