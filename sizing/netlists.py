"""Compares the drawn amplifier and core mirror of a sizing result with the committed netlists.

python3 -m sizing.netlists RESULT exits 1 and lists each difference when they disagree.
"""

import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist"
SIZED = re.compile(r"X[MRC]\w*$", re.IGNORECASE)
WIRE = re.compile(r"XCW", re.IGNORECASE)
LEG = re.compile(r"XMP[A-C]$|XRD[A-C]_\d+$")


def instances(path):
    """Instance name -> (model, parameters) for every sized kit device in a netlist."""
    found = {}
    for line in Path(path).read_text().split("\n"):
        fields = line.split()
        if not fields or not SIZED.match(fields[0]) or WIRE.match(fields[0]):
            continue
        parameters = dict(field.split("=", 1) for field in fields if "=" in field)
        model = [field for field in fields[1:] if "=" not in field][-1]
        if fields[0] in found:
            raise ValueError(f"{fields[0]} appears twice in {path}")
        found[fields[0]] = (model, parameters)
    return found


def microns(text):
    return float(text[:-1]) if text.endswith("u") else None


def differences(netlist, wanted):
    """Instances whose model, w, l or ng differ from the sizing result (w and l in um)."""
    found = []
    for instance, entry in wanted.items():
        if instance not in netlist:
            found.append(f"{instance} missing")
            continue
        model, parameters = netlist[instance]
        drawn = {"model": model, "w": microns(parameters.get("w", "")), "l": microns(parameters.get("l", ""))}
        expected = {"model": entry["model"], "w": entry["w"], "l": entry["l"]}
        if "ng" in entry or "ng" in parameters:
            drawn["ng"] = int(parameters["ng"]) if "ng" in parameters else None
            expected["ng"] = entry.get("ng")
        if "m" in parameters:
            drawn["m"] = parameters["m"]
            expected["m"] = None
        if drawn != expected:
            found.append(f"{instance}: netlist {drawn}, result {expected}")
    return found


def amplifier(result, folder=NETLIST):
    netlist = instances(Path(folder) / "sorva_amp.spice")
    found = [f"{name} in the netlist only" for name in sorted(set(netlist) - set(result["amplifier"]))]
    return found + differences(netlist, result["amplifier"])


def mirror(result, folder=NETLIST):
    netlist = instances(Path(folder) / "sorva_core.spice")
    core = result["core_mirror"]
    unit = core["degeneration"]
    wanted = {name: core["mos"] for name in ("XMPA", "XMPB", "XMPC")[:core["legs"]]}
    wanted.update({f"{leg}_{index:02d}": unit for leg in ("XRDA", "XRDB", "XRDC")[:core["legs"]]
                   for index in range(1, unit["units"] + 1)})
    extra = [f"{name} in the netlist only" for name in sorted(netlist)
             if LEG.match(name) and name not in wanted]
    return extra + differences(netlist, wanted)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m sizing.netlists RESULT", file=sys.stderr)
        return 2
    result = json.loads(Path(argv[0]).read_text())
    found = amplifier(result) + mirror(result)
    for line in found:
        print(f"sizing: {line}", file=sys.stderr)
    if found:
        print(f"sizing: {argv[0]} differs from the committed netlists in {len(found)} devices", file=sys.stderr)
        return 1
    print(f"sizing: {argv[0]} draws the committed amplifier and core mirror")
    return 0


if __name__ == "__main__":
    sys.exit(main())
