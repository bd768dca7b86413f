# Latch-up and wide-metal space checks

# Layer numbers are those of the kit's KLayout deck
# (libs.tech/klayout/tech/drc/rule_decks/layers_def.drc), limits those of its
# sg13g2_tech_default.json.

import argparse
import math
import sys

import klayout.db as db
import numpy as np

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM2": (134, 0)}

LATCHUP_DISTANCE = 20.0

# rule, layer, width above, parallel run above, least space (um)
WIDE_SPACE = [
    ("M1.e", "M1", 0.3, 1.0, 0.22),
    ("M1.f", "M1", 10.0, 10.0, 0.6),
    ("M2.e", "M2", 0.39, 1.0, 0.24),
    ("M2.f", "M2", 10.0, 10.0, 0.6),
    ("M3.e", "M3", 0.39, 1.0, 0.24),
    ("M3.f", "M3", 10.0, 10.0, 0.6),
    ("M4.e", "M4", 0.39, 1.0, 0.24),
    ("M4.f", "M4", 10.0, 10.0, 0.6),
    ("M5.e", "M5", 0.39, 1.0, 0.24),
    ("M5.f", "M5", 10.0, 10.0, 0.6),
    ("TM2.bR", "TM2", 5.0, 50.0, 5.0),
]

# Spaces up to this many times the limit are measured, so a passing layout still
# reports its smallest space beside a wide line.
SEARCH = 3.0

SAMPLE_STEP = 0.1


class RuleError(Exception):
    pass


def load(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable GDS ({error})") from error
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells, name one with --cell")
        cell = tops[0]
    return layout, cell


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def sample_points(polygon, dbu, step):
    # Corners first: the farthest point of a convex area from a convex tie is a corner
    points = [(point.x * dbu, point.y * dbu) for point in polygon.each_point_hull()]
    box = polygon.bbox()
    count_x = max(1, math.ceil(box.width() * dbu / step))
    count_y = max(1, math.ceil(box.height() * dbu / step))
    for x in np.linspace(box.left, box.right, count_x + 1):
        for y in np.linspace(box.bottom, box.top, count_y + 1):
            if polygon.inside(db.Point(round(x), round(y))):
                points.append((x * dbu, y * dbu))
    return np.array(points)


def distance_to_edges(points, edges):
    # Shortest distance from each point to any segment
    start = edges[:, 0:2]
    direction = edges[:, 2:4] - start
    length = np.maximum((direction ** 2).sum(axis=1), 1e-18)
    best = np.full(len(points), np.inf)
    for chunk in range(0, len(points), 2048):
        block = points[chunk:chunk + 2048, None, :]
        t = np.clip(((block - start) * direction).sum(axis=2) / length, 0.0, 1.0)
        nearest = start + t[..., None] * direction
        best[chunk:chunk + 2048] = np.sqrt(((block - nearest) ** 2).sum(axis=2)).min(axis=1)
    return best


def latchup(layout, cell, step=SAMPLE_STEP):
    dbu = layout.dbu
    activ = flat(layout, cell, ACTIV)
    nwell = flat(layout, cell, NWELL)
    pactiv = activ & flat(layout, cell, PSD)
    nactiv = activ - flat(layout, cell, PSD) - flat(layout, cell, NSD_BLOCK)

    # A tie is P+ Activ outside every n-well that holds a contact
    ties = (pactiv - nwell).interacting(flat(layout, cell, CONT))
    n_plus = (nactiv - nwell).merged()
    if n_plus.is_empty():
        return 0, None, n_plus.count()
    if ties.is_empty():
        return n_plus.count(), math.inf, n_plus.count()
    edges = np.array([[edge.p1.x * dbu, edge.p1.y * dbu, edge.p2.x * dbu, edge.p2.y * dbu]
                      for edge in ties.edges()])
    violations = 0
    worst = 0.0
    for polygon in n_plus.each():
        farthest = distance_to_edges(sample_points(polygon, dbu, step), edges).max()
        worst = max(worst, farthest)
        if farthest > LATCHUP_DISTANCE:
            violations += 1
    return violations, worst, n_plus.count()


def wide_space(layout, cell, layer, width, run, space):
    dbu = layout.dbu
    metal = flat(layout, cell, METALS[layer]).merged()
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return 0, None
    projection = round((run + 0.001) / dbu)
    pairs = metal.separation_check(wide, round(SEARCH * space / dbu), min_projection=projection)
    distances = [pair.distance() * dbu for pair in pairs.each()]
    violations = sum(1 for distance in distances if distance < space - 1e-9)
    return violations, (min(distances) if distances else None)


def check(path, cell_name=None):
    layout, cell = load(path, cell_name)
    print(f"layout_rules: {path}, top cell {cell.name}", flush=True)
    failed = 0

    violations, worst, areas = latchup(layout, cell)
    if worst is None:
        text = "no N+ Activ outside an n-well"
    elif math.isinf(worst):
        text = f"{areas} N+ areas and no substrate tie"
    else:
        text = f"farthest N+ point {worst:.3f} um from a tie over {areas} N+ areas"
    print(f"LU.b    {violations} violations, {text} (limit {LATCHUP_DISTANCE:g} um)", flush=True)
    failed += violations

    for rule, layer, width, run, space in WIDE_SPACE:
        violations, smallest = wide_space(layout, cell, layer, width, run, space)
        if smallest is None:
            text = f"no space under {SEARCH * space:g} um beside a line wider than {width:g} um"
        else:
            text = f"smallest space {smallest:.3f} um beside a line wider than {width:g} um"
        print(f"{rule:7} {violations} violations, {text} (limit {space:g} um)", flush=True)
        failed += violations
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal space checks on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    args = parser.parse_args(argv)
    try:
        failed = check(args.gds, args.cell)
    except RuleError as error:
        print(f"layout_rules: error: {error}", file=sys.stderr)
        return 2
    print(f"layout_rules: {failed} violations", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
