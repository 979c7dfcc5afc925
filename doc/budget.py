"""Writes doc/budget.md, the untrimmed VREF sigma term by term from one-point sensitivities (make budget).

Each term moves every device of a group by its own sigma, all the same way, in a copy of the netlists,
reads the change of untrimmed VREF at code 14 and the typical corner, and divides it by the root of the
group's count, because every device of a group sits in the same place of the circuit. One device of
Q2's 128 moved VREF by about 0.1 mV, near the solver's tolerance, so the whole group is moved. Sample
runs only confirm the total: turning a group's mismatch off shifts the kit's later random draws.
"""

import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist"
sys.path[:0] = [str(ROOT), str(NETLIST)]

from sizing.kit import SimulationError, Simulator, pdk_root  # noqa: E402
from sorva_ladder import RHIGH_UNIT, UNIT  # noqa: E402

BUILD = ROOT / "build" / "budget"
THERMAL_VOLTAGE = 1.380649e-23 * 300.15 / 1.602176634e-19
HBT_AREA_SIGMA = 0.10
PELGROM = {"sg13_lv_nmos": 3.9e-3, "sg13_lv_pmos": 2.2e-3}
SAMPLES = 400
FILES = ["sorva_bgr.spice", "sorva_core.spice", "sorva_amp.spice", "sorva_ladder.spice", "sorva_startup.spice"]

HEADER = """.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.lib {models}/cornerHBT.lib hbt_typ
.temp 27
.option method=gear reltol=1e-4
"""

DECK = """Sorva untrimmed VREF at code 14, one device moved
{header}
.include sorva_bgr.spice
.include sorva_startup.spice
Vsupply vdd 0 1.2
Rpd 0 pd 1k
Rb4 0 b4 1k
Rb3 vdd b3 1k
Rb2 vdd b2 1k
Rb1 vdd b1 1k
Rb0 0 b0 1k
Rshift 0 shift 1k
Xbgr vdd 0 pg pg va vref pd b0 b1 b2 b3 b4 shift start sorva_bgr
Xstartup vdd 0 pg va pd ready start sorva_startup
Cload vref 0 2p
.control
* no plain Newton from zero: on some mismatch draws it left gmin and source stepping stuck
* last resort a power-up as on a tester, 20 us supply ramp in 100 ns steps
optran 0 1 1 100n 400u 20u
let vout = 0
let up = 0
op
let vout = v(vref)
let up = v(ready) gt 0.6
let live = vout gt 0.55 and vout lt 0.65 and up

* a failed search leaves its last iterate, from which the power-up can fail as well, so the
* power-up is repeated once from a clean start
if live eq 0
  echo "retry from a clean start"
  reset
  optran 0 0 0 100n 400u 20u
  op
  let vout = v(vref)
  let up = v(ready) gt 0.6
end
echo "vref = $&vout"
echo "ready = $&up"
.endc
.end
"""

UNIT_DECK = """Sorva resistor unit sigma, {count} instances of one unit
.option seed=1
.lib {models}/cornerRES.lib res_typ_mismatch
{lines}
.control
op
{prints}
.endc
.end
"""

# group, file, instance pattern, kind
GROUPS = [
    ("q1", "sorva_core.spice", r"XQ1_\d+", "npn"),
    ("q2", "sorva_core.spice", r"XQ2[A-H]_\d+", "npn"),
    ("r1 rhigh", "sorva_core.spice", r"XR1_\d+", "rhigh"),
    ("r1 rppd", "sorva_core.spice", r"XR1_\d+", "rppd"),
    ("r2a rhigh", "sorva_core.spice", r"XR2A_\d+", "rhigh"),
    ("r2a rppd", "sorva_core.spice", r"XR2A_\d+", "rppd"),
    ("r2b rhigh", "sorva_core.spice", r"XR2B_\d+", "rhigh"),
    ("r2b rppd", "sorva_core.spice", r"XR2B_\d+", "rppd"),
    ("r3 rhigh", "sorva_ladder.spice", r"XR3_\d+", "rhigh"),
    ("r3 rppd", "sorva_ladder.spice", r"XR3_\d+", "rppd"),
    ("ladder units in at code 14", "sorva_ladder.spice", r"XRS[123]_\d+", "rppd"),
    ("mirror pmos a", "sorva_core.spice", r"XMPA", "mos"),
    ("mirror pmos b", "sorva_core.spice", r"XMPB", "mos"),
    ("mirror pmos c", "sorva_core.spice", r"XMPC", "mos"),
    ("degeneration a", "sorva_core.spice", r"XRDA_\d+", "rhigh"),
    ("degeneration b", "sorva_core.spice", r"XRDB_\d+", "rhigh"),
    ("degeneration c", "sorva_core.spice", r"XRDC_\d+", "rhigh"),
    ("amplifier input offset", "sorva_amp.spice", r"XM1", "offset"),
]


def models():
    return pdk_root() / "libs.tech" / "ngspice" / "models"


def run(simulator, name, deck):
    try:
        folder, _ = simulator.run(name, deck)
    except SimulationError as error:
        sys.exit(str(error))
    log = (folder / "ngspice.log").read_text()
    # after a retry the first attempt's errors stand in the log, and only the figures can tell
    if "retry from a clean start" not in log and re.search(r"(?im)^error|timestep too small", log):
        sys.exit(f"ngspice failed in {folder}")
    return log


def figure(log, name):
    found = re.findall(rf"(?m)^{name} = (\S+)", log)
    if len(found) != 1 or not math.isfinite(float(found[0])):
        sys.exit(f"no single finite {name} in the ngspice output")
    return float(found[0])


def unit_sigma(simulator, unit):
    """Relative sigma of one resistor unit, from a deck of many instances under the kit's mismatch library."""
    model = unit.split()[0]
    lines, prints = [], []
    for index in range(SAMPLES):
        lines += [f"V{index} a{index} 0 1", f"XR{index} a{index} 0 0 {unit}"]
        prints += [f"let g{index} = -i(V{index})", f"echo \"g{index} = $&g{index}\""]
    log = run(simulator, f"unit_{model}", UNIT_DECK.format(models=models(), count=SAMPLES,
                                                           lines="\n".join(lines), prints="\n".join(prints)))
    resistances = [1 / figure(log, f"g{index}") for index in range(SAMPLES)]
    mean = sum(resistances) / SAMPLES
    return math.sqrt(sum((r - mean) ** 2 for r in resistances) / (SAMPLES - 1)) / mean


def instances(text, pattern, model):
    found = []
    for line in text.split("\n"):
        fields = line.split()
        if fields and re.fullmatch(pattern, fields[0]) and (model in ("npn", "mos", "offset") or model in fields):
            found.append(fields[0])
    return found


def moved(text, names, kind, sigma):
    """The netlist text with every named instance moved by sigma the same way; returns text and the sigma used."""
    lines, step = text.split("\n"), sigma
    for name in names:
        index = next(i for i, line in enumerate(lines) if line.split() and line.split()[0] == name)
        fields = lines[index].split()
        if kind == "npn":
            step = THERMAL_VOLTAGE * HBT_AREA_SIGMA
            emitter = fields[4]
            fields[3] = f"moved_{name}"
            lines[index:index + 1] = [" ".join(fields), f"Vmoved_{name} moved_{name} {emitter} {step}"]
        elif kind in ("mos", "offset"):
            if kind == "mos":
                parameters = dict(field.split("=") for field in fields if "=" in field)
                area = float(parameters["w"].rstrip("u")) * float(parameters["l"].rstrip("u"))
                step = PELGROM[fields[5]] / math.sqrt(area)
            gate = fields[2]
            fields[2] = f"moved_{name}"
            lines[index:index + 1] = [" ".join(fields), f"Vmoved_{name} moved_{name} {gate} {step}"]
        else:
            parameters = {field.split("=")[0]: field for field in fields if "=" in field}
            length = float(parameters["l"].split("=")[1].rstrip("u"))
            lines[index] = lines[index].replace(parameters["l"], f"l={length * (1 + sigma):.6g}u")
    return "\n".join(lines), step


def simulate(simulator, name, edits):
    folder_name = re.sub(r"\W+", "_", name)
    folder = BUILD / folder_name
    folder.mkdir(parents=True, exist_ok=True)
    for file in FILES:
        text = (NETLIST / file).read_text()
        (folder / file).write_text(edits.get(file, text))
    log = run(simulator, folder_name, DECK.format(header=HEADER.format(models=models())))
    if figure(log, "ready") < 0.5:
        sys.exit(f"start-up did not release in {folder}")
    return figure(log, "vref")


def main():
    amplifier = json.loads((ROOT / "sizing" / "result.json").read_text())["oracle"]
    offset = next(check["value"] for check in amplifier["checks"] if check["name"] == "offset_sigma_mv") * 1e-3
    # two unit decks, the nominal point and one point a group
    simulator = Simulator(BUILD, limit=len(GROUPS) + 3)
    sigma = {"rhigh": unit_sigma(simulator, RHIGH_UNIT), "rppd": unit_sigma(simulator, UNIT), "offset": offset}

    jobs = {"nominal": {}}
    counts = {}
    for group, file, pattern, kind in GROUPS:
        text = (NETLIST / file).read_text()
        names = instances(text, pattern, kind)
        if not names:
            sys.exit(f"no instance of {group} in {file}")
        counts[group] = len(names)
        edited, step = moved(text, names, kind, sigma.get(kind))
        jobs[group] = ({file: edited}, step)
    def point(item):
        name, job = item
        return simulate(simulator, name, job if name == "nominal" else job[0])

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(jobs, pool.map(point, jobs.items())))

    nominal = results["nominal"]
    rows, total = [], 0.0
    for group, _, _, kind in GROUPS:
        step = jobs[group][1]
        term = abs(results[group] - nominal) / math.sqrt(counts[group])
        total += term ** 2
        unit = "mV" if kind in ("npn", "mos", "offset") else "%"
        shown = step * 1e3 if unit == "mV" else step * 100
        rows.append(f"| {group} | {counts[group]} | {shown:.3g} {unit} | {(results[group] - nominal) * 1e3:+.3f} | {term * 1e3:.2f} |")
    lines = ["<!-- generated by make budget (python3 doc/budget.py) -->", "",
             "# Untrimmed VREF sigma budget", "",
             f"Typical corner, 27 C, VDD 1.2 V, code 14. Nominal VREF {nominal * 1e3:.2f} mV.", "",
             "| Group | Devices | Device sigma | VREF change, every device moved (mV) | Term (mV) |",
             "|---|---|---|---|---|", *rows, "",
             f"Root sum of squares: {math.sqrt(total) * 1e3:.2f} mV.", "",
             f"Resistor unit sigma from {SAMPLES} instances under the kit's mismatch library: "
             f"rhigh {sigma['rhigh'] * 100:.3f} %, rppd {sigma['rppd'] * 100:.3f} %. "
             f"The npn13G2 term uses the kit's 10 % area sigma per instance, the MOS terms the kit's threshold "
             f"mismatch alone, and the amplifier term the input offset sigma of the sizing result.", ""]
    (ROOT / "doc" / "budget.md").write_text("\n".join(lines))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
