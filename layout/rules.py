"""Measures two IHP SG13G2 rules on a GDS, independently of the kit's deck.

lu_b_max_um is the largest distance from any point of an N+ area in the substrate to the nearest
substrate tie (LU.b allows 20 um). wide_space_violations counts spaces beside wide lines that are
narrower than the wide-line rules allow (M1.e, Mn.e, M1.f, Mn.f, TM2.bR).
"""

import argparse
import re
import sys

import klayout.db as db
import numpy as np

ACTIV, CONT, NSD, PSD, NWELL = (1, 0), (6, 0), (7, 0), (14, 0), (31, 0)
METALS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0),
          "topmetal2": (134, 0)}

# layer, wider than (um), parallel run above (um), least space (um)
WIDE_RULES = [("metal1", 0.3, 1.0, 0.22)]
WIDE_RULES += [(f"metal{level}", 0.39, 1.0, 0.24) for level in range(2, 6)]
WIDE_RULES += [(f"metal{level}", 10.0, 10.0, 0.6) for level in range(1, 6)]
WIDE_RULES += [("topmetal2", 5.0, 50.0, 5.0)]

STEP = 0.1          # um between sample points inside N+ areas


def load(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise SystemExit(f"rules.py: cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"rules.py: {path} has {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def sample_points(area, dbu):
    # corners and a grid over every trapezoid of the area, in um
    points = []
    for polygon in area.each():
        for piece in polygon.decompose_trapezoids():
            box = piece.bbox()
            xs = np.arange(box.left, box.right, STEP / dbu)
            ys = np.arange(box.bottom, box.top, STEP / dbu)
            grid = np.array(np.meshgrid(np.append(xs, box.right), np.append(ys, box.top))).reshape(2, -1).T
            inside = [piece.inside(db.Point(int(x), int(y))) for x, y in grid] if not piece.is_box() else None
            points.append(grid if inside is None else grid[np.array(inside, dtype=bool)])
        points.append(np.array([[p.x, p.y] for p in polygon.each_point_hull()], dtype=float))
    return np.concatenate(points) * dbu


def distance_to(points, targets, dbu):
    starts, ends = [], []
    for polygon in targets.each():
        for edge in polygon.each_edge():
            starts.append((edge.p1.x, edge.p1.y))
            ends.append((edge.p2.x, edge.p2.y))
    starts, ends = np.array(starts) * dbu, np.array(ends) * dbu
    direction = ends - starts
    length = np.maximum((direction ** 2).sum(axis=1), 1e-12)
    nearest = np.empty(len(points))
    for first in range(0, len(points), 2000):
        chunk = points[first:first + 2000, None, :]
        along = np.clip(((chunk - starts) * direction).sum(axis=2) / length, 0.0, 1.0)
        foot = starts + along[..., None] * direction
        nearest[first:first + 2000] = np.sqrt(((chunk - foot) ** 2).sum(axis=2)).min(axis=1)
    return nearest


def latch_up(layout, cell):
    dbu = layout.dbu
    activ, nwell = region(layout, cell, ACTIV), region(layout, cell, NWELL)
    nsd, psd = region(layout, cell, NSD), region(layout, cell, PSD)
    if activ.is_empty():
        raise SystemExit("rules.py: the layout has no active area")
    n_plus = (activ & nsd) + (activ - psd)
    n_plus = n_plus.merged() - nwell
    ties = (((activ & psd) - nsd) - nwell).interacting(region(layout, cell, CONT))
    if n_plus.is_empty():
        return 0.0
    if ties.is_empty():
        raise SystemExit("rules.py: N+ areas in the substrate but no substrate tie")
    points = sample_points(n_plus, dbu)
    return float(distance_to(points, ties, dbu).max())


def wide_spacing(layout, cell):
    dbu = layout.dbu
    violations = 0
    for name, width, run, space in WIDE_RULES:
        metal = region(layout, cell, METALS[name])
        if metal.is_empty():
            continue
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        pairs = metal.separation_check(wide, round(space / dbu), False, db.Metrics.Projection, None,
                                       round(run / dbu) + 1, None)
        violations += pairs.count()
    return violations


def same_circuit(path, cell):
    """The GDS must hold the cell that the simulated netlist defines."""
    try:
        text = open(path).read()
    except OSError as error:
        raise SystemExit(f"rules.py: cannot read {path}: {error}")
    if not re.search(rf"(?im)^\.subckt\s+{re.escape(cell.name)}\s", text):
        raise SystemExit(f"rules.py: {path} defines no subcircuit {cell.name}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--netlist", help="netlist of the same cell, which must define the GDS's top cell")
    args = parser.parse_args()
    layout, cell = load(args.gds)
    if args.netlist:
        same_circuit(args.netlist, cell)
    print(f"lu_b_max_um = {latch_up(layout, cell):.3f}")
    print(f"wide_space_violations = {wide_spacing(layout, cell)}")


if __name__ == "__main__":
    sys.exit(main())
