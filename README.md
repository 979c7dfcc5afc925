# Sorva

Sorva is a 600 mV bandgap reference hard macro on IHP SG13G2. It draws under 9 uA and is trimmed to within 3 mV in production. It feeds the high-impedance reference inputs of regulators and ADC reference buffers on a die that idles most of its life. VREF drives 2 pF and no DC current.

A Banba current-mode core with npn13G2 diodes in a 1:8 ratio makes a current that is flat in temperature, and a copy of it flows through the output resistor, so VREF is a fraction of the bandgap voltage and needs no buffer. A two-stage Miller amplifier holds the two diode nodes equal. A start-up leg pulls the loop out of its zero-current state and turns itself off. While it pulls, the amplifier's bias follows the mirror gates and its second stage is held near its working level, so the amplifier already holds the core when the leg lets go and VREF does not overshoot. A 5-bit rppd ladder at the foot of the output resistor moves VREF in 2 mV steps. In production the tester forces 600 mV on VTGT, a StrongARM comparator behind a static preamplifier compares VREF with it on the trim clock, and a successive-approximation FSM settles the code within 8 clocks. The code is read out on TRIM_Q, stored off-chip and applied on the TRIM pins from then on.

```
   PD ---------> every block off, trim logic held in reset

   +-------------+  va, vb   +-------------+
   | sorva_core  |---------->|  sorva_amp  |
   | Q1 8x       |           |  two-stage  |
   | Q2 64x      |<----------|  Miller     |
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

The figures below are from one run of `.ci/run` on a clean clone. The core (`sorva_bgr`: core, amplifier and ladder) is drawn by `layout/sorva_bgr.py`, and every bench that contains it simulates its extracted layout with capacitance. The start-up block and the comparator are simulated from their transistor netlists and the logic as RTL in ngspice's d_cosim. The chip-level model runs in Icarus on parameters taken from block simulations of the same netlists, the trim logic's own testbenches run the RTL in Icarus, and the routed logic is timed by OpenSTA after the kit's stock OpenROAD flow. The Source column says which.

| Row | Limit | tt | slow | fast | Margin | Source | Bench |
|---|---|---|---|---|---|---|---|
| VREF after trim | 600 mV ± 3 mV | 599.55 mV (code 14) | 599.59 mV (code 13) | 600.55 mV (code 15) | 2.45 mV | extracted | trim |
| VREF after trim, 10 samples a corner | 600 mV ± 3 mV | 599.29 to 600.54 mV | 599.10 to 600.83 mV | 598.90 to 600.72 mV | 1.90 mV | extracted | trim |
| Trim code, 10 samples a corner (own row, also at cross_slow and cross_fast) | 1 to 30 | 8 to 21 | 7 to 21 | 10 to 21 | 2 codes (28 at cross_fast) | extracted | trim |
| Box TC, 0 to 85 C | 100 ppm/C, 60 at tt | 1.3 ppm/C | 17.6 ppm/C | 39.2 ppm/C | 58.7 ppm/C at tt | extracted | tc |
| Supply current, comparator idle | 9 uA at tt (5 uA stretch) | 4.51 uA | | | 4.49 uA (0.49 uA to the stretch) | extracted | idd |
| PSRR at 1 kHz | 40 dB | 66.1 dB | 57.4 dB | 57.6 dB | 17.4 dB | extracted | psrr |
| Loop phase margin | 55 deg | 71.3 deg | 71.4 deg | 71.7 deg | 14.9 deg (69.9 at cross_slow) | extracted | loop |
| Start-up to 1 %, ramp then power-down | 100 us | 32.0 us | 40.6 us | 24.6 us | 57.0 us (43.0 on a slow sample) | extracted | startup |
| Start-up overshoot, ramp then power-down (own row) | 10 % | 0.22 % | 0.13 % | 0.63 % | 9.3 points (0.73 % on a slow 85 C sample) | extracted | startup |
| Settling to 0.1 mV before the first trim decision (own row) | 150 us | 60.6 us | 76.0 us | 46.3 us | 74.0 us | extracted | startup |
| Start-up from the fall of PD, PD held high through the ramp (own row) | 100 us | 25.6 us | 33.8 us | 18.6 us | 64.2 us (35.8 on a slow 85 C sample) | extracted | startup_pd |
| Start-up overshoot, PD held high through the ramp (own row) | 10 % | 0.22 % | 0.13 % | 0.63 % | 9.3 points | extracted | startup_pd |
| Overshoot after ramps of 1 us, 100 us and 1 ms (own row) | 10 % | 0.22 % | 2.82 % | 0.64 % | 7.2 points (slow, 1 ms) | extracted | ramp |
| Settling to 1 % after the end of those ramps (own row) | 100 us | 24.9 us | 33.2 us | 17.8 us | 66.8 us (slow, 1 us) | extracted | ramp |
| Overshoot after every release of ten PD pulses, 1 us to 5 ms (own row, all five corners) | 10 % | 0.49 % | 0.31 % | 0.91 % | 9.1 points | extracted | pd_cycling |
| Settling to 1 mV after those releases (own row, all five corners) | 100 us | 32.7 us | 37.6 us | 27.2 us | 59.6 us (40.4 at cross_fast) | extracted | pd_cycling |
| Untrimmed VREF sigma, 30 samples (own row, pending) | 7 mV | 8.62 mV | | | missed by 1.62 mV | extracted | untrimmed |
| Comparator offset sigma, 20 samples (own row) | 0.5 mV | 0.32 mV | 0.29 mV | 0.39 mV | 0.11 mV | schematic | comp |
| Comparator noise, estimate from .noise (own row) | 88 uV | 23.7 uV | 21.1 uV | 29.9 uV | 58 uV | schematic | comp_noise |
| Ladder switch resistance (own row) | 40 Ohm | 22.9 Ohm | 19.5 Ohm | 31.0 Ohm | 9.0 Ohm | extracted | ladder |
| Step from code 15 to 16 (own row) | 0.8 to 1.2 LSB | 1.04 LSB | 1.05 LSB | 0.92 LSB | 0.12 LSB | extracted | ladder |
| Line regulation, VDD 1.14 to 1.32 V, code 14 (own row) | 10 mV/V | 0.24 mV/V | -0.70 mV/V | 2.87 mV/V | 7.1 mV/V | extracted | line |
| Model VREF against the transistors, 0 to 85 C | 1.5 mV at tt | 0.08 mV | | | 1.42 mV | model against extracted | model |
| VREF after the model's own trim at 27 C (own row) | 600 mV ± 3 mV at tt | 599.58 mV (code 14) | | | 2.58 mV | model | model |
| Trim logic testbench, 41 cases | 0 failures | 0 | | | | RTL and model | fsm |
| Reset test, six power-up orders | 0 unknown outputs | 0 | | | | RTL | fsm_reset |
| Setup slack, slow and fast Liberty, 5 % derate | 0 ns or more | 998.98 ns | | | 998.98 ns | routed logic | flow |
| Hold slack, slow and fast Liberty, 5 % derate | 0 ns or more | 0.124 ns | | | 0.124 ns | routed logic | flow |
| Routing and antenna violations | 0 | 0 | | | | routed logic | flow |

The margin is the distance of the worst figure of the row, over its corners, crossings and samples, from its limit. The drawn core passes DRC and LVS and measures 374.0 um by 289.3 um (1.0819e5 um2), in `signoff run signoff/sorva_bgr.toml` (SIGNOFF PASS). The figures at the two passives-against-transistors corners, the start-up crossings and the budgets are in the datasheet and the design review. The only row not met is the untrimmed sigma, which stands on the pending list, `signoff/pending`, with its figure and reason: the design's sigma is unchanged at 6.5 mV by its budget, but the extracted netlist's 30 mismatch draws give 8.62 mV. The routed trim logic has 74 cells in 1157.6 um2 on a 97.0 um by 97.0 um die. The whole run takes 95 CPU-min, 13.1 min on 8 cores. `doc/crossings.md` holds each block's shortest bench at the crossings of the corners, run outside CI.

## Tools

The project needs ngspice (45), Icarus Verilog (13), Yosys, KLayout (with its Python module), OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with the packages pinned in `requirements.txt`, and the sign-off command `signoff`, which is installed on the machine and is not part of this repository. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. The sizing flow's path depends on the version of SciPy's SLSQP solver, so the pins are part of the design: the committed sizing result is reproduced with exactly these versions.

## Use

| Command | Does |
|---|---|
| `make` | draws and extracts the leaf cells, builds the logic and runs the one production trim at tt, printing VREF, the code found and the time TRIM_DONE rose |
| `make layout` | draws the core, the start-up leg and the comparator into `build/gds/`, extracts them and writes the netlists that the benches simulate |
| `make test` | what CI runs: the unit tests, the sizing check, then `signoff run` on `signoff/sorva.toml`, `signoff/sorva_bgr.toml`, `signoff/sorva_startup.toml` and `signoff/sorva_comp.toml` |
| `make sizing_check` | runs the whole sizing flow from an empty `build/sizing_check` and fails where the amplifier and mirror it ends at differ from the netlists |
| `make sizing` | reruns the robust sizing flow from an empty `build/sizing` and rewrites `sizing/result.json` |
| `make core`, `make ladder`, `make leakage` | regenerate the core and ladder netlists and the logic's leakage estimate |
| `make pd_cycling` | regenerates the power-down cycling deck from its fixed seed |
| `make budget` | rewrites `doc/budget.md`, the untrimmed VREF sigma term by term from one-point sensitivities |
| `make untrimmed` | runs 120 mismatch samples of the extracted core at tt and the trim reach at every corner, and rewrites `doc/untrimmed.md` |
| `make plots` | redraws the datasheet plots and the picture of the drawn core in `doc/` |
| `make crossings` | runs each block's shortest bench at the crossings of the corners, two at a time, and rewrites `doc/crossings.md` |
| `make flow` | places and routes the trim logic with the stock OpenROAD flow into `build/flow` and prints its slack at the slow and fast corners, its violations and its area |

## Files

| Path | Content |
|---|---|
| `netlist/` | one hand-written subcircuit a block, except `sorva_core.spice`, `sorva_ladder.spice` and `sorva_logic_leakage.spice`, which are written by the scripts beside them |
| `layout/` | the KLayout scripts that draw the core (`sorva_bgr.py`), the start-up leg (`sorva_startup.py`) and the comparator (`sorva_comp.py`), the reader that gives them every device size, count and net of the schematic (`netlist.py`), the project's own measure of two kit rules (`rules.py`), and the step that turns the extraction into the simulated netlist (`extracted.py`) |
| `rtl/` | trim logic in SystemVerilog and its d_cosim wrapper |
| `sizing/` | robust geometric-programming sizing of the amplifier and mirrors, its result, and the comparison of a result with the netlists (`netlists.py`) |
| `model/` | the chip-level model of VREF and the comparator decision in SystemVerilog (`sorva_model.sv`) |
| `benches/` | ngspice decks (`pd_cycling.spice` is written by `pd_cycling.py` beside it, `release.spice` runs the start-up leg alone), the command benches `tc.py` and `model.py` (with the model's Icarus top `model_chip.sv`), and the Icarus testbenches of the trim logic (`fsm_tb.sv`, `fsm_reset_tb.sv`) with their runner `logic.py` |
| `flow/` | the stock OpenROAD flow's configuration, constraints and timing script for the trim logic, and `run.py`, which runs it and prints its figures |
| `signoff/` | the sign-off configurations (`sorva.toml` for the whole macro, `sorva_bgr.toml`, `sorva_startup.toml` and `sorva_comp.toml` for each drawn leaf cell alone), the locked limits copied unchanged, and the pending list |
| `tests/` | unit tests, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `requirements.txt` | the Python packages that the project imports, pinned |
| `doc/` | datasheet, design review, design failures, the plots with the script `plots.py` that draws them, the crossings table with its script `crossings.py`, the sigma budget with its script `budget.py`, the 120-sample spread and trim reach with its script `untrimmed.py`, and the picture of the drawn core with its script `layout_picture.py` |
