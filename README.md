# Sorva

Sorva is a 600 mV bandgap reference hard macro on IHP SG13G2. It draws under 9 uA and is trimmed to within 3 mV in production. It feeds the high-impedance reference inputs of regulators and ADC reference buffers on a die that idles most of its life. VREF drives 2 pF and no DC current.

A Banba current-mode core with npn13G2 diodes in a 1:8 ratio makes a current that is flat in temperature, and a copy of it flows through the output resistor, so VREF is a fraction of the bandgap voltage and needs no buffer. A two-stage Miller amplifier holds the two diode nodes equal. A start-up leg pulls the loop out of its zero-current state and turns itself off. A 5-bit rppd ladder at the foot of the output resistor moves VREF in 2 mV steps. In production the tester forces 600 mV on VTGT, a StrongARM comparator behind a static preamplifier compares VREF with it on the trim clock, and a successive-approximation FSM settles the code within 8 clocks. The code is read out on TRIM_Q, stored off-chip and applied on the TRIM pins from then on.

```
   PD ---------> every block off, trim logic held in reset

   +-------------+  va, vb   +-------------+
   | sorva_core  |---------->|  sorva_amp  |
   | Q1 4x       |           |  two-stage  |
   | Q2 32x      |<----------|  Miller     |
   | R1 R2A R2B  |  pg       +-------------+
   | PMOS mirror |   ^
   +------+------+   +------ sorva_startup --- ready --+
          | output leg                                |
          v                                           |
   +-------------+                                    |
   | sorva_ladder|--- VREF (2 pF) -------+            |
   +-------------+                       v            |
          ^ code, shift         +----------------+    |
          |                     |  sorva_comp    |<--------- VTGT
          |                     +-------+--------+    |
          |                         dec |  ^ clock, enable
   +------+-----------------------------v--+------+   |
   |  sorva_logic (rtl/sorva_trim.sv)             |<--+
   |  SAR FSM, code mux, comparator clock gate    |<--- TRIM[4:0], TRIM_MODE, TRIM_CLK
   +----------------------------------------------+---> TRIM_DONE, TRIM_Q[4:0]
```

The datasheet is `doc/datasheet.md`. The review of the plan and the figures that close each finding are in `doc/design_review.rst`, and the design failures met so far are in `doc/failures.md`.

## Results

Every figure below is from the schematic (transistor netlists with estimated wire loads, the logic as RTL in ngspice's d_cosim) in one run of `signoff run signoff/sorva.toml`, plain corners unless the row says samples. No figure comes from a layout, because the core is not drawn yet, or from the model, which is not built yet.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| VREF after trim | 600 mV ± 3 mV | 599.73 mV (code 18) | 599.39 mV (code 20) | 600.33 mV (code 15) | trim |
| VREF after trim, 10 samples a corner | 600 mV ± 3 mV | 599.37 to 601.04 mV | 598.97 to 601.01 mV | 599.56 to 601.38 mV | trim |
| Box TC, 0 to 85 C | 100 ppm/C, 60 at tt | 19.1 ppm/C | 42.6 ppm/C | 19.5 ppm/C | tc |
| Supply current, comparator idle | 9 uA at tt (5 uA stretch) | 4.90 uA | | | idd |
| PSRR at 1 kHz | 40 dB | 61.9 dB | 61.4 dB | 53.2 dB | psrr |
| Loop phase margin | 55 deg | 82.9 deg | 82.4 deg | 83.5 deg | loop |
| Start-up to 1 %, ramp then power-down | 100 us | 25.7 us | 38.1 us | 18.7 us | startup |
| Start-up, 5 samples (own row) | 100 us | | 38.5 us | 18.7 us | startup |
| Start-up at slow 85 C and fast 0 C, 1.14 and 1.32 V, 5 samples each (own rows) | 100 us | | 36.2 us | 18.4 us | startup |
| Settling to 0.1 mV before the first trim decision (own row) | 150 us | 44.2 us | 62.7 us | 33.5 us | startup |
| Start-up with PD held high through the ramp, from the fall of PD (own row) | 100 us | 22.1 us | 33.8 us | 14.9 us | startup_pd |
| The same at slow 85 C and fast 0 C, 1.14 and 1.32 V, 5 samples each (own rows) | 100 us | | 31.5 us | 15.7 us | startup_pd |
| Settling to 0.1 mV from the fall of PD (own row) | 150 us | 44.7 us | 62.5 us | 28.4 us | startup_pd |
| Comparator offset sigma, 20 samples (own row) | 0.5 mV | 0.32 mV | 0.29 mV | 0.39 mV | comp |
| Untrimmed VREF sigma, 30 samples | reported | 10.1 mV | | | untrimmed |
| Ladder switch resistance (own row) | 40 Ohm | 31.1 Ohm | 33.5 Ohm | 32.2 Ohm | ladder |
| Step from code 15 to 16 (own row) | 0.8 to 1.2 LSB | 1.04 LSB | 1.05 LSB | 0.92 LSB | ladder |

Rows not listed have no figure yet and are on the pending list, `signoff/pending`, with their reasons. The model, the logic's own benches, the stock flow and the drawn core are not built. The plots in `doc/` (VREF against temperature after a 27 C trim, and the start-up waveform) are made by `make plots` from plain-corner runs of the same benches.

## Tools

The project needs ngspice (45), Icarus Verilog (13), Yosys, KLayout (with its Python module), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, scipy, pytest and matplotlib, and the sign-off command `signoff`, which is installed on the machine and is not part of this repository. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Use

| Command | Does |
|---|---|
| `make` | draws and extracts the core, builds the logic and runs the trim bench at tt, printing VREF, the code found and the time TRIM_DONE rose |
| `make layout` | draws the core into `build/gds/sorva_bgr.gds`, extracts it and writes the netlist that the benches simulate |
| `make test` | what CI runs: the unit tests, then `signoff run` on `signoff/sorva.toml` and on `signoff/sorva_bgr.toml` |
| `make sizing` | reruns the robust sizing flow and rewrites `sizing/result.json` |
| `make core`, `make ladder`, `make leakage` | regenerate the core and ladder netlists and the logic's leakage estimate |
| `make budget` | rewrites `doc/budget.md`, the untrimmed VREF sigma term by term from one-point sensitivities |
| `make plots` | redraws the datasheet plots and the picture of the drawn core in `doc/` |
| `make crossings` | runs each block's shortest bench at the crossings of the corners, two at a time, and rewrites `doc/crossings.md` |

## Files

| Path | Content |
|---|---|
| `netlist/` | one hand-written subcircuit a block, except `sorva_core.spice`, `sorva_ladder.spice` and `sorva_logic_leakage.spice`, which are written by the scripts beside them |
| `layout/` | the KLayout script that draws the core (`sorva_bgr.py`), the project's own measure of two kit rules (`rules.py`), the step that turns the extraction into the simulated netlist (`extracted.py`) and the picture script |
| `rtl/` | trim logic in SystemVerilog and its d_cosim wrapper |
| `sizing/` | robust geometric-programming sizing of the amplifier and mirrors, and its result |
| `benches/` | ngspice decks, and the command bench `tc.py` |
| `signoff/` | the sign-off configurations (`sorva.toml` for the whole macro, `sorva_bgr.toml` for the drawn core alone), the locked limits copied unchanged, and the pending list |
| `tests/` | unit tests, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design failures, the plots with the script `plots.py` that draws them, the crossings table with its script `crossings.py`, and the sigma budget with its script `budget.py` |
