"""Chip-level model of VREF, its parameters from block simulations, against the transistors from 0 to 85 C."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tc  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
K_OVER_Q = 8.617333262e-5
ZERO_CELSIUS = 273.15
T0 = ZERO_CELSIUS + 27.0

FIT_TEMPERATURES = (0.0, 42.5, 85.0)
FORCED_VA = 0.2
TEST_CURRENT = 1e-6
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# the running core at the design centre, code 01110
CORE = """Sorva model diodes from the drawn core
.include {header}
.include {netlist}
Vsupply vdd 0 {{vdd}}
Vhigh high 0 {{vdd}}
Rpd 0 pd 1k
Rb0 0 c0 1k
Rb1 high c1 1k
Rb2 high c2 1k
Rb3 high c3 1k
Rb4 0 c4 1k
Rshift 0 sh 1k
Xbgr vdd 0 pg pg va vref pd c0 c1 c2 c3 c4 sh start sorva_bgr
Xstartup vdd 0 pg va pd ready start sorva_startup
Cload vref 0 2p

.control
* a fallback transient operating point must outlast start-up and the bias low-pass
optran 1 1 1 1u 400u 0
dc temp {first} {last} {step}
let up = v(ready) gt v(vdd) / 2
echo ready = $&up
echo va = $&v(va)
echo vb = $&v({vb})
echo ne = $&v({ne})
echo vref = $&v(vref)
.endc
.end
"""

# four cores in power-down: code 0, code 31, code 0 with the half unit shorted, the centre code,
# each with a test current into vref, and r2a with q1 far below conduction
RESISTORS = """Sorva model resistors from the drawn core
.include {header}
.include {netlist}
Vsupply vdd 0 {{vdd}}
Vpd pdh 0 {{vdd}}
Rpd pdh pd 1k
Xcode0 vdd 0 g0 g0 va0 r0 pd 0 0 0 0 0 0 0 sorva_bgr
Xcode31 vdd 0 g31 g31 va31 r31 pd vdd vdd vdd vdd vdd 0 0 sorva_bgr
Xshort vdd 0 gs gs vas rs pd 0 0 0 0 0 vdd 0 sorva_bgr
Xcentre vdd 0 gc gc vac rc pd 0 vdd vdd vdd 0 0 0 sorva_bgr
I0 0 r0 {current}
I31 0 r31 {current}
Is 0 rs {current}
Ic 0 rc {current}
Vforce va0 0 {forced}

.control
* the dummy ends of the strings and the amplifier's inner nodes float in power-down; without a
* shunt the solver settles them where they leak about 1 % of r2's current at 42.5 and 85 C
option rshunt=1e13
dc temp {first} {last} {step}
let r2 = {forced} / (-i(vforce))
let rout_0 = v(r0) / {current}
let rout_31 = v(r31) / {current}
let rout_short = v(rs) / {current}
let rout_centre = v(rc) / {current}
echo r2 = $&r2
echo rout_0 = $&rout_0
echo rout_31 = $&rout_31
echo rout_short = $&rout_short
echo rout_centre = $&rout_centre
.endc
.end
"""

CORE_MEASURED = ("ready", "va", "vb", "ne", "vref")
RESISTORS_MEASURED = ("r2", "rout_0", "rout_31", "rout_short", "rout_centre")

PARAMETERS = ("vbe_27", "vg0", "eta", "ratio", "ideality", "ideality_tc", "r1", "r1_tc1", "r1_tc2", "r2", "r2_tc1", "r2_tc2",
              "r3", "r3_tc1", "r3_tc2", "unit", "unit_tc1", "unit_tc2", "half", "half_tc1", "half_tc2", "amplifier_offset", "offset")


def thermal_voltage(celsius):
    return K_OVER_Q * (np.asarray(celsius) + ZERO_CELSIUS)


def sweep_points():
    return {"first": FIT_TEMPERATURES[0], "last": FIT_TEMPERATURES[-1], "step": FIT_TEMPERATURES[1] - FIT_TEMPERATURES[0]}


def core_deck(header, netlist):
    # the core's inner nets are flat names in the extraction and hierarchical in the schematic
    extracted = "xcore_ne" in Path(netlist).read_text()
    return CORE.format(header=header, netlist=netlist, vb="xbgr.vb",
                       ne="xbgr.xcore_ne" if extracted else "xbgr.xcore.ne", **sweep_points())


def resistors_deck(header, netlist):
    return RESISTORS.format(header=header, netlist=netlist, current=TEST_CURRENT, forced=FORCED_VA, **sweep_points())


def comparator_deck(header, netlist):
    """The comp bench's own deck, with the cells and the kit's standard cells included here."""
    text = (ROOT / "benches" / "comp.spice").read_text()
    title, body = text.split("\n", 1)
    for line in (".include ../netlist/sorva_comp.spice\n", ".include sg13g2_stdcell.spice\n"):
        if line not in body:
            raise ValueError(f"the comp deck has no line {line.strip()}")
        body = body.replace(line, "")
    if ".include" in body:
        raise ValueError("the comp deck includes a file that the model bench does not provide")

    # the bench searches 4 mV either side; the model takes any offset up to 40 mV, at 10 uV
    for old, new in (("let lo = 0.596\n", "let lo = 0.56\n"), ("let hi = 0.604\n", "let hi = 0.64\n"),
                     ("while step lt 9\n", "while step lt 13\n")):
        if old not in body:
            raise ValueError(f"the comp deck has no line {old.strip()}")
        body = body.replace(old, new)
    stdcells = os.path.expandvars(STDCELLS)
    return f"{title}\n.include {header}\n.include {netlist}\n.include {stdcells}\n{body}"


def parse_blocks(log, names):
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{name} = (.+)$", log)
        if len(found) != 1:
            raise ValueError(f"block simulation printed {name} {len(found)} times")
        numbers = [tc.number(item) for item in found[0].split()]
        if len(numbers) != len(FIT_TEMPERATURES):
            raise ValueError(f"{name}: {len(numbers)} values for {len(FIT_TEMPERATURES)} temperatures")
        values[name] = np.array(numbers)
    return values


def parse_offset(log):
    found = re.findall(r"(?m)^offset_mv = (\S+)", log)
    if len(found) != 1:
        raise ValueError("the comparator simulation gave no offset")
    return tc.number(found[0]) * 1e-3


def quadratic(values):
    """Value at 27 C and first and second order coefficients through the fit temperatures."""
    delta = np.array(FIT_TEMPERATURES) - 27.0
    c, b, a = np.polyfit(delta, values, 2)
    return a, b / a, c / a


def emitter_ratio(netlist):
    """Diode-connected npn13G2 on q2's node over those on q1's, counted in the netlist."""
    counts = {"va": 0, "ne": 0}
    pattern = r"(?im)^x\S*\s+(\S+)\s+(\S+)\s+vss\s+vss\s+npn13g2\b"
    for collector, base in re.findall(pattern, netlist):
        node = collector.lower().removeprefix("xcore_")
        if collector == base and node in counts:
            counts[node] += 1
    if not all(counts.values()):
        raise ValueError(f"diode-connected npn13G2 not found in the netlist: {counts}")
    return counts["ne"] / counts["va"]


def fit(measured, offset, ratio):
    """Model parameters from the block simulations."""
    celsius = np.array(FIT_TEMPERATURES)
    kelvin = celsius + ZERO_CELSIUS
    vt = thermal_voltage(celsius)

    # vbe = vg0 (1 - T/T0) + vbe_27 T/T0 - eta VT ln(T/T0), linear in its three unknowns
    matrix = np.column_stack([1 - kelvin / T0, kelvin / T0, -vt * np.log(kelvin / T0)])
    vg0, vbe_27, eta = np.linalg.solve(matrix, measured["va"])

    # dVBE = n VT ln(ratio), n linear in temperature
    ideality = (measured["va"] - measured["ne"]) / (vt * math.log(ratio))
    slope, at_27 = np.polyfit(celsius - 27.0, ideality, 1)

    # r1 by ohm's law, its current the output leg's less r2b's, the legs being equal
    current = measured["vref"] / measured["rout_centre"]
    r1 = (measured["vb"] - measured["ne"]) / (current - measured["vb"] / measured["r2"])

    parameters = {"vbe_27": vbe_27, "vg0": vg0, "eta": eta, "ratio": ratio,
                  "ideality": at_27, "ideality_tc": slope / at_27,
                  "amplifier_offset": float(np.mean(measured["vb"] - measured["va"])), "offset": offset}
    strings = {"r1": r1, "r2": measured["r2"], "r3": measured["rout_short"],
               "unit": (measured["rout_31"] - measured["rout_0"]) / 31,
               "half": measured["rout_0"] - measured["rout_short"]}
    for name, values in strings.items():
        if np.any(values <= 0):
            raise ValueError(f"{name} is not positive: {values}")
        parameters[name], parameters[f"{name}_tc1"], parameters[f"{name}_tc2"] = quadratic(values)
    return {name: float(parameters[name]) for name in PARAMETERS}


def plusargs(parameters):
    return [f"+{name}={parameters[name]:.12g}" for name in PARAMETERS]


def run_model(parameters, folder):
    """The trim logic and the model in Icarus: a trim at 27 C, then the code held from 0 to 85 C."""
    binary = folder / "model.vvp"
    sources = [ROOT / "rtl" / "sorva_trim.sv", ROOT / "model" / "sorva_model.sv", ROOT / "benches" / "model_chip.sv"]
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "model_chip", "-o", str(binary), *map(str, sources)],
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{built.stderr}")
    done = subprocess.run(["vvp", "-n", str(binary), *plusargs(parameters)], capture_output=True, text=True)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"vvp failed:\n{done.stdout}{done.stderr}")
    return parse_model(done.stdout)


def parse_model(log):
    """Code found, VREF at 27 C with it, and VREF over the sweep."""
    code = re.findall(r"(?m)^code = (\d+)$", log)
    trimmed = re.findall(r"(?m)^trimmed = (\S+)$", log)
    sweep = {float(celsius): tc.number(volts) for celsius, volts in re.findall(r"(?m)^vref (\S+) = (\S+)$", log)}
    if len(code) != 1 or len(trimmed) != 1 or sorted(sweep) != [float(t) for t in tc.TEMPERATURES]:
        raise ValueError(f"model run incomplete: {len(code)} codes, {len(sweep)} of {len(tc.TEMPERATURES)} temperatures")
    return int(code[0]), tc.number(trimmed[0]), [sweep[float(t)] for t in tc.TEMPERATURES]


def largest_difference(model, transistor):
    if len(model) != len(transistor) or not model:
        raise ValueError("the model and transistor sweeps differ in length")
    return max(abs(a - b) for a, b in zip(model, transistor))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    measured = parse_blocks(tc.simulate(core_deck(header, netlist), "core", folder), CORE_MEASURED)
    measured.update(parse_blocks(tc.simulate(resistors_deck(header, netlist), "resistors", folder), RESISTORS_MEASURED))
    if not (np.all(measured["ready"] > 0.5) and np.all(abs(measured["vref"] - 0.6) < 0.05)):
        print(f"dead circuit: vref {measured['vref']}, ready {measured['ready']}")
        return
    offset = parse_offset(tc.simulate(comparator_deck(header, netlist), "comparator", folder))
    parameters = fit(measured, offset, emitter_ratio(Path(netlist).read_text()))
    for name in PARAMETERS:
        print(f"# {name} {parameters[name]:.6g}")

    code, model_27, model = run_model(parameters, folder)
    trimmed, ready, transistor = tc.sweep(header, netlist, code, folder)
    if not (0.55 < trimmed < 0.65 and ready):
        print(f"dead circuit at code {code}: vref {trimmed} V, ready {ready}")
        return

    print(f"model_code = {code}")
    print(f"model_vref_27 = {model_27}")
    print(f"model_tc_ppm = {tc.box_tc(model, model_27)}")
    print(f"transistor_vref_27 = {trimmed}")
    print(f"transistor_tc_ppm = {tc.box_tc(transistor, trimmed)}")
    print(f"ratio = {parameters['ratio']}")
    print(f"ideality = {parameters['ideality']}")
    print(f"comp_offset_mv = {offset * 1e3}")
    print(f"vref_err_mv = {largest_difference(model, transistor) * 1e3}")


if __name__ == "__main__":
    main()
