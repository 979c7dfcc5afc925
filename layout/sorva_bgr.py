import math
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

# unit strings, rhigh units first from the top node, the rhigh units folded over RHIGH_ROWS rows
CORE_STRINGS = ["R1", "R2A", "R2B", "R3"]
DEGENERATION_STRINGS = ["RDA", "RDB", "RDC"]
RHIGH_ROWS = 2
# ladder segments of rppd units, then the half unit's units in parallel
LADDER_STRINGS = ["RS4", "RS3", "RS2", "RS1", "RS0"]
HALF_UNIT = "RH"

# amplifier resistors, drawn in the transistor rows
AMP_RESISTORS = ["XR1", "XR2", "XR3", "XR4"]
CAP_NAMES = ["XC1", "XC2"]

# a name listed n times in a row is drawn as n parallel parts, each cut further into adjacent parts
# no wider than ROW_HEIGHT, the longest segment of an amplifier resistor
ROW_HEIGHT = 20.0
PMOS_ROW = ["dummy", "XMPA", "XMPB", "XMPC", "XMPC", "XMPB", "XMPA", "dummy", "XMPD", "XMIP",
            "XM3", "XM4", "XM6", "XM9", "XM10", "XM22", "XM23", "XM28", "XM26", "XM17", "XM19",
            "XMIP4", "XMIP3", "XMIP2", "XMIP1", "XMIP0"]
NMOS_ROW = ["XM1", "XM2", "XM2", "XM1", "XM5", "XM7", "XM8", "XM24", "XM11", "XM25", "XM18", "XM20", "XM21", "XM27", "XMIN",
            "XMS4", "XMS3", "XMS2", "XMS1", "XMS0", "XMSH", "XMIN4", "XMIN3", "XMIN2", "XMIN1", "XMIN0"]

# sizes, counts and nets from the schematic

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

RESISTORS = {name: chain(name) for name in CORE_STRINGS + DEGENERATION_STRINGS}
LADDER = {name: chain(name, ("rppd",)) for name in LADDER_STRINGS}
half_units = netlist.units(f"X{HALF_UNIT}")
if any(unit.model != "rppd" for unit in half_units):
    raise RuntimeError(f"X{HALF_UNIT} is drawn as rppd units in parallel")
resistor_units.extend(half_units)
HALF = (len(half_units), *parallel(half_units))
RHIGH, RPPD = ((um(w), um(l)) for w, l in (size(resistor_units, "rhigh"), size(resistor_units, "rppd")))

AMP = {}
for name in AMP_RESISTORS:
    device = netlist.device(name)
    # segments on the 5 nm grid, the last one taking what is left
    count = math.ceil(device.l / ROW_HEIGHT)
    segment = round(device.l / count / 0.005) * 0.005
    lengths = [segment] * (count - 1) + [device.l - segment * (count - 1)]
    AMP[name] = (pcell_name(device, "rhigh", "rppd"), um(device.w), [um(length) for length in lengths],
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
PITCH = 0.8          # metal3 tracks and metal4 spines
MARGIN = 0.8         # between a row and its nearest track
GAP = 1.2            # between devices in a row
STUB_CLEAR = 0.65    # closer stubs from both sides of a channel order their tracks
STACK = 8.0          # highest stack of long transistors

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
    def __init__(self, inner_tracks=None, start=0.0):
        self.items = []          # (device, x, y)
        self.x = start
        self.inner_tracks = inner_tracks

    def add(self, device, gap=GAP, x=None, y=0.0):
        if x is None:
            x = self.x + (gap if self.items else 0.0) - device.extent.left
        x = snap(x)
        self.items.append((device, x, y))
        self.x = max(self.x, x + device.extent.right)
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
    counts = {name: count for name, count in counts.items() if count}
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


def fold(sequence, count):
    return [sequence[index * len(sequence) // count:(index + 1) * len(sequence) // count] for index in range(count)]


def serpentine(rows, ends, gap):
    # strings run through the rows bottom up, left to right in the first row and right to left in the
    # next, so that a string's joint between two rows lies at one end of both; a string that goes on
    # in the row above leaves its last unit at the top, one that only came from below enters at the
    # bottom, and one that does both with an even count in a row takes a spine for one joint
    totals = {}
    for _, sequence, _ in rows:
        for name in sequence:
            totals[name] = totals.get(name, 0) + 1
    nodes = {name: [ends[name][0]] + [f"{name}_{index}" for index in range(1, total)] + [ends[name][1]]
             for name, total in totals.items()}
    done = dict.fromkeys(totals, 0)
    for index, (row, sequence, make) in enumerate(rows):
        counts = {name: sequence.count(name) for name in sequence}
        seen = dict.fromkeys(counts, 0)
        devices = []
        for name in sequence:
            first, part = done[name], seen[name]
            if first + counts[name] < totals[name]:
                up = (counts[name] - 1 - part) % 2 == 0
            else:
                up = part % 2 == (0 if first else 1)
            start, end = nodes[name][first + part], nodes[name][first + part + 1]
            devices.append(make(end, start) if not up else make(start, end))
            seen[name] += 1
        for name, count in counts.items():
            done[name] += count
        for device in devices[::-1] if index % 2 else devices:
            row.add(device, gap)


def rhigh_unit(bottom, top_net):
    return resistor("rhigh", *RHIGH, bottom, top_net)


def rppd_unit(bottom, top_net):
    return resistor("rppd", *RPPD, bottom, top_net)


def dummies(row, make, count, gap):
    for _ in range(count):
        row.add(make("vss", "vss"), gap)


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
        row.add(npn(node), 0.0)
    npn_rows.append(row)

# caps to the right of the array

cap_row = Row(start=npn_rows[0].x + 3.0)
for side, top_net, bottom_net in CAPS.values():
    cap_row.add(cap(side, top_net, bottom_net), 3.0)

# core resistors: rhigh units folded over the rhigh rows, degeneration strings at the mirror legs' end,
# rppd units in the row above, then the ladder

ENDS = {name: RESISTORS[name][:2] for name in RESISTORS}
core = interleave({name: RESISTORS[name][2] for name in CORE_STRINGS})
degeneration = interleave({name: RESISTORS[name][2] for name in DEGENERATION_STRINGS})
rhigh_rows = [Row() for _ in range(RHIGH_ROWS)]
rppd_row = Row()
serpent = []
for index, (row, core_part, degeneration_part) in enumerate(zip(rhigh_rows, fold(core, RHIGH_ROWS),
                                                                   fold(degeneration, RHIGH_ROWS))):
    dummies(row, rhigh_unit, 2, 0.5)
    serpent.append((row, degeneration_part + core_part if index % 2 == 0 else core_part + degeneration_part,
                    rhigh_unit))
dummies(rppd_row, rppd_unit, 2, 0.5)
serpent.append((rppd_row, interleave({name: RESISTORS[name][3] for name in CORE_STRINGS}), rppd_unit))
serpentine(serpent, ENDS, 0.5)
for row in rhigh_rows:
    dummies(row, rhigh_unit, 2, 0.5)

ladder = [name for name in LADDER_STRINGS for _ in range(LADDER[name][2])]
serpentine([(rppd_row, ladder, rppd_unit)], {name: LADDER[name][:2] for name in LADDER}, 0.5)
for _ in range(HALF[0]):
    rppd_row.add(rppd_unit(*HALF[1:]), 0.5)
dummies(rppd_row, rppd_unit, 2, 0.5)

# transistor rows, with well and substrate ties every few devices

def stacked(stack, device):
    # long, low devices are stacked, each shifted right until its stubs pass 0.6 um clear of those
    # below; STACK keeps every point of them near the ties beside and above (LU.b)
    if not stack or min(stack[-1][0].extent.width(), device.extent.width()) <= 15:
        return None
    if sum(part.extent.height() + 1.0 for part, _ in stack) + device.extent.height() > STACK:
        return None
    below = [offset + pin[1] for part, offset in stack for pin in part.pins]
    offset = stack[-1][1] + 0.6
    while offset < 5 and any(abs(offset + pin[1] - x) < 0.6 for pin in device.pins for x in below):
        offset = snap(offset + 0.1)
    return offset if offset < 5 else None


def mos_row(names, kind):
    tie = ("ntap1", "vdd") if kind == "pmos" else ("ptap1", "vss")
    parts = {name: names.count(name) for name in names}
    slots = []
    for name in names:
        model, drain, gate, source, w, l, fingers, bulk = MIRROR_DUMMY if name == "dummy" else MOS[name]
        if (model, bulk) != (kind, tie[1]):
            raise RuntimeError(f"{name} is a {model} with its bulk on {bulk}, in the {kind} row")
        w = w / parts[name] if name != "dummy" else w
        cuts = math.ceil(w / ROW_HEIGHT)
        for _ in range(cuts):
            device = mos(model, drain, gate, source, round(w / cuts / 0.005) * 0.005, l, fingers, bulk)
            offset = stacked(slots[-1] if slots else [], device)
            if offset is None:
                slots.append([(device, 0.0)])
            else:
                slots[-1].append((device, offset))

    # the pmos row starts clear of its well's margin
    row = Row(start=2.0 if kind == "pmos" else 0.0)
    row.add(tap(*tie))
    since_tap = 0.0
    for stack in slots:
        if since_tap + stack[0][0].extent.width() > 15:
            row.add(tap(*tie))
            since_tap = 0.0
        x, y = row.add(stack[0][0]), 0.0
        for (below, _), (device, offset) in zip(stack, stack[1:]):
            y += below.extent.top + 1.0 - device.extent.bottom
            row.add(device, x=x + offset, y=y)
        since_tap += row.x - x + GAP
        # long or tall devices get well or substrate ties above them, for the 20 um latch-up rule
        device, x = stack[-1][0], x + stack[-1][1]
        width = device.extent.width()
        count = max(int(width // 15), int(device.extent.height() > 10))
        for along in range(1, count + 1):
            row.add(tap(*tie), x=snap(x + device.extent.left + along * width / (count + 1) - 0.5),
                    y=y + device.extent.top + 1.2)
    row.add(tap(*tie))
    return row


def amp_resistor(row, name, gap):
    model, w, lengths, first, last = AMP[name]
    nodes = [first] + [f"{name}_{index}" for index in range(1, len(lengths))] + [last]
    for index, l in enumerate(lengths):
        upper, lower = nodes[index], nodes[index + 1]
        if index % 2:
            upper, lower = lower, upper
        row.add(resistor(model, w, l, lower, upper), 0.6 if index else gap)


pmos_row = mos_row(PMOS_ROW, "pmos")
well = pmos_row.items[:]
nmos_row = mos_row(NMOS_ROW, "nmos")

# amplifier resistors, longest first, each at the end of the shorter transistor row; the first one
# in the pmos row keeps 2 um more from the well
for name in sorted(AMP, key=lambda name: -len(AMP[name][2])):
    row = min(pmos_row, nmos_row, key=lambda row: row.x)
    amp_resistor(row, name, 4.0 if row is pmos_row and len(row.items) == len(well) else 2.0)

# routing: metal2 stubs from the pins to metal3 tracks, on the npn lines' own tracks and in the
# channels between the rows, and a metal4 spine for each net that meets more than one of them

INFINITY = 1e9
bands = [cap_row, *rhigh_rows, rppd_row, pmos_row, nmos_row]
if bands[0].pins("down"):
    raise RuntimeError("the bottom row has pins below it, where no channel runs")
groups = [(row.pins("in"), []) for row in npn_rows]
groups += [(band.pins("up"), above.pins("down") if above else []) for band, above in zip(bands, bands[1:] + [None])]

reach = {}
for index, (lower, upper) in enumerate(groups):
    for net, x, *_ in lower + upper:
        reach.setdefault(net, {}).setdefault(index, []).append(x)
missing = set(PORTS) - set(reach)
if missing:
    raise RuntimeError(f"ports without a pin: {sorted(missing)}")
global_nets = {net for net in reach if len(reach[net]) > 1 or net in PORTS}

# spines go where a net's tracks overlap, else at the median of their ends; those that cross the
# bottom row stay over the npn array, clear of the capacitors' via stacks
array = (npn_rows[0].items[0][1], npn_rows[0].items[-1][1])
right = max(row.x for row in bands + npn_rows)
spine, taken = {}, []
for net in sorted(global_nets, key=lambda n: (min(reach[n]) - max(reach[n]), n)):
    first, last = min(reach[net]), max(reach[net])
    ends = [(min(xs), max(xs)) for xs in reach[net].values()]
    low, high = max(end[0] for end in ends), min(end[1] for end in ends)
    ideal = (low + high) / 2 if low <= high else sorted(x for end in ends for x in end)[len(ends)]
    bounds = array if first < len(npn_rows) else (0.0, right)
    for step in range(2 * int(right / PITCH) + 2):
        x = snap(min(max(ideal, bounds[0]), bounds[1]) + (step + 1) // 2 * PITCH * (1 if step % 2 else -1))
        if bounds[0] <= x <= bounds[1] and all(abs(x - other) >= PITCH or end < first or start > last
                                               for other, start, end in taken):
            break
    else:
        raise RuntimeError(f"no room for the spine of {net}")
    spine[net] = x
    taken.append((x, first, last))


def spans(lower, upper):
    result = {}
    for net, x, *_ in lower + upper:
        low, high = result.get(net, (x, x))
        result[net] = (min(low, x), max(high, x))
    for net in result:
        if net in spine:
            result[net] = (min(result[net][0], spine[net]), max(result[net][1], spine[net]))
    return result


def assign(lower, upper, spans):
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
            if spans[net][0] - end >= PITCH:
                tracks[net] = level
                end = spans[net][1]
        if not ready:
            raise RuntimeError(f"cyclic stub order among {sorted(set(spans) - done)}")
        level += 1
    return tracks, level


def stub(x, y_pin, y_track, on_metal2):
    if not on_metal2:
        square("via1", x, y_pin, 0.095)
    low, high = sorted((y_pin, y_track))
    rect("metal2", x - 0.15, low - 0.15, x + 0.15, max(high + 0.15, low + 0.35))


tracks = {}     # (net, y): span
stubs = {}      # (net, y): stub x


def route(pins, levels, extent, track_y):
    for net, x, y, on_metal2 in pins:
        stub(x, y, track_y(levels[net]), on_metal2)
        stubs.setdefault((net, track_y(levels[net])), set()).add(round(x, 3))
    tracks.update({(net, track_y(level)): extent[net] for net, level in levels.items()})

cap_row.place(0.0)
for line, row in enumerate(npn_rows):
    row.place(line * 7.11)
    pins = [(net, x, row.y + y, on_metal2) for net, x, y, on_metal2 in groups[line][0]]
    extent = spans(pins, [])
    levels, used = assign(pins, [], extent)
    if used > len(row.inner_tracks):
        raise RuntimeError("npn line needs more tracks than fit")
    route(pins, levels, extent, lambda level: row.y + row.inner_tracks[level])

top_of_rows = max(cap_row.y + cap_row.bottom + cap_row.height, npn_rows[-1].y + npn_rows[-1].bottom
                  + npn_rows[-1].height)
for index, band in enumerate(bands):
    above = bands[index + 1] if index + 1 < len(bands) else None
    lower, upper = groups[len(npn_rows) + index]
    extent = spans(lower, upper)
    levels, used = assign(lower, upper, extent)
    base = top_of_rows + MARGIN
    top_of_rows = base + (used - 1) * PITCH + MARGIN
    if above:
        above.place(top_of_rows)
        top_of_rows = above.y + above.bottom + above.height
    lower = [(net, x, band.y + y, on_metal2) for net, x, y, on_metal2 in lower]
    upper = [(net, x, above.y + y, on_metal2) for net, x, y, on_metal2 in upper]
    route(lower + upper, levels, extent, lambda level: base + level * PITCH)

# stubs of one net that meet their track closer than a via pitch are joined there and share one via2
for (net, y), xs in stubs.items():
    xs = sorted(xs)
    via = -INFINITY
    for x in xs:
        if x - via >= PITCH:
            square("via2", x, y, 0.095)
            via = x
    for left, right_x in zip(xs, xs[1:]):
        if right_x - left < PITCH:
            rect("metal2", left, y - 0.15, right_x, y + 0.15)

for (net, y), (low, high) in tracks.items():
    rect("metal3", low - 0.2, y - 0.19, high + 0.2, y + 0.19)
    if net in spine:
        square("via3", spine[net], y, 0.095)
for net, x in spine.items():
    ys = [y for (other, y) in tracks if other == net]
    rect("metal4", x - 0.15, min(ys) - 0.15, x + 0.15, max(max(ys) + 0.15, min(ys) + 0.45))
    if net in PORTS:
        top.shapes(LAYER["metal4_text"]).insert(pya.DText(net, x, max(ys)))

# one well over the pmos devices, wide enough that the ntaps' buried layer stays inside the generated one
wells = [device.extent.moved(pya.DVector(x, pmos_row.y + dy)) for device, x, dy in well]
rect("nwell", min(b.left for b in wells) - 2, min(b.bottom for b in wells) - 1,
     max(b.right for b in wells) + 2, max(b.top for b in wells) + 2)

out = Path(sys.argv[-1] if len(sys.argv) > 1 and sys.argv[-1].endswith(".gds") else "build/gds/sorva_bgr.gds")
out.parent.mkdir(parents=True, exist_ok=True)
ly.write(str(out))
box = top.dbbox()
print(f"wrote {out}, {box.width():.1f} x {box.height():.1f} um", file=sys.stderr)
