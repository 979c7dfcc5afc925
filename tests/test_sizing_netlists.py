import json
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist"
RESULT = json.loads((ROOT / "sizing" / "result.json").read_text())
SIZED = re.compile(r"X[MRC]\w*$", re.IGNORECASE)
WIRE = re.compile(r"XCW", re.IGNORECASE)


def instances(path):
    """Instance name -> (model, parameters) for every sized kit device in a netlist."""
    found = {}
    for line in Path(path).read_text().split("\n"):
        fields = line.split()
        if not fields or not SIZED.match(fields[0]) or WIRE.match(fields[0]):
            continue
        parameters = dict(field.split("=", 1) for field in fields if "=" in field)
        model = [field for field in fields[1:] if "=" not in field][-1]
        assert fields[0] not in found, f"{fields[0]} appears twice in {path}"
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


def test_amplifier_carries_the_sizing_result():
    netlist = instances(NETLIST / "sorva_amp.spice")

    assert set(netlist) == set(RESULT["amplifier"])
    assert differences(netlist, RESULT["amplifier"]) == []


def test_core_mirror_carries_the_sizing_result():
    netlist = instances(NETLIST / "sorva_core.spice")
    mirror = RESULT["core_mirror"]
    unit = mirror["degeneration"]
    wanted = {name: mirror["mos"] for name in ("XMPA", "XMPB", "XMPC")}
    wanted.update({f"{leg}_{index:02d}": unit for leg in ("XRDA", "XRDB", "XRDC")
                   for index in range(1, unit["units"] + 1)})
    strings = {name.split("_")[0] for name in netlist if name.startswith("XRD")}
    extra = [name for name in netlist if name.startswith("XRD") and name not in wanted]

    assert mirror["legs"] == 3
    assert strings == {"XRDA", "XRDB", "XRDC"} and extra == []
    assert differences(netlist, wanted) == []


def test_a_size_slip_is_seen(tmp_path):
    copy = tmp_path / "sorva_amp.spice"
    text = (NETLIST / "sorva_amp.spice").read_text()
    line = next(line for line in text.split("\n") if line.startswith("XM6 "))
    copy.write_text(text.replace(line, line.replace(" l=", " l=1").replace(" ng=1", " ng=2")))

    found = differences(instances(copy), RESULT["amplifier"])

    assert len(found) == 1 and found[0].startswith("XM6:")
