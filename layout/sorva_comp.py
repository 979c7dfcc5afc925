import os
import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))
from netlist import Netlist

ROOT = Path(__file__).resolve().parent.parent

# placement, by the schematic's device names

# loads as equal series segments, interleaved in pairs and mirrored, the tail resistor's segments between the halves;
# the joint inside each pair is a metal1 bridge between neighbouring heads
LOAD_SEGMENTS = {"XR1": 20, "XR2": 20}
LOAD_GROUP = 2
FOOT_SEGMENTS = {"XR3": 4}
RESISTOR_DUMMIES = 2

# kickback capacitors over the resistor row, left and right of the axis
CAP_NAMES = ["XC1", "XC2"]

# input pair in equal parts, common centroid over two rows; the first row is turned over, so that the gates of both
# face each other in a channel of their own, away from every net that switches, and a substrate strip there ties both
PAIR_PARTS = 4
PAIR_ROWS = [["dummy", "XM1", "XM2", "XM2", "XM1", "dummy"], ["dummy", "XM1", "XM2", "XM2", "XM1", "dummy"]]
PAIR_GAP = 0.6

# strongarm, latch and output stages, each row mirrored about the axis, below the resistor row; the nmos row is
# turned over, so that the three channels around these rows hold mirrored pins only
NMOS_ROW = ["tap", "XM27", "XM26", "XM17", "tap", "XM8", "XM6", "XM5", "XM7", "XM9", "tap", "XM19", "XM22", "XM23",
            "tap"]
PMOS_ROW = ["tap", "XM24", "XM25", "XM16", "XM14", "XM12", "XM10", "tap", "XM11", "XM13", "XM15", "XM18", "XM21",
            "XM20", "tap"]
# the tail switch, right of the first pair row
PAIR_EXTRA = ["XM28"]
# the two sides of the comparator
MIRROR_NETS = {"inp": "inn", "xp": "xn", "dp": "dn", "lp": "ln", "set": "rst", "outn": "outp", "un": "up"}
# fingers drawn where the schematic's are tall, or to make a device symmetric
FOLDED = {"XM5": 2, "XM8": 2, "XM9": 2, "XM10": 2, "XM11": 2}

# spines left of the axis, outward, each mirrored on the right for the mirror net; a net with pins on both sides has
# a spine on each, joined by a metal5 bar over the nmos row
CENTRE_SPINES = ["clk"]
AXIS_SPINES = ["lp", "ln", "set", "outn", "outp", "xp", "inp"]
BARS = ["outp", "lp", "ln", "outn"]
# spines at both edges, joined by the tracks of the other channels
EDGE_SPINES = ["vss", "vdd"]

# sizes, counts and nets from the schematic

PCELLS = {"sg13_lv_pmos": "pmos", "sg13_lv_nmos": "nmos", "rhigh": "rhigh", "cap_cmim": "cmim"}
netlist = Netlist(ROOT / "netlist/sorva_comp.spice", "sorva_comp")
PORTS = netlist.ports
MIRROR_NETS.update({value: key for key, value in MIRROR_NETS.items()})


def um(value):
    return f"{round(value, 3):g}u"


def snap(value):
    return round(value / 0.005) * 0.005


def pcell_name(device, *models):
    if device.model not in models:
        raise RuntimeError(f"{device.name} is a {device.model}, drawn here only as {' or '.join(models)}")
    return PCELLS[device.model]


def segments(name, count):
    # width, segment length, count, top node, bottom node
    device = netlist.device(name)
    pcell_name(device, "rhigh")
    if device.nodes[2] != "vss":
        raise RuntimeError(f"{name} is drawn in the substrate, so its body is vss")
    length = snap(device.l / count)
    if abs(length * count - device.l) > 1e-3 * device.l:
        raise RuntimeError(f"{name} does not divide into {count} segments on the grid")
    return device.w, length, count, *device.nodes[:2]


LOADS = {name: segments(name, count) for name, count in LOAD_SEGMENTS.items()}
FOOT = {name: segments(name, count) for name, count in FOOT_SEGMENTS.items()}
if len({(w, l) for w, l, *_ in LOADS.values()}) != 1 or any(count % (2 * LOAD_GROUP) for count in LOAD_SEGMENTS.values()):
    raise RuntimeError(f"the loads are interleaved, so they need one segment size and a count in pairs of {LOAD_GROUP}")

CAPS = {}
for name in CAP_NAMES:
    device = netlist.device(name)
    pcell_name(device, "cap_cmim")
    if device.w != device.l:
        raise RuntimeError(f"{name} is drawn square")
    CAPS[name] = (device.w, *device.nodes[:2])

# model, drain, gate, source, w, l, fingers, bulk
MOS = {}
for name in dict.fromkeys(PAIR_ROWS[0] + PAIR_ROWS[1] + NMOS_ROW + PMOS_ROW + PAIR_EXTRA):
    if name not in ("tap", "dummy"):
        device = netlist.device(name)
        pcell_name(device, "sg13_lv_pmos", "sg13_lv_nmos")
        MOS[name] = (device.model, *device.nodes[:3], device.w, device.l, device.ng * FOLDED.get(name, 1),
                     device.nodes[3])

parts = {name: sum(row.count(name) for row in PAIR_ROWS) for name in ("XM1", "XM2")}
if set(parts.values()) != {PAIR_PARTS}:
    raise RuntimeError(f"the pair rows hold {parts} parts, {PAIR_PARTS} each expected")
for name in parts:
    model, drain, gate, source, w, l, fingers, bulk = MOS[name]
    if fingers % PAIR_PARTS:
        raise RuntimeError(f"{name} has {fingers} fingers, which do not split into {PAIR_PARTS} parts")
    MOS[name] = (model, drain, gate, source, w / PAIR_PARTS, l, fingers // PAIR_PARTS, bulk)
pair = MOS["XM1"]
PAIR_DUMMY = (pair[0], "vss", "vss", "vss", pair[4] / pair[6], pair[5], 1, "vss")


def mirrored(name):
    model, drain, gate, source, w, l, fingers, bulk = MOS[name]
    return (model, *(MIRROR_NETS.get(net, net) for net in (drain, gate, source)), w, l, fingers, bulk)


# the pair rows repeat each part across the axis, the strongarm rows mirror each device and its nets
for row, mirror in ((PAIR_ROWS[0], False), (PAIR_ROWS[1], False), (NMOS_ROW, True), (PMOS_ROW, True)):
    for left, right in zip(row, row[::-1]):
        if mirror and left in MOS and right in MOS:
            same = mirrored(left) == MOS[right]
        else:
            same = left == right
        if not same:
            raise RuntimeError(f"{left} and {right} face each other across the axis but are no mirror pair")

netlist.check()

# layers and routing grid

LAYERS = {"gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "metal2": (10, 0), "via1": (19, 0), "via2": (29, 0),
          "metal3": (30, 0), "nwell": (31, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0),
          "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0), "metal4_text": (50, 25)}
PITCH = 0.6          # metal3 tracks and metal4 spines
TRACK = 0.15         # half their width
SHARE = 0.8          # least distance between the pins of two nets on one track
MARGIN = 0.5         # between a row and its nearest track
GAP = 1.2            # between devices in a row
RESISTOR_GAP = 0.5
STUB_CLEAR = 0.65    # closer stubs from both sides of a channel order their tracks
STRIP = 0.8          # height of the substrate strip between the pair rows
WELL = 2.0           # nwell beyond the pmos row

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
LAYER = {name: ly.layer(*spec) for name, spec in LAYERS.items()}
top = ly.create_cell("sorva_comp")


def rect(cell, layer, x0, y0, x1, y1):
    cell.shapes(LAYER[layer]).insert(pya.DBox(x0, y0, x1, y1))


def square(cell, layer, x, y, half):
    rect(cell, layer, x - half, y - half, x + half, y + half)


def boxes(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(LAYER[layer])).merged()
    return sorted((p.bbox().to_dtype(ly.dbu) for p in region.each()), key=lambda b: (b.left, b.bottom))


variants = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = ly.create_cell(name, "SG13_dev", params)
    return variants[key]


def wrapper(kind, inner):
    # a cell around one kit cell, for the shapes drawn beside it
    cell = ly.create_cell(f"sorva_comp_{kind}{ly.cells()}")
    cell.insert(pya.DCellInstArray(inner.cell_index(), pya.DTrans()))
    return cell


def stack(cell, x, y, level):
    # vias from metal LEVEL+1 down to metal2, with pads between
    for index in range(level, 1, -1):
        square(cell, f"via{index}", x, y, 0.095)
        if index > 2:
            square(cell, f"metal{index}", x, y, 0.195)
    square(cell, "metal2", x, y, 0.195)


# devices: a cell, its extent and its pins (net, x, y, side, on metal2), all relative to its origin

class Device:
    def __init__(self, cell, pins, extent):
        self.cell, self.pins, self.extent = cell, pins, extent


mos_cells = {}


def mos(model, drain, gate, source, w, l, fingers, bulk):
    key = (model, w, l, fingers)
    if key not in mos_cells:
        inner = pcell(PCELLS[model], w=um(w), l=um(l), ng=fingers)
        cell = wrapper("mos", inner)
        strips = boxes(inner, "metal1")
        gates = boxes(inner, "gatpoly")
        middles = [(snap(strip.center().x), snap(strip.center().y)) for strip in strips]
        left, right, bottom = gates[0].left, gates[-1].right, gates[0].bottom
        x = snap((left + right) / 2)
        # one poly bar joins the fingers, contacted below the active area
        rect(cell, "gatpoly", min(left, x - 0.15), bottom - 0.52, max(right, x + 0.15), bottom)
        square(cell, "cont", x, bottom - 0.37, 0.08)
        square(cell, "metal1", x, bottom - 0.37, 0.195)
        for cx, cy in middles:
            rect(cell, "metal1", cx - 0.145, cy - 0.195, cx + 0.145, cy + 0.195)
        extent = inner.dbbox() + pya.DBox(left, bottom - 0.7, right, bottom)
        mos_cells[key] = (cell, middles, (x, bottom - 0.37), extent)
    cell, middles, (x, y), extent = mos_cells[key]
    nets = [source if index % 2 == 0 else drain for index in range(len(middles))]
    pins = [(net, cx, cy, "up", False) for net, (cx, cy) in zip(nets, middles)]
    pins.append((gate, x, y, "down", False))
    return Device(cell, pins, extent)


def tap(kind, net, height, width=1.0, pin=0.5, side="up"):
    cell = pcell(kind, w=um(width), l=um(height))
    return Device(cell, [(net, pin, snap(height / 2), side, False)], cell.dbbox())


head_heights = set()


def resistor(w, l, bottom, top_net):
    cell = pcell("rhigh", w=um(w), l=um(l))
    heads = sorted(boxes(cell, "metal1"), key=lambda b: b.bottom)
    head_heights.add(round(heads[0].height(), 3))
    pins = [(bottom, snap(heads[0].center().x), snap(heads[0].center().y), "down", False),
            (top_net, snap(heads[-1].center().x), snap(heads[-1].center().y), "up", False)]
    return Device(cell, pins, cell.dbbox())


def cap(side, top_net, bottom_net, offset):
    inner = pcell("cmim", w=um(side), l=um(side))
    cell = wrapper("cap", inner)
    middle = snap(side / 2)
    island = side + 1.22
    # the top plate leaves on topmetal1 for a metal5 island beyond the bottom plate
    rect(cell, "topmetal1", middle - 0.82, side - 2, middle + 0.82, island + 0.82)
    square(cell, "topvia1", middle, island, 0.21)
    square(cell, "metal5", middle, island, 0.31)
    stack(cell, middle, island, 4)
    stack(cell, middle + offset, side + 0.3, 4)
    pins = [(top_net, middle, island, "up", True), (bottom_net, middle + offset, side + 0.3, "up", True)]
    return Device(cell, pins, inner.dbbox() + pya.DBox(0, 0, side, island + 0.82))


# rows of devices, left to right; a turned-over row has its gates up

class Row:
    def __init__(self, turned=False):
        self.items = []          # device, transformation inside the row
        self.x = 0.0
        self.turned = turned
        self.y = 0.0

    def local(self, mirror):
        if self.turned:
            return pya.DTrans(pya.DTrans.R180 if mirror else pya.DTrans.M0)
        return pya.DTrans(pya.DTrans.M90 if mirror else pya.DTrans.R0)

    def add(self, device, gap=GAP, mirror=False):
        turn = self.local(mirror)
        extent = turn * device.extent
        x = snap(self.x + gap - extent.left if self.items else -extent.left)
        self.items.append((device, pya.DTrans(pya.DVector(x, 0)) * turn))
        self.x = x + extent.right
        return x

    def put(self, device, x, y, mirror=False):
        self.items.append((device, pya.DTrans(pya.DVector(x, y)) * self.local(mirror)))

    def shift(self, dx):
        self.items = [(device, pya.DTrans(pya.DVector(dx, 0)) * turn) for device, turn in self.items]
        self.x += dx

    def extents(self):
        return [turn * device.extent for device, turn in self.items]

    @property
    def bottom(self):
        return min(box.bottom for box in self.extents())

    @property
    def top(self):
        return max(box.top for box in self.extents())

    @property
    def left(self):
        return min(box.left for box in self.extents())

    @property
    def right(self):
        return max(box.right for box in self.extents())

    def place(self, y):
        self.y = snap(y - self.bottom)
        for device, turn in self.items:
            top.insert(pya.DCellInstArray(device.cell.cell_index(), pya.DTrans(pya.DVector(0, self.y)) * turn))

    def pins(self, side):
        result = []
        for device, turn in self.items:
            for net, px, py, pin_side, on_metal2 in device.pins:
                if self.turned:
                    pin_side = {"up": "down", "down": "up"}[pin_side]
                if pin_side == side:
                    point = turn * pya.DPoint(px, py)
                    result.append((net, snap(point.x), snap(point.y + self.y), on_metal2))
        return result


def symmetric(row, tokens, make, gap=GAP):
    # the second half mirrored, so that the row is symmetric about x = 0
    for index, token in enumerate(tokens):
        row.add(make(token), gap, mirror=index >= (len(tokens) + 1) // 2)
    row.shift(-(row.left + row.right) / 2)


def interleave(counts, group):
    # half of each load in groups, spread evenly
    half = {name: count // 2 // group for name, count in counts.items()}
    total = sum(half.values())
    placed = dict.fromkeys(counts, 0)
    sequence = []
    for index in range(total):
        name = max(half, key=lambda n: half[n] * (index + 1) / total - placed[n] if placed[n] < half[n] else -1)
        placed[name] += 1
        sequence += [name] * group
    return sequence


# resistor row: dummies, the loads' left halves, the foot, the loads' right halves mirrored, dummies

strings = {**LOADS, **FOOT}
half = interleave(LOAD_SEGMENTS, LOAD_GROUP)
sequence = ["dummy"] * RESISTOR_DUMMIES + half + [name for name in FOOT for _ in range(FOOT[name][2])]
sequence += half[::-1] + ["dummy"] * RESISTOR_DUMMIES
nodes = {name: [first] + [f"{name}_{index}" for index in range(1, count)] + [last]
         for name, (w, l, count, first, last) in strings.items()}
used = dict.fromkeys(strings, 0)
positions = {name: [] for name in strings}
resistor_row = Row()
for index, name in enumerate(sequence):
    mirror = index >= len(sequence) // 2
    if name == "dummy":
        w, l = next(iter(LOADS.values()))[:2]
        resistor_row.add(resistor(w, l, "vss", "vss"), RESISTOR_GAP, mirror)
        continue
    w, l = strings[name][:2]
    unit = used[name]
    used[name] += 1
    positions[name].append(index)
    upper, lower = nodes[name][unit], nodes[name][unit + 1]
    if unit % 2:
        upper, lower = lower, upper
    resistor_row.add(resistor(w, l, lower, upper), RESISTOR_GAP, mirror)
resistor_row.shift(-(resistor_row.left + resistor_row.right) / 2)
bridged = {nodes[name][unit + 1] for name, places in positions.items()
           for unit, (first, second) in enumerate(zip(places, places[1:])) if second - first == 1}


def routed(pins):
    return [pin for pin in pins if pin[0] not in bridged]

# capacitors over the resistor row, each pin between two resistors so that its stub clears theirs
edges = sorted((box.left, box.right) for box in resistor_row.extents())
between = [snap((left[1] + right[0]) / 2) for left, right in zip(edges, edges[1:])]
cap_row_top = min(box.top for box in resistor_row.extents()) - 1.0
for index, name in enumerate(CAP_NAMES):
    side, top_net, bottom_net = CAPS[name]
    middle = snap(side / 2)
    target = -(side / 2 + 1.5) if index == 0 else side / 2 + 1.5
    island = min(between, key=lambda x: abs(x - target))
    step = between.index(island) + (1 if index == 0 else -1)
    device = cap(side, top_net, bottom_net, abs(between[step] - island))
    y = snap(cap_row_top - device.extent.top)
    resistor_row.put(device, island - middle if index == 0 else island + middle, y, mirror=index == 1)


# transistor rows, with substrate and well ties where the list says

def mos_row(tokens, turned, extra=(), gap=GAP):
    row = Row(turned)
    kind = {MOS[token][0] for token in tokens if token in MOS}
    if len(kind) != 1:
        raise RuntimeError(f"a row holds {sorted(kind)}, one model expected")
    kind = kind.pop()
    tie, tie_net = ("ntap1", "vdd") if kind == "sg13_lv_pmos" else ("ptap1", "vss")
    height = max(MOS[token][4] / MOS[token][6] for token in tokens if token in MOS)

    def make(token):
        if token == "tap":
            return tap(tie, tie_net, height)
        device = PAIR_DUMMY if token == "dummy" else MOS[token]
        if device[-1] != tie_net:
            raise RuntimeError(f"{token} has its bulk on {device[-1]}, in a row tied to {tie_net}")
        return mos(*device)

    symmetric(row, tokens, make, gap)
    for token in extra:
        row.add(make(token))
    return row


pair_rows = [mos_row(PAIR_ROWS[0], turned=True, extra=PAIR_EXTRA, gap=PAIR_GAP),
             mos_row(PAIR_ROWS[1], turned=False, gap=PAIR_GAP)]
strip_width = snap(pair_rows[1].right - pair_rows[1].left + 2.0)
strip = tap("ptap1", "vss", STRIP, strip_width, strip_width - 0.5, "down")
pair_rows[1].put(strip, pair_rows[1].left, snap(pair_rows[1].bottom - 0.6 - STRIP))
nmos_row = mos_row(NMOS_ROW, turned=True)
pmos_row = mos_row(PMOS_ROW, turned=False)
bands = [pmos_row, nmos_row, resistor_row, *pair_rows]
MIRRORED = 3         # channels, from the bottom, routed on the left half and mirrored

# the centroids of the two input devices must meet
centroids = {}
for index, (row, tokens) in enumerate(zip(pair_rows, PAIR_ROWS)):
    for token, (device, turn) in zip(tokens, row.items):
        if token in parts:
            box = turn * device.extent
            centroids.setdefault(token, []).append((box.center().x, index))
spread = [abs(sum(a[axis] for a in centroids["XM1"]) - sum(b[axis] for b in centroids["XM2"])) for axis in (0, 1)]
if max(spread) > 1e-3:
    raise RuntimeError(f"the input devices' centroids are {spread} apart")

# channels below, between and above the rows: metal2 stubs from the pins to metal3 tracks, metal4 spines


def channel_pins(index):
    lower = routed(bands[index - 1].pins("up")) if index > 0 else []
    upper = routed(bands[index].pins("down")) if index < len(bands) else []
    return lower, upper


def mirror(net):
    return MIRROR_NETS.get(net, net)


count = {}
for index in range(len(bands) + 1):
    lower, upper = channel_pins(index)
    for net in {pin[0] for pin in lower + upper}:
        count[net] = count.get(net, 0) + 1
missing = set(PORTS) - set(count)
if missing:
    raise RuntimeError(f"ports without a pin: {sorted(missing)}")
global_nets = {net for net in count if count[net] > 1 or net in PORTS}

spines = {net: [0.0] for net in CENTRE_SPINES}
for index, net in enumerate(AXIS_SPINES, 1):
    spines.setdefault(net, []).append(snap(-index * PITCH))
    spines.setdefault(mirror(net), []).append(snap(index * PITCH))
# the edges are mirrored too, so that the mirrored channels reach the supply spines on both sides
right = snap(max(max(row.right, -row.left) for row in bands) + 2.0)
left = -right
sides = {"left": list(EDGE_SPINES), "right": list(EDGE_SPINES)}
for net in sorted(global_nets - set(spines) - set(EDGE_SPINES)):
    xs = [pin[1] for index in range(len(bands) + 1) for pin in sum(channel_pins(index), []) if pin[0] == net]
    sides["left" if sum(xs) / len(xs) < 0 else "right"].append(net)
for index, net in enumerate(sides["left"]):
    spines.setdefault(net, []).append(snap(left - index * PITCH))
for index, net in enumerate(sides["right"]):
    spines.setdefault(net, []).append(snap(right + index * PITCH))
for net in global_nets - set(spines):
    raise RuntimeError(f"{net} joins several channels but has no spine")
stray = set(spines) - global_nets
if stray:
    raise RuntimeError(f"spines for nets that need none: {sorted(stray)}")


def assign(lower, upper, attach):
    spans = {}
    for net, x, *_ in lower + upper:
        low, high = spans.get(net, (x, x))
        spans[net] = (min([low, x, *attach(net)]), max([high, x, *attach(net)]))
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
        if not ready:
            raise RuntimeError(f"cyclic stub order among {sorted(set(spans) - done)}")
        end = -1e9
        for net in ready:
            if spans[net][0] - end >= SHARE:
                tracks[net] = level
                end = spans[net][1]
        level += 1
    return tracks, level, spans


def mirrored_plan(lower, upper):
    # the left half and the axis, routed to the spines on the left, then mirrored
    pins = sorted((net, x) for net, x, *_ in lower + upper)
    if pins != sorted((mirror(net), snap(-x)) for net, x in pins):
        raise RuntimeError("a mirrored channel holds pins that are not mirror images")
    for net, x, *_ in lower:
        for other, other_x, *_ in upper:
            if net != other and abs(x - other_x) < STUB_CLEAR and x * other_x < 0:
                raise RuntimeError(f"stubs of {net} and {other} face each other across the axis")
    for net, x in pins:
        if 0 < abs(x) < 0.255:
            raise RuntimeError(f"a stub of {net} is too close to its mirror image")

    def attach(net):
        return [x for x in spines[net] if x <= 0] if net in spines else []

    def extend(net):
        # a net that is its own mirror image and has no spine meets its image on the axis
        return attach(net) or ([0.0] if mirror(net) == net else [])

    half = ([pin for pin in lower if pin[1] <= 0], [pin for pin in upper if pin[1] <= 0])
    levels, used, spans = assign(*half, extend)
    for net, (low, high) in spans.items():
        if net in global_nets and not attach(net):
            raise RuntimeError(f"{net} has pins left of the axis but no spine there")
        if mirror(net) != net and high > -SHARE / 2:
            raise RuntimeError(f"the track of {net} reaches its mirror image across the axis")
    segments = []
    for net, (low, high) in spans.items():
        segments.append((net, levels[net], low, high, attach(net)))
        segments.append((mirror(net), levels[net], -high, -low, [-x for x in attach(net)]))
    return lambda net, x: levels[net if x <= 0 else mirror(net)], used, segments


def generic_plan(lower, upper):
    attach = lambda net: spines.get(net, []) if net in global_nets else []
    levels, used, spans = assign(lower, upper, attach)
    segments = [(net, levels[net], low, high, attach(net)) for net, (low, high) in spans.items()]
    return lambda net, x: levels[net], used, segments


stubs = []      # net, y, x
segments = []   # net, y, left end, right end, spines reached
edge = 0.0
for index in range(len(bands) + 1):
    lower, upper = channel_pins(index)
    level, used, planned = (mirrored_plan if index < MIRRORED else generic_plan)(lower, upper)
    base = edge + MARGIN
    edge = base + (used - 1) * PITCH + MARGIN
    if index < len(bands):
        bands[index].place(edge)
        edge = bands[index].y + bands[index].top
        upper = routed(bands[index].pins("down"))
    for net, x, y, on_metal2 in lower + upper:
        y_track = base + level(net, x) * PITCH
        if not on_metal2:
            square(top, "via1", x, y, 0.095)
        low, high = sorted((y, y_track))
        rect(top, "metal2", x - 0.15, low - 0.15, x + 0.15, max(high + 0.15, low + 0.35))
        stubs.append((net, y_track, x))
    segments += [(net, base + level * PITCH, low, high, reached) for net, level, low, high, reached in planned]

# stubs of one net closer than a stub width apart are joined at their track, under one via where they crowd it
near = {}
for net, y, x in stubs:
    near.setdefault((net, y), set()).add(round(x, 3))
for (net, y), xs in near.items():
    xs = sorted(xs)
    for first, second in zip(xs, xs[1:]):
        if second - first < 0.8:
            rect(top, "metal2", first, y - 0.15, second, y + 0.15)
    last = None
    for x in xs:
        if last is None or x - last >= 0.41:
            square(top, "via2", x, y, 0.095)
            last = x

# bridges between neighbouring heads of one resistor
if len(head_heights) != 1:
    raise RuntimeError(f"resistor heads of {sorted(head_heights)} um, the bridges expect one height")
head = head_heights.pop() / 2
for net in sorted(bridged):
    heads = [pin for pin in resistor_row.pins("up") + resistor_row.pins("down") if pin[0] == net]
    if len(heads) != 2 or heads[0][2] != heads[1][2]:
        raise RuntimeError(f"{net} joins {len(heads)} heads, a bridge joins two side by side")
    (_, x0, y, _), (_, x1, _, _) = heads
    rect(top, "metal1", min(x0, x1), y - head, max(x0, x1), y + head)

# tracks, spines, bars and port labels

reach = {}
for net, y, low, high, reached in segments:
    low, high = min([low, *reached]) - 0.2, max([high, *reached]) + 0.2
    # a track of one point is stretched to the least metal3 area
    if high - low < 0.6:
        low, high = (low + high) / 2 - 0.3, (low + high) / 2 + 0.3
    rect(top, "metal3", low, y - TRACK, high, y + TRACK)
    for x in reached:
        reach.setdefault((net, x), set()).add(y)
for (net, x), ys in reach.items():
    for y in ys:
        square(top, "via3", x, y, 0.095)
bars = [net for net in BARS if min(spines[net]) < 0 < max(spines[net])]
if sorted(bars) != sorted(net for net in spines if min(spines[net]) < 0 < max(spines[net]) and net not in EDGE_SPINES):
    raise RuntimeError("every net with a spine on both sides of the axis needs a bar")
middle = nmos_row.y + (nmos_row.bottom + nmos_row.top) / 2
for index, net in enumerate(bars):
    y = snap(middle + (index - (len(bars) - 1) / 2) * PITCH)
    rect(top, "metal5", min(spines[net]) - 0.15, y - TRACK, max(spines[net]) + 0.15, y + TRACK)
    for x in spines[net]:
        square(top, "via4", x, y, 0.095)
        reach.setdefault((net, x), set()).add(y)
for net in sorted(spines):
    for x in spines[net]:
        ys = reach.get((net, x))
        if not ys:
            raise RuntimeError(f"the spine of {net} at x {x:.2f} joins nothing")
        rect(top, "metal4", x - 0.15, min(ys) - 0.15, x + 0.15, max(max(ys) + 0.15, min(ys) + 0.45))
    if net in PORTS:
        x = spines[net][0]
        top.shapes(LAYER["metal4_text"]).insert(pya.DText(net, x, max(reach[(net, x)])))

# one well over the pmos row, wide enough that the ntaps' buried layer stays inside the generated one
wells = pya.DBox()
for box in pmos_row.extents():
    wells += box.moved(pya.DVector(0, pmos_row.y))
rect(top, "nwell", wells.left - WELL, wells.bottom - WELL, wells.right + WELL, wells.top + WELL)

out = Path(sys.argv[-1] if len(sys.argv) > 1 and sys.argv[-1].endswith(".gds") else "build/gds/sorva_comp.gds")
out.parent.mkdir(parents=True, exist_ok=True)
ly.write(str(out))
box = top.dbbox()
print(f"wrote {out}, {box.width():.1f} x {box.height():.1f} um, {box.area():.0f} um2", file=sys.stderr)
