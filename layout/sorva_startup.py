import math
import os
import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))
from netlist import Netlist

ROOT = Path(__file__).resolve().parent.parent

# placement, by the schematic's device names

# the lower row holds the nmos devices, the reference resistor and the mim cap, then the detector block
NMOS_ROW = ["XMRN", "XMN1N", "XMN2N", "XMS1N", "XMS2N", "XMPU", "XMCS"]
RESISTOR = "XRREF"
CAP = "XCDET"
PMOS_ROW = ["XMREF", "XMHY", "XMRS", "XMRP", "XMN1P", "XMN2P", "XMS1P", "XMS2P", "XMKP"]
DETECTOR_LINES = 2

# sizes and nets from the schematic

netlist = Netlist(ROOT / "netlist/sorva_startup.spice", "sorva_startup")
PORTS = netlist.ports


def um(value):
    return f"{round(value, 3):g}u"


def expect(device, *models):
    if device.model not in models:
        raise RuntimeError(f"{device.name} is a {device.model}, drawn here only as {' or '.join(models)}")
    return device


# model, drain, gate, source, w, l, fingers, bulk
MOS = {}
for name in NMOS_ROW + PMOS_ROW:
    device = expect(netlist.device(name), "sg13_lv_nmos", "sg13_lv_pmos")
    MOS[name] = (device.model, *device.nodes[:3], device.w, device.l, device.ng, device.nodes[3])

device = expect(netlist.device(RESISTOR), "rhigh")
REFERENCE = (device.w, device.l, *device.nodes[:2])

device = expect(netlist.device(CAP), "cap_cmim")
if device.w != device.l:
    raise RuntimeError(f"{CAP} is drawn square")
MIM = (um(device.w), *device.nodes[:2])

# collector, base; every emitter and substrate on vss
DETECTORS = []
for name, device in netlist.devices.items():
    if device.model == "npn13G2":
        netlist.device(name)
        if device.nodes[2:] != ("vss", "vss") or device.params.get("Nx") != "1":
            raise RuntimeError(f"{name} is drawn as a one-emitter npn13G2 with its emitter on vss")
        DETECTORS.append(device.nodes[:2])

netlist.check()

# layers and routing grid

PDK = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
LAYERS = {"gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "metal2": (10, 0), "via1": (19, 0),
          "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0), "via3": (49, 0), "metal4": (50, 0),
          "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
          "metal4_text": (50, 25)}
PITCH = 0.8          # metal3 tracks
MARGIN = 0.8         # between a row and its nearest track
GAP = 1.2            # between devices in a row
STUB_CLEAR = 0.65    # closer stubs from both sides of a channel order their tracks
TAP_SPACING = 15.0   # largest run of devices between ties
NPN_PITCH = (6.7, 7.11)
INNER_TRACKS = (1.9, 2.7, 3.5)   # above each detector's origin

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
LAYER = {name: ly.layer(*spec) for name, spec in LAYERS.items()}
top = ly.create_cell("sorva_startup")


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


def resistor(w, l, bottom, top_net):
    cell = pcell("rhigh", w=w, l=l)
    heads = sorted(boxes(cell, "metal1"), key=lambda b: b.bottom)
    pins = [(bottom, heads[0].center().x, heads[0].center().y, "down", False),
            (top_net, heads[-1].center().x, heads[-1].center().y, "up", False)]
    return Device(cell, pins, cell.dbbox())


def mos(model, drain, gate, source, w, l, fingers, bulk):
    cell = pcell("pmos" if model == "sg13_lv_pmos" else "nmos", w=um(w), l=um(l), ng=fingers)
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


def tap(kind, height=1.0):
    # ntap1 stays 1 um wide for NBL.a
    cell = pcell(kind, w="1u", l=um(max(1.0, height)))
    net = "vdd" if kind == "ntap1" else "vss"
    return Device(cell, [(net, 0.5, max(1.0, height) - 0.5, "up", False)], cell.dbbox())


def cap(side, top_net, bottom_net):
    cell = pcell("cmim", w=side, l=side)
    size = float(side[:-1])
    middle = snap(size / 2)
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


def npn(collector, base):
    def draw(dx, dy):
        # base bar carried right, clear of the emitter's metal2, for its stub
        rect("metal1", dx + 0.9, dy - 1.26, dx + 1.6, dy - 1.02)
        # the cell's substrate ring is not contacted; its lower side is tied to the emitter's vss
        rect("metal1", dx - 2.9, dy - 3.01, dx + 2.9, dy - 2.75)
        for x in (-2.2, -1.3, 0.4, 1.3, 2.2):
            square("cont", dx + x, dy - 2.88, 0.08)
        square("via1", dx - 0.5, dy - 2.88, 0.095)
        rect("metal2", dx - 0.65, dy - 3.03, dx - 0.35, dy - 0.6)
    pins = [("vss", -0.5, 0.45, "in", True), (collector, 0.5, 1.14, "in", False), (base, 1.4, -1.14, "in", False)]
    return Device(npn_cell, pins, npn_cell.dbbox(), draw)


# rows of devices, placed left to right

class Row:
    def __init__(self):
        self.items = []          # (device, x, y)
        self.x = 0.0

    def add(self, device, gap=GAP, x=None, y=0.0):
        if x is None:
            x = self.x + gap - device.extent.left if self.items else -device.extent.left
        x = snap(x)
        self.items.append((device, x, y))
        if not y:
            self.x = x + device.extent.right
        return x

    @property
    def bottom(self):
        return min(device.extent.bottom + dy for device, _, dy in self.items)

    @property
    def top(self):
        return self.y + max(device.extent.top + dy for device, _, dy in self.items)

    def place(self, y):
        self.y = snap(y - self.bottom)
        for device, x, dy in self.items:
            top.insert(pya.DCellInstArray(device.cell.cell_index(), pya.DTrans(pya.DVector(x, self.y + dy))))
            if device.draw:
                device.draw(x, self.y + dy)

    def pins(self, side):
        return [(net, x + px, dy + py, on_metal2) for device, x, dy in self.items
                for net, px, py, pin_side, on_metal2 in device.pins if pin_side == side]


def mos_row(row, names, kind, tie):
    # ties every few um and above long devices, each as tall as the device beside it
    devices = [mos(*MOS[name]) for name in names]
    heights = [device.cell.dbbox().height() for device in devices]
    row.add(tap(tie, heights[0]))
    since_tap = 0.0
    for index, (name, device) in enumerate(zip(names, devices)):
        if MOS[name][0] != kind or MOS[name][7] != ("vdd" if kind == "sg13_lv_pmos" else "vss"):
            raise RuntimeError(f"{name} is a {MOS[name][0]} with its bulk on {MOS[name][7]}, in the {kind} row")
        if index and (since_tap + device.extent.width() > TAP_SPACING or abs(heights[index] - heights[index - 1]) > 1):
            row.add(tap(tie, max(heights[index], heights[index - 1])))
            since_tap = 0.0
        x = row.add(device)
        since_tap += device.extent.width() + GAP
        parts = int(device.extent.width() // TAP_SPACING) + 1
        for along in range(1, parts):
            row.add(tap(tie), x=snap(x + device.extent.left + along * device.extent.width() / parts - 0.5),
                    y=device.extent.top + 1.2)
    row.add(tap(tie, heights[-1]))


lower_row = Row()
mos_row(lower_row, NMOS_ROW, "sg13_lv_nmos", "ptap1")

# reference resistor in equal series segments no taller than the row, heads alternating between the channels
w, l, first, last = REFERENCE
probe = ly.create_cell("rhigh", "SG13_dev", {"w": um(w), "l": um(l)})
head = probe.dbbox().top - l
ly.delete_cell(probe.cell_index())
row_top = max(device.extent.top + dy for device, _, dy in lower_row.items)
segments = math.ceil(l / (row_top - head))
nodes = [first] + [f"{RESISTOR}_{index}" for index in range(1, segments)] + [last]
for index in range(segments):
    upper, lower = nodes[index], nodes[index + 1]
    if index % 2:
        upper, lower = lower, upper
    lower_row.add(resistor(um(w), um(snap(l / segments)), lower, upper), 2.0 if index == 0 else 0.5)

mim = cap(*MIM)
mim_x = lower_row.add(mim, 3.0)

# detector block beside the cap, two lines with their tracks inside
columns = math.ceil(len(DETECTORS) / DETECTOR_LINES)
block_left = lower_row.x + 3.0 - npn_cell.dbbox().left
detector_lines = []
for line in range(DETECTOR_LINES):
    row = Row()
    for column, (collector, base) in enumerate(DETECTORS[line * columns:(line + 1) * columns]):
        row.add(npn(collector, base), x=block_left + column * NPN_PITCH[0])
    detector_lines.append(row)

upper_row = Row()
mos_row(upper_row, PMOS_ROW, "sg13_lv_pmos", "ntap1")

# channels below, between and above the rows: metal2 stubs from the pins to metal3 tracks, joined by metal4 spines

INFINITY = 1e9


def assign(lower, upper, spines):
    spans = {}
    for net, x, *_ in lower + upper:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net in spans:
        if net in spines:
            spans[net] = (min(spans[net][0], spines[net]), max(spans[net][1], spines[net]))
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


track_vias = {}


def stub(x, y_pin, y_track, on_metal2):
    if not on_metal2:
        square("via1", x, y_pin, 0.095)
    # a stub from the other side of the channel may meet this one at its track; one via serves both
    xs = track_vias.setdefault(round(y_track, 3), [])
    if all(abs(x - other) >= 0.41 for other in xs):
        square("via2", x, y_track, 0.095)
        xs.append(x)
    low, high = sorted((y_pin, y_track))
    rect("metal2", x - 0.15, low - 0.15, x + 0.15, max(high + 0.15, low + 0.35))


bands = [lower_row, upper_row]
count = {}
for index in range(len(bands) + 1):
    pins = (bands[index - 1].pins("up") if index else []) + (bands[index].pins("down") if index < len(bands) else [])
    for net in {pin[0] for pin in pins}:
        count[net] = count.get(net, 0) + 1
for row in detector_lines:
    for net in {pin[0] for pin in row.pins("in")}:
        count[net] = count.get(net, 0) + 1
global_nets = {net for net in count if count[net] > 1 or net in PORTS}
missing = set(PORTS) - set(count)
if missing:
    raise RuntimeError(f"ports without a pin: {sorted(missing)}")

# each global net gets a spine near the middle of its pins, clear of the other spines and of the cap's
# metal4; the detector nets keep theirs over the block, so that the inner tracks stay inside it
pin_xs = {}
for row in bands + detector_lines:
    for net, x, *_ in row.pins("up") + row.pins("down") + row.pins("in"):
        pin_xs.setdefault(net, []).append(x)
cap_box = mim.extent.moved(pya.DVector(mim_x, 0))
block = (block_left + npn_cell.dbbox().left, max(row.x for row in detector_lines))
inner_nets = {pin[0] for row in detector_lines for pin in row.pins("in")}
spine = {}
for net in sorted(global_nets, key=lambda n: (n not in inner_nets, -len(pin_xs[n]), n)):
    low, high = block if net in inner_nets else (0.0, max(row.x for row in bands + detector_lines))
    xs = sorted(pin_xs[net])
    target = min(max(xs[len(xs) // 2], low), high)
    for step in range(2000):
        x = snap(target + (step + 1) // 2 * 0.4 * (-1) ** step)
        clear = all(abs(x - other) >= PITCH for other in spine.values())
        if low <= x <= high and clear and not cap_box.left - 0.8 < x < cap_box.right + 0.8:
            spine[net] = x
            break
    else:
        raise RuntimeError(f"no place for the spine of {net}")


def absolute(row, side):
    return [(net, x, row.y + y, on_metal2) for net, x, y, on_metal2 in row.pins(side)]


tracks = []     # net, y, x
y = 0.0
for index in range(len(bands) + 1):
    below = bands[index - 1] if index else None
    above = bands[index] if index < len(bands) else None
    lower = absolute(below, "up") if below else []
    levels, used = assign(lower, above.pins("down") if above else [], spine)
    base = y + MARGIN
    y = base + max(used - 1, 0) * PITCH + MARGIN
    if above:
        above.place(y)
        bottom, y = y, above.top
        if above is lower_row:
            for line, row in enumerate(detector_lines):
                row.place(bottom + line * NPN_PITCH[1])
                pins = absolute(row, "in")
                inner, inner_used = assign(pins, [], spine)
                if inner_used > len(INNER_TRACKS):
                    raise RuntimeError("detector line needs more tracks than fit")
                for net, x, pin_y, on_metal2 in pins:
                    y_track = row.y + INNER_TRACKS[inner[net]]
                    stub(x, pin_y, y_track, on_metal2)
                    tracks.append((net, y_track, x))
                y = max(y, row.top)
    for net, x, pin_y, on_metal2 in lower + (absolute(above, "down") if above else []):
        y_track = base + levels[net] * PITCH
        stub(x, pin_y, y_track, on_metal2)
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

spans = {}
for net, y, x in tracks:
    spans.setdefault((net, y), []).append(x)
for (net, y), xs in spans.items():
    if net in spine:
        xs.append(spine[net])
        square("via3", spine[net], y, 0.095)
    rect("metal3", min(xs) - 0.2, y - 0.19, max(xs) + 0.2, y + 0.19)
for net, x in spine.items():
    ys = [y for (other, y) in spans if other == net]
    rect("metal4", x - 0.15, min(ys) - 0.15, x + 0.15, max(max(ys) + 0.15, min(ys) + 0.45))
    if net in PORTS:
        top.shapes(LAYER["metal4_text"]).insert(pya.DText(net, x, max(ys)))

# one well over the pmos row, wide enough that the ntaps' buried layer stays inside the generated one
wells = [device.extent.moved(pya.DVector(x, upper_row.y + dy)) for device, x, dy in upper_row.items]
rect("nwell", min(b.left for b in wells) - 2, min(b.bottom for b in wells) - 1,
     max(b.right for b in wells) + 2, max(b.top for b in wells) + 2)

out = Path(sys.argv[-1] if len(sys.argv) > 1 and sys.argv[-1].endswith(".gds") else "build/gds/sorva_startup.gds")
out.parent.mkdir(parents=True, exist_ok=True)
ly.write(str(out))
box = top.dbbox()
print(f"wrote {out}, {box.width():.1f} x {box.height():.1f} um", file=sys.stderr)
