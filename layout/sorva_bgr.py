import os
import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))
from netlist import Netlist, parallel, series, size

ROOT = Path(__file__).resolve().parent.parent

# placement, by the schematic's device names

# npn13G2 sites, bottom line first, each two lines of the array high
SITES = [["Q2A", "Q2B", "Q2C"], ["Q2D", "Q1", "Q2E"], ["Q2F", "Q2G", "Q2H"]]
SITE_LINES = 2

# unit strings, rhigh units first from the top node
RESISTOR_STRINGS = ["R1", "R2A", "R2B", "R3", "RDA", "RDB", "RDC"]
# ladder segments of rppd units, then the half unit's units in parallel
LADDER_STRINGS = ["RS4", "RS3", "RS2", "RS1", "RS0"]
HALF_UNIT = "RH"

# amplifier resistors, drawn as equal series segments
AMP_SEGMENTS = {"XR1": 2, "XR2": 30, "XR3": 5, "XR4": 2}
CAP_NAMES = ["XC1", "XC2"]

# a name listed n times in a row is drawn as n parallel parts
PMOS_ROW = ["dummy", "XMPA", "XMPB", "XMPC", "XMPC", "XMPB", "XMPA", "dummy", "XMPD", "XMIP",
            "XM3", "XM4", "XM6", "XM9", "XM10", "XM22", "XM23", "XM28", "XM26", "XM17", "XM19",
            "XMIP4", "XMIP3", "XMIP2", "XMIP1", "XMIP0"]
NMOS_ROW = ["XM1", "XM2", "XM2", "XM1", "XM5", "XM7", "XM8", "XM24", "XM11", "XM25", "XM18", "XM20", "XM21", "XM27", "XMIN",
            "XMS4", "XMS3", "XMS2", "XMS1", "XMS0", "XMSH", "XMIN4", "XMIN3", "XMIN2", "XMIN1", "XMIN0"]

# sizes, site_counts and nets from the schematic

PCELLS = {"sg13_lv_pmos": "pmos", "sg13_lv_nmos": "nmos", "rhigh": "rhigh", "rppd": "rppd", "cap_cmim": "cmim"}
netlist = Netlist(ROOT / "netlist/sorva_bgr.spice", "sorva_bgr", prefixes={"Xamp": "a_"})
PORTS = netlist.ports
resistor_units = []


def um(value):
    return f"{round(value, 3):g}u"


def pcell_name(device, *models):
    if device.model not in models:
        raise RuntimeError(f"{device.name} is a {device.model}, drawn here only as {' or '.join(models)}")
    return PCELLS[device.model]


def chain(name, models=("rhigh", "rppd")):
    # top node, bottom node, then the count of each model
    units = netlist.units(f"X{name}")
    order = [models.index(unit.model) if unit.model in models else len(models) for unit in units]
    if order != sorted(order) or order[-1] == len(models):
        raise RuntimeError(f"X{name} is drawn as {' units, then '.join(models)} units, in series")
    resistor_units.extend(units)
    return (*series(units), *(order.count(index) for index in range(len(models))))


def site(name):
    diodes = netlist.units(f"X{name}")
    node = diodes[0].nodes[0]
    for diode in diodes:
        if (diode.model, diode.nodes, diode.params.get("Nx")) != ("npn13G2", (node, node, "vss", "vss"), "1"):
            raise RuntimeError(f"{diode.name} is drawn as a one-emitter npn13G2 diode from {node} to vss")
    return node, len(diodes)


SITE_NODES = {name: site(name) for line in SITES for name in line}
site_counts = {count for _, count in SITE_NODES.values()}
if len(site_counts) != 1 or min(site_counts) % SITE_LINES:
    raise RuntimeError(f"npn sites hold {sorted(site_counts)} devices, the array needs one count in {SITE_LINES} full lines")
SITE = (min(site_counts) // SITE_LINES, SITE_LINES)

RESISTORS = {name: chain(name) for name in RESISTOR_STRINGS}
LADDER = {name: chain(name, ("rppd",)) for name in LADDER_STRINGS}
half_units = netlist.units(f"X{HALF_UNIT}")
if any(unit.model != "rppd" for unit in half_units):
    raise RuntimeError(f"X{HALF_UNIT} is drawn as rppd units in parallel")
resistor_units.extend(half_units)
HALF = (len(half_units), *parallel(half_units))
RHIGH, RPPD = ((um(w), um(l)) for w, l in (size(resistor_units, "rhigh"), size(resistor_units, "rppd")))

AMP_RESISTORS = {}
for name, segments in AMP_SEGMENTS.items():
    device = netlist.device(name)
    AMP_RESISTORS[name] = (pcell_name(device, "rhigh", "rppd"), um(device.w), um(device.l / segments), segments,
                           *device.nodes[:2])

CAPS = {}
for name in CAP_NAMES:
    device = netlist.device(name)
    pcell_name(device, "cap_cmim")
    if device.w != device.l:
        raise RuntimeError(f"{name} is drawn square")
    CAPS[name] = (um(device.w), *device.nodes[:2])

# model, drain, gate, source, w, l, fingers, bulk
MOS = {}
for name in dict.fromkeys(PMOS_ROW + NMOS_ROW):
    if name != "dummy":
        device = netlist.device(name)
        MOS[name] = (pcell_name(device, "sg13_lv_pmos", "sg13_lv_nmos"), *device.nodes[:3],
                     device.w, device.l, device.ng, device.nodes[3])

# mirror dummies, each one part of XMPA tied to vdd
part = MOS["XMPA"]
MIRROR_DUMMY = (part[0], "vdd", "vdd", "vdd", part[4] / PMOS_ROW.count("XMPA"), part[5], part[6], "vdd")

netlist.check()

# layers and routing grid

PDK = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
LAYERS = {"activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "metal2": (10, 0),
          "via1": (19, 0), "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0), "via3": (49, 0),
          "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
          "metal4_text": (50, 25)}
PITCH = 0.8          # metal3 tracks
MARGIN = 0.8         # between a row and its nearest track
GAP = 1.2            # between devices in a row
STUB_CLEAR = 0.65    # closer stubs from both sides of a channel order their tracks

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
LAYER = {name: ly.layer(*spec) for name, spec in LAYERS.items()}
top = ly.create_cell("sorva_bgr")


def rect(layer, x0, y0, x1, y1):
    top.shapes(LAYER[layer]).insert(pya.DBox(x0, y0, x1, y1))


def square(layer, x, y, half):
    rect(layer, x - half, y - half, x + half, y + half)


def boxes(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(LAYER[layer])).merged()
    return sorted((p.bbox().to_dtype(ly.dbu) for p in region.each()), key=lambda b: (b.left, b.bottom))


variants = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = ly.create_cell(name, "SG13_dev", params)
    return variants[key]


def snap(value):
    return round(value / 0.005) * 0.005


# devices: a cell, its extent and its pins (net, x, y, side, on metal2), all relative to its origin

class Device:
    def __init__(self, cell, pins, extent, draw=None):
        self.cell, self.pins, self.extent, self.draw = cell, pins, extent, draw


def resistor(model, w, l, bottom, top_net):
    cell = pcell(model, w=w, l=l)
    heads = sorted(boxes(cell, "metal1"), key=lambda b: b.bottom)
    pins = [(bottom, heads[0].center().x, heads[0].center().y, "down", False),
            (top_net, heads[-1].center().x, heads[-1].center().y, "up", False)]
    return Device(cell, pins, cell.dbbox())


def mos(model, drain, gate, source, w, l, fingers, bulk):
    cell = pcell(model, w=um(w), l=um(l), ng=fingers)
    strips = boxes(cell, "metal1")
    gates = boxes(cell, "gatpoly")
    nets = [source if index % 2 == 0 else drain for index in range(len(strips))]
    middles = [(snap(strip.center().x), snap(strip.center().y)) for strip in strips]
    pins = [(net, x, y, "up", False) for net, (x, y) in zip(nets, middles)]
    left, right, bottom = gates[0].left, gates[-1].right, gates[0].bottom
    x = snap((left + right) / 2)
    pins.append((gate, x, bottom - 0.37, "down", False))
    extent = cell.dbbox() + pya.DBox(left, bottom - 0.7, right, bottom)

    def draw(dx, dy):
        # one poly bar joins the fingers, contacted below the active area
        rect("gatpoly", dx + min(left, x - 0.15), dy + bottom - 0.52, dx + max(right, x + 0.15), dy + bottom)
        square("cont", dx + x, dy + bottom - 0.37, 0.08)
        square("metal1", dx + x, dy + bottom - 0.37, 0.195)
        for cx, cy in middles:
            cx, cy = dx + cx, dy + cy
            rect("metal1", cx - 0.145, cy - 0.195, cx + 0.145, cy + 0.195)
    return Device(cell, pins, extent, draw)


def tap(kind, net):
    cell = pcell(kind, w="1u", l="1u")
    return Device(cell, [(net, 0.5, 0.5, "up", False)], cell.dbbox())


def cap(side, top_net, bottom_net):
    cell = pcell("cmim", w=side, l=side)
    size = float(side[:-1])
    middle = round(size / 2 / 0.005) * 0.005
    island = size + 1.22
    pins = [(top_net, middle, island, "up", True), (bottom_net, middle + 4, size + 0.3, "up", True)]

    def draw(dx, dy):
        # the top plate leaves on topmetal1 for a metal5 island beside the bottom plate
        rect("topmetal1", dx + middle - 0.82, dy + size - 2, dx + middle + 0.82, dy + island + 0.82)
        square("topvia1", dx + middle, dy + island, 0.21)
        square("metal5", dx + middle, dy + island, 0.31)
        stack(dx + middle, dy + island, 4)
        stack(dx + middle + 4, dy + size + 0.3, 4)
    return Device(cell, pins, cell.dbbox() + pya.DBox(0, 0, size, island + 0.82), draw)


def stack(x, y, level):
    # vias from metal LEVEL+1 down to metal2, with pads between
    for index in range(level, 1, -1):
        square(f"via{index}", x, y, 0.095)
        if index > 2:
            square(f"metal{index}", x, y, 0.195)
    square("metal2", x, y, 0.195)


npn_source = pya.Layout()
npn_source.read(str(PDK / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
npn_cell = ly.create_cell("npn13G2")
npn_cell.copy_tree(npn_source.cell("npn13G2"))


def npn(node):
    def draw(dx, dy):
        # diode connection: base bar to collector bar beside the emitter
        rect("metal1", dx + 0.6, dy - 1.26, dx + 0.9, dy + 1.25)
        # the cell's substrate ring is not contacted; its lower side is tied to the emitter's vss
        rect("metal1", dx - 2.9, dy - 3.01, dx + 2.9, dy - 2.75)
        for x in (-2.2, -1.3, 0.4, 1.3, 2.2):
            square("cont", dx + x, dy - 2.88, 0.08)
        square("via1", dx - 0.5, dy - 2.88, 0.095)
        rect("metal2", dx - 0.65, dy - 3.03, dx - 0.35, dy - 0.6)
    pins = [("vss", -0.5, 0.45, "in", True), (node, 0.75, 1.14, "in", False)]
    return Device(npn_cell, pins, npn_cell.dbbox(), draw)


# rows of devices, placed left to right

class Row:
    def __init__(self, inner_tracks=None):
        self.items = []          # (device, x)
        self.x = 0.0
        self.inner_tracks = inner_tracks

    def add(self, device, gap=GAP, x=None, y=0.0):
        if x is None:
            x = self.x + gap - device.extent.left if self.items else -device.extent.left
        x = snap(x)
        if y:
            self.items.append((device, x, y))
            return x
        self.items.append((device, x, 0.0))
        self.x = x + device.extent.right
        return x

    @property
    def bottom(self):
        return min(device.extent.bottom + dy for device, _, dy in self.items)

    @property
    def height(self):
        return max(device.extent.top + dy for device, _, dy in self.items) - self.bottom

    def place(self, y):
        self.y = snap(y - self.bottom)
        for device, x, dy in self.items:
            top.insert(pya.DCellInstArray(device.cell.cell_index(), pya.DTrans(pya.DVector(x, self.y + dy))))
            if device.draw:
                device.draw(x, self.y + dy)

    def pins(self, side):
        return [(net, x + px, dy + py, on_metal2) for device, x, dy in self.items
                for net, px, py, pin_side, on_metal2 in device.pins if pin_side == side]


def interleave(counts):
    # mirror-symmetric sequence: the first half spreads each resistor evenly, the centre takes the odd units
    half = {name: count // 2 for name, count in counts.items()}
    total = sum(half.values())
    placed = dict.fromkeys(counts, 0)
    sequence = []
    for index in range(total):
        name = max(half, key=lambda n: half[n] * (index + 1) / total - placed[n] if placed[n] < half[n] else -1)
        placed[name] += 1
        sequence.append(name)
    centre = [name for name, count in counts.items() if count % 2]
    return sequence + centre + sequence[::-1]


def string(row, sequence, units, ends, make, gap, tag):
    # series strings in placement order, heads alternating between the channels above and below
    nodes = {}
    for name in units:
        nodes[name] = [ends[name][0]] + [f"{name}_{tag}{index}" for index in range(1, units[name])] + [ends[name][1]]
    count = dict.fromkeys(units, 0)
    for name in sequence:
        index = count[name]
        count[name] += 1
        upper, lower = nodes[name][index], nodes[name][index + 1]
        if index % 2:
            upper, lower = lower, upper
        row.add(make(name, lower, upper), gap)


def rhigh_unit(name, bottom, top_net):
    return resistor("rhigh", *RHIGH, bottom, top_net)


def rppd_unit(name, bottom, top_net):
    return resistor("rppd", *RPPD, bottom, top_net)


def dummies(row, make, count, gap):
    for _ in range(count):
        row.add(make("dummy", "vss", "vss"), gap)


# npn array, common centroid, one dummy ring

npn_rows = []
columns, lines = len(SITES[0]) * SITE[0] + 2, len(SITES) * SITE[1] + 2
for line in range(lines):
    row = Row(inner_tracks=(1.9, 2.7, 3.5))
    for column in range(columns):
        inside = 0 < line < lines - 1 and 0 < column < columns - 1
        node = "vss"
        if inside:
            node = SITE_NODES[SITES[(line - 1) // SITE[1]][(column - 1) // SITE[0]]][0]
        row.add(npn(node), x=column * 6.7)
    npn_rows.append(row)

# resistor rows

def composite(names, rppd):
    units = {name: RESISTORS[name][3 if rppd else 2] for name in names if RESISTORS[name][3 if rppd else 2]}
    ends = {}
    for name in units:
        top_net, bottom_net, _, rppd_units = RESISTORS[name]
        middle = f"{name}_m"
        if rppd:
            ends[name] = (middle, bottom_net)
        else:
            ends[name] = (top_net, middle if rppd_units else bottom_net)
    return units, ends


rhigh_rows = []
for names in (["R1", "R2A", "R2B", "R3"], ["RDA", "RDB", "RDC"]):
    row = Row()
    units, ends = composite(names, rppd=False)
    dummies(row, rhigh_unit, 2, 0.5)
    string(row, interleave(units), units, {n: (e[0], e[1]) for n, e in ends.items()}, rhigh_unit, 0.5, "h")
    dummies(row, rhigh_unit, 2, 0.5)
    rhigh_rows.append(row)

amp_row = rhigh_rows[1]
for name, (model, w, l, segments, first, last) in AMP_RESISTORS.items():
    nodes = [first] + [f"{name}_{index}" for index in range(1, segments)] + [last]
    for index in range(segments):
        upper, lower = nodes[index], nodes[index + 1]
        if index % 2:
            upper, lower = lower, upper
        amp_row.add(resistor(model, w, l, lower, upper), 2.0 if index == 0 else 0.6)

rppd_row = Row()
units, ends = composite(["R1", "R2A", "R2B", "R3"], rppd=True)
dummies(rppd_row, rppd_unit, 2, 0.5)
string(rppd_row, interleave(units), units, ends, rppd_unit, 0.5, "p")
ladder_units = {name: count for name, (_, _, count) in LADDER.items()}
ladder_ends = {name: (top_net, bottom) for name, (top_net, bottom, _) in LADDER.items()}
sequence = [name for name, count in ladder_units.items() for _ in range(count)]
string(rppd_row, sequence, ladder_units, ladder_ends, rppd_unit, 0.5, "s")
for _ in range(HALF[0]):
    rppd_row.add(rppd_unit("half", *HALF[1:]), 0.5)
dummies(rppd_row, rppd_unit, 2, 0.5)

# transistor rows, with well and substrate ties every few devices

def mos_row(names, kind):
    row = Row()
    row.add(tap("ntap1" if kind == "pmos" else "ptap1", "vdd" if kind == "pmos" else "vss"))
    parts = {name: names.count(name) for name in names}
    since_tap = 0.0
    for name in names:
        model, drain, gate, source, w, l, fingers, bulk = MIRROR_DUMMY if name == "dummy" else MOS[name]
        if (model, bulk) != (kind, "vdd" if kind == "pmos" else "vss"):
            raise RuntimeError(f"{name} is a {model} with its bulk on {bulk}, in the {kind} row")
        w = w / parts[name] if name != "dummy" else w
        device = mos(model, drain, gate, source, w, l, fingers, bulk)
        if since_tap + device.extent.width() > 15:
            row.add(tap("ntap1" if kind == "pmos" else "ptap1", "vdd" if kind == "pmos" else "vss"))
            since_tap = 0.0
        x = row.add(device)
        since_tap += device.extent.width() + GAP
        # long devices get well or substrate ties above them, for the 20 um latch-up rule
        for along in range(1, int(device.extent.width() // 15) + 1):
            row.add(tap("ntap1" if kind == "pmos" else "ptap1", "vdd" if kind == "pmos" else "vss"),
                    x=snap(x + device.extent.left + along * device.extent.width() / (device.extent.width() // 15 + 1) - 0.5),
                    y=device.extent.top + 1.2)
    row.add(tap("ntap1" if kind == "pmos" else "ptap1", "vdd" if kind == "pmos" else "vss"))
    return row


pmos_row = mos_row(PMOS_ROW, "pmos")
nmos_row = mos_row(NMOS_ROW, "nmos")

# caps beside the npn array

cap_row = Row()
for side, top_net, bottom_net in CAPS.values():
    cap_row.add(cap(side, top_net, bottom_net), 3.0)
array_left = cap_row.x + 6.0
for row in npn_rows:
    row.items = [(device, snap(x + array_left), dy) for device, x, dy in row.items]

# channels between the rows: metal2 stubs from the pins to metal3 tracks, metal4 spines on the right

INFINITY = 1e9


def assign(lower, upper, global_nets):
    spans = {}
    for net, x, *_ in lower + upper:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net in spans:
        if net in global_nets:
            spans[net] = (spans[net][0], INFINITY)
    below = {net: set() for net in spans}
    for side in (lower, upper):
        for index, (net, x, *_) in enumerate(side):
            for other, other_x, *_ in side[index + 1:]:
                if 1e-6 < abs(x - other_x) < 0.509 or (other != net and abs(x - other_x) < 0.509):
                    raise RuntimeError(f"stubs of {net} and {other} too close at x {x:.3f}")
    for net, x, *_ in lower:
        for other, other_x, *_ in upper:
            if net != other and abs(x - other_x) < STUB_CLEAR:
                below[other].add(net)
    level, tracks = 0, {}
    while len(tracks) < len(spans):
        done = set(tracks)
        ready = sorted((n for n in spans if n not in tracks and below[n] <= done), key=lambda n: spans[n])
        end = -INFINITY
        for net in ready:
            if spans[net][0] - end >= 0.8:
                tracks[net] = level
                end = spans[net][1]
        if not ready:
            raise RuntimeError(f"cyclic stub order among {sorted(set(spans) - done)}")
        level += 1
    return tracks, level


def stub(x, y_pin, y_track, on_metal2):
    if not on_metal2:
        square("via1", x, y_pin, 0.095)
    square("via2", x, y_track, 0.095)
    low, high = sorted((y_pin, y_track))
    rect("metal2", x - 0.15, low - 0.15, x + 0.15, max(high + 0.15, low + 0.35))


bands = [cap_row, rhigh_rows[0], rhigh_rows[1], rppd_row, pmos_row, nmos_row]
count = {}
for index, band in enumerate(bands):
    above = bands[index + 1] if index + 1 < len(bands) else None
    nets = {pin[0] for pin in band.pins("up") + (above.pins("down") if above else [])}
    for net in nets:
        count[net] = count.get(net, 0) + 1
for row in npn_rows:
    for net in {pin[0] for pin in row.pins("in")}:
        count[net] = count.get(net, 0) + 1
global_nets = {net for net in count if count[net] > 1 or net in PORTS}
missing = set(PORTS) - set(count)
if missing:
    raise RuntimeError(f"ports without a pin: {sorted(missing)}")


def absolute(row, side):
    return [(net, x, row.y + y, on_metal2) for net, x, y, on_metal2 in row.pins(side)]


tracks = []     # net, y, x

cap_row.place(0.0)
for line, row in enumerate(npn_rows):
    row.place(line * 7.11)
    pins = absolute(row, "in")
    levels, used = assign(pins, [], global_nets)
    if used > len(row.inner_tracks):
        raise RuntimeError("npn row needs more tracks than fit")
    for net, x, y, on_metal2 in pins:
        y_track = row.y + row.inner_tracks[levels[net]]
        stub(x, y, y_track, on_metal2)
        tracks.append((net, y_track, x))

top_of_rows = max(cap_row.y + cap_row.bottom + cap_row.height, npn_rows[-1].y + 3.78)
for index, band in enumerate(bands):
    above = bands[index + 1] if index + 1 < len(bands) else None
    lower = absolute(band, "up")
    levels, used = assign(lower, above.pins("down") if above else [], global_nets)
    base = top_of_rows + MARGIN
    top_of_rows = base + (used - 1) * PITCH + MARGIN
    if above:
        above.place(top_of_rows)
        top_of_rows = above.y + above.bottom + above.height
    for net, x, y, on_metal2 in lower + (absolute(above, "down") if above else []):
        y_track = base + levels[net] * PITCH
        stub(x, y, y_track, on_metal2)
        tracks.append((net, y_track, x))

# stubs of one net closer than a stub width apart are joined at their track
near = {}
for net, y, x in tracks:
    near.setdefault((net, y), set()).add(round(x, 3))
for (net, y), xs in near.items():
    xs = sorted(xs)
    for left, right_x in zip(xs, xs[1:]):
        if right_x - left < 0.8:
            rect("metal2", left, y - 0.15, right_x, y + 0.15)

# spines and port labels

right = max(row.x for row in bands + npn_rows) + 2.0
spine = {net: right + index * PITCH for index, net in enumerate(sorted(global_nets))}
spans = {}
for net, y, x in tracks:
    spans.setdefault((net, y), []).append(x)
for (net, y), xs in spans.items():
    end = spine[net] if net in global_nets else max(xs)
    rect("metal3", min(xs) - 0.2, y - 0.19, end + 0.2, y + 0.19)
    if net in global_nets:
        square("via3", end, y, 0.095)
for net, x in spine.items():
    ys = [y for (other, y) in spans if other == net]
    rect("metal4", x - 0.15, min(ys) - 0.15, x + 0.15, max(max(ys) + 0.15, min(ys) + 0.45))
    if net in PORTS:
        top.shapes(LAYER["metal4_text"]).insert(pya.DText(net, x, max(ys)))

# wells of the pmos row

# one well over the pmos row, wide enough that the ntaps' buried layer stays inside the generated one
wells = [device.extent.moved(pya.DVector(x, pmos_row.y + dy)) for device, x, dy in pmos_row.items]
rect("nwell", min(b.left for b in wells) - 2, min(b.bottom for b in wells) - 1,
     max(b.right for b in wells) + 2, max(b.top for b in wells) + 2)

out = Path(sys.argv[-1] if len(sys.argv) > 1 and sys.argv[-1].endswith(".gds") else "build/gds/sorva_bgr.gds")
out.parent.mkdir(parents=True, exist_ok=True)
ly.write(str(out))
box = top.dbbox()
print(f"wrote {out}, {box.width():.1f} x {box.height():.1f} um", file=sys.stderr)
