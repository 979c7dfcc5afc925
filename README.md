# Sorva

Sorva is a 600 mV bandgap reference hard macro on IHP SG13G2. It draws under 9 uA and is trimmed to within 3 mV in production. It feeds the high-impedance reference inputs of regulators and ADC reference buffers on a die that idles most of its life. VREF drives 2 pF and no DC current.

A Banba current-mode core with npn13G2 diodes in a 1:8 ratio makes a current that is flat in temperature, and a copy of it flows through the output resistor, so VREF is a fraction of the bandgap voltage and needs no buffer. A two-stage Miller amplifier holds the two diode nodes equal. A start-up leg pulls the loop out of its zero-current state and turns itself off. While it pulls, the amplifier's bias follows the mirror gates and its second stage is held near its working level, so the amplifier already holds the core when the leg lets go and VREF does not overshoot. A 5-bit rppd ladder at the foot of the output resistor moves VREF in 2 mV steps. In production the tester forces 600 mV on VTGT, a StrongARM comparator behind a static preamplifier compares VREF with it on the trim clock, and a successive-approximation FSM settles the code within 8 clocks. The code is read out on TRIM_Q, stored off-chip and applied on the TRIM pins from then on.

```
   PD ---------> every block off, trim logic held in reset

   +-------------+  va, vb   +-------------+
   | sorva_core  |---------->|  sorva_amp  |
   | Q1 16x      |           |  two-stage  |
   | Q2 128x     |<----------|  Miller     |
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

The figures below are from one run of `.ci/run` on a clean clone. The core (`sorva_bgr`: core, amplifier and ladder), the start-up leg and the comparator are drawn by the scripts in `layout/`, and every bench that contains them simulates their extracted layouts with capacitance, couplings under 1 fF taken to vss. The logic runs as RTL in ngspice's d_cosim. The chip-level model runs in Icarus on parameters taken from block simulations of the same netlists, the trim logic's own testbenches run the RTL in Icarus, and the routed logic is timed by OpenSTA after the kit's stock OpenROAD flow. The Source column says which.

| Row | Limit | tt | slow | fast | Margin | Source | Bench |
|---|---|---|---|---|---|---|---|
| VREF after trim | 600 mV ± 3 mV | 599.70 mV (code 14) | 600.61 mV (code 14) | 599.57 mV (code 14) | 2.21 mV (cross_slow) | extracted | trim |
| VREF after trim, 10 samples a corner | 600 mV ± 3 mV | 599.08 to 600.31 mV | 598.78 to 600.43 mV | 598.75 to 601.01 mV | 1.75 mV (1.65 at cross_slow) | extracted | trim |
| Trim code, 10 samples a corner (own row, also at cross_slow and cross_fast) | 1 to 30 | 10 to 19 | 9 to 19 | 10 to 18 | 5 codes (25 at cross_fast) | extracted | trim |
| Box TC, 0 to 85 C | 100 ppm/C, 60 at tt | 8.0 ppm/C | 5.9 ppm/C | 37.8 ppm/C | 52.0 ppm/C at tt | extracted | tc |
| Supply current, comparator idle | 9 uA at tt (5 uA stretch) | 3.60 uA | | | 5.40 uA (1.40 uA to the stretch) | extracted | idd |
| PSRR at 1 kHz | 40 dB | 56.1 dB | 59.6 dB | 54.4 dB | 5.1 dB (fast, 85 C, 1.14 V) | extracted | psrr |
| Loop phase margin | 55 deg | 73.4 deg | 72.7 deg | 74.3 deg | 17.7 deg | extracted | loop |
| Start-up to 1 %, ramp then power-down | 100 us | 32.7 us | 41.0 us | 25.5 us | 57.2 us (slow 85 C sample) | extracted | startup |
| Start-up overshoot, ramp then power-down (own row) | 10 % | 0.18 % | 0.07 % | 0.67 % | 9.3 points (0.73 % on a slow 85 C sample) | extracted | startup |
| Settling to 0.1 mV before the first trim decision (own row) | 150 us | 58.2 us | 68.0 us | 46.0 us | 65.7 us (slow 85 C sample) | extracted | startup |
| Start-up from the fall of PD, PD held high through the ramp (own row) | 100 us | 26.2 us | 33.7 us | 19.4 us | 63.7 us (slow 85 C sample) | extracted | startup_pd |
| Start-up overshoot, PD held high through the ramp (own row) | 10 % | 0.19 % | 0.07 % | 0.67 % | 9.3 points | extracted | startup_pd |
| Overshoot after ramps of 1 us, 100 us and 1 ms (own row) | 10 % | 0.18 % | 0.95 % | 0.67 % | 9.1 points (slow, 1 ms) | extracted | ramp |
| Settling to 1 % after the end of those ramps (own row) | 100 us | 26.0 us | 33.7 us | 19.0 us | 66.3 us (slow, 1 us) | extracted | ramp |
| Overshoot after every release of ten PD pulses, 1 us to 5 ms (own row, all five corners) | 10 % | 0.59 % | 0.46 % | 1.06 % | 8.9 points | extracted | pd_cycling |
| Settling to 1 mV after those releases (own row, all five corners) | 100 us | 35.9 us | 41.0 us | 29.1 us | 52.9 us (cross_fast) | extracted | pd_cycling |
| Untrimmed VREF sigma, 30 samples (own row) | 7 mV | 5.45 mV | | | 1.55 mV | extracted | untrimmed |
| Comparator offset sigma, 20 samples (own row) | 0.5 mV | 0.28 mV | 0.26 mV | 0.33 mV | 0.17 mV | extracted | comp |
| Comparator noise, estimate from .noise (own row) | 88 uV | 22.6 uV | 20.1 uV | 28.4 uV | 59.6 uV | extracted | comp_noise |
| Ladder switch resistance (own row) | 40 Ohm | 22.7 Ohm | 19.3 Ohm | 30.9 Ohm | 9.1 Ohm | extracted | ladder |
| Step from code 15 to 16 (own row) | 0.8 to 1.2 LSB | 1.03 LSB | 1.03 LSB | 0.92 LSB | 0.12 LSB | extracted | ladder |
| Line regulation, VDD 1.14 to 1.32 V, code 14 (own row) | 10 mV/V | 1.42 mV/V | 0.87 mV/V | 3.32 mV/V | 6.7 mV/V | extracted | line |
| Model VREF against the transistors, 0 to 85 C | 1.5 mV at tt | 0.08 mV | | | 1.42 mV | model against extracted | model |
| VREF after the model's own trim at 27 C (own row) | 600 mV ± 3 mV at tt | 599.73 mV (code 14) | | | 2.73 mV | model | model |
| Trim logic testbench, 41 cases | 0 failures | 0 | | | | RTL and model | fsm |
| Reset test, six power-up orders | 0 unknown outputs | 0 | | | | RTL | fsm_reset |
| Setup slack, slow and fast Liberty, 5 % derate | 0 ns or more | 998.98 ns | | | 998.98 ns | routed logic | flow |
| Hold slack, slow and fast Liberty, 5 % derate | 0 ns or more | 0.124 ns | | | 0.124 ns | routed logic | flow |
| Routing and antenna violations | 0 | 0 | | | | routed logic | flow |

The margin is the distance of the worst figure of the row, over its corners, crossings and samples, from its limit. The leaf cells pass DRC, LVS and their own rows in `signoff run` on `signoff/sorva_bgr.toml`, `signoff/sorva_startup.toml` and `signoff/sorva_comp.toml` (each SIGNOFF PASS): the core measures 273.5 um by 260.5 um (71240 um2, own row at most 90000 um2), the start-up leg 210.3 um by 38.4 um and the comparator 119.5 um by 102.6 um. The start-up leg releases at 0.178, 0.168 and 0.187 of a mirror leg at tt, slow and fast (own row 0.08 to 0.28), and the comparator's offset without mismatch is 0.039, 0.055 and 0.055 mV (own row, within 0.1 mV). The figures at the two passives-against-transistors corners, the start-up crossings and the budgets are in the datasheet and the design review. Every row is met and `signoff/pending` is empty. Two of this design's own aims are missed by a little, and are written in the design failures: the one-point sigma budget is 5.16 mV against 5.0 mV, and at cross_fast a part 3 sigma above nominal keeps 2.9 codes to spare against 3. The margins that moved when the start-up leg and the comparator were simulated from their extractions are the comparator's offset sigma (0.32, 0.29 and 0.39 mV on the schematic at tt, slow and fast, 0.28, 0.26 and 0.33 mV on the extraction) and the start-up rows (see the datasheet). The routed trim logic has 74 cells in 1157.6 um2 on a 97.0 um by 97.0 um die. The last clean-clone `.ci/run` took 184.4 CPU-min (10938 s of user and 126 s of system time), 28.6 min on 8 cores (`/usr/bin/time`); an earlier one of the same benches took 102.3 CPU-min in 16.4 min, also on 8 cores, so the host alone moves the figure by about four fifths. That is over the project's budget of 100 CPU-min and this step's aim of 90, so the CPU budget stays open. The 55 trim runs take most of it, at about a CPU-minute each, and the comparator's 63 runs on its extraction come next. `doc/crossings.md` holds each block's shortest bench at the crossings of the corners, run outside CI on an earlier core.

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
