import re
from dataclasses import dataclass, field
from pathlib import Path

# lengths in um
SCALE = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3, "": 1e6}


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    nodes: tuple
    model: str
    w: float = None
    l: float = None
    ng: int = 1
    params: dict = field(default_factory=dict)


def length(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text)
    if not match or match[2][:1].lower() not in SCALE:
        raise NetlistError(f"{text} is not a length")
    return float(match[1]) * SCALE[match[2][:1].lower()]


def lines(path):
    path = Path(path)
    result = []
    for raw in path.read_text().splitlines():
        text = re.sub(r"\s*=\s*", "=", raw.split(";")[0].strip())
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            result[-1] += " " + text[1:]
        elif text.lower().startswith(".include"):
            result += lines(path.parent / text.split(None, 1)[1].strip("\"'"))
        else:
            result.append(text)
    return result


def read(path):
    subckts, body = {}, None
    for text in lines(path):
        words = text.split()
        key = words[0].lower()
        if key == ".subckt":
            body = []
            subckts[words[1]] = ([word for word in words[2:] if "=" not in word], body)
        elif key == ".ends":
            body = None
        elif body is not None and not key.startswith("."):
            # every element is kept, so one the layout cannot draw is still counted
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            body.append((words[0], tuple(nodes[:-1]), nodes[-1], params))
    return subckts


def flatten(path, top, prefixes=None):
    prefixes = prefixes or {}
    subckts = read(path)
    if top not in subckts:
        raise NetlistError(f"{path} has no subcircuit {top}")
    devices = {}

    def walk(cell, nets, prefix):
        for name, nodes, model, params in subckts[cell][1]:
            outer = tuple(nets.get(node, prefix + node) for node in nodes)
            if model in subckts:
                ports = subckts[model][0]
                if len(ports) != len(outer):
                    raise NetlistError(f"{name} has {len(outer)} nodes, {model} has {len(ports)} ports")
                walk(model, dict(zip(ports, outer)), prefix + prefixes.get(name, ""))
                continue
            if name in devices:
                raise NetlistError(f"{name} is in the netlists twice")
            device = Device(name, outer, model, params=params)
            if "w" in params and "l" in params:
                device.w, device.l = length(params["w"]), length(params["l"])
            device.ng = int(params.get("ng", 1))
            devices[name] = device

    ports = subckts[top][0]
    walk(top, {port: port for port in ports}, "")
    return ports, devices


class Netlist:
    def __init__(self, path, top, prefixes=None):
        self.ports, self.devices = flatten(path, top, prefixes)
        self.placed = set()

    def device(self, name):
        if name not in self.devices:
            raise NetlistError(f"{name} is placed, but the netlists have no such device")
        self.placed.add(name)
        return self.devices[name]

    def units(self, stem):
        # stem_1, stem_2 and on, in number order
        pattern = re.compile(re.escape(stem) + r"_(\d+)")
        numbers = {name: int(match[1]) for name in self.devices if (match := pattern.fullmatch(name))}
        if not numbers:
            raise NetlistError(f"{stem} is placed, but the netlists have no units {stem}_1 and on")
        return [self.device(name) for name in sorted(numbers, key=numbers.get)]

    def check(self):
        left = [name for name in self.devices if name not in self.placed]
        if left:
            raise NetlistError(f"in the netlists but not placed: {', '.join(left)}")


def series(units):
    for before, after in zip(units, units[1:]):
        if before.nodes[1] != after.nodes[0]:
            raise NetlistError(f"{after.name} does not start where {before.name} ends")
    return units[0].nodes[0], units[-1].nodes[1]


def parallel(units):
    ends = {unit.nodes[:2] for unit in units}
    if len(ends) != 1:
        raise NetlistError(f"{units[0].name} and the units beside it are not in parallel")
    return ends.pop()


def size(units, model):
    sizes = {(unit.w, unit.l) for unit in units if unit.model == model}
    if len(sizes) != 1:
        raise NetlistError(f"{model} units come in {len(sizes)} sizes, the layout draws one")
    return sizes.pop()
