# Poly resistor layers for Magic's GDS

# Magic writes the kit's rppd and rhigh without EXTBlock, and rhigh without nSD.
# Each resistor cell that Magic's generator made (named rppd_* or rhigh_*) gets
# both layers over its poly, grown as the kit's PCells grow them.

import argparse
import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
SALBLOCK = (28, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

# Rhi.c and Rppd.b, in um
IMPLANT_OVER_POLY = 0.18


class LayerError(Exception):
    pass


def resistor_kind(name):
    for kind in ("rhigh", "rppd"):
        if name.lower().startswith(kind + "_") or name.lower() == kind:
            return kind
    return None


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.shapes(index))


# Add only what the layer lacks, so that a second run changes nothing.
def add(layout, cell, layer, shapes):
    index = layout.find_layer(*layer)
    if index is None:
        index = layout.layer(*layer)
    missing = shapes - db.Region(cell.shapes(index))
    cell.shapes(index).insert(missing)


def fix_cell(layout, cell, kind):
    bodies = region(layout, cell, POLYRES)
    if bodies.is_empty():
        raise LayerError(f"{cell.name}: a {kind} cell with no PolyRes (128/0) body")
    poly = region(layout, cell, POLY).interacting(bodies)
    resistor = (bodies + poly).merged()
    grow = int(round(IMPLANT_OVER_POLY / layout.dbu))
    implant = resistor.sized(grow)
    salblock = region(layout, cell, SALBLOCK).interacting(bodies)
    add(layout, cell, EXTBLOCK, (implant + salblock).merged())
    added = "EXTBlock"
    if kind == "rhigh":
        add(layout, cell, NSD, implant.merged())
        added += " and nSD"
    return bodies.count(), added


def fix(path, out):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayerError(f"{path}: unreadable GDS ({error})") from error
    if layout.top_cells() == []:
        raise LayerError(f"{path}: no cells")
    fixed = 0
    for cell in layout.each_cell():
        kind = resistor_kind(cell.name)
        if kind is None:
            continue
        bodies, added = fix_cell(layout, cell, kind)
        print(f"gds_layers: {cell.name}: {bodies} {kind} bodies, {added} added", flush=True)
        fixed += 1
    layout.write(out)
    print(f"gds_layers: {path}: {fixed} resistor cells fixed, written to {out}", flush=True)
    return fixed


def main(argv=None):
    parser = argparse.ArgumentParser(description="add EXTBlock and nSD to Magic's poly resistors")
    parser.add_argument("gds")
    parser.add_argument("--out", help="output GDS (default: rewrite the input)")
    args = parser.parse_args(argv)
    try:
        fix(args.gds, args.out or args.gds)
    except LayerError as error:
        print(f"gds_layers: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
