# Isolated well against its isolbox model

# The extraction leaves out the junctions of M1's isolated p-well, so the macro netlist and the
# core bench carry the kit's isolbox model, sized by hand. This compares those sizes with the
# drawn nBuLay and checks the n-well ring is as wide as the model assumes.

import argparse
import re
import sys

import klayout.db as db

NBULAY = (32, 0)
NWELL = (31, 0)

# The kit's isolbox takes its isolated p-well as (w - 2.1 um) by (l - 2.1 um)
MODEL_RING = 1.05
TOLERANCE = 0.005

ISOLBOX = re.compile(r"^\s*x\S*\s.*\bisolbox\b(.*)$", re.I)
SIZE = re.compile(r"\b([wl])\s*=\s*(\S+)", re.I)


class WellError(Exception):
    pass


def drawn_box(path):
    """Width, height and ring width in um of the single nBuLay box of a GDS's top cell."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise WellError(f"{path}: unreadable GDS ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise WellError(f"{path}: {len(tops)} top cells")
    top = tops[0]

    def flat(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    buried = flat(NBULAY)
    if buried.count() != 1 or not buried.is_box():
        raise WellError(f"{path}: nBuLay is {buried.count()} shapes, not one box")
    box = buried.bbox()
    hole = (buried - flat(NWELL)).merged()
    if hole.count() != 1 or not hole.is_box():
        raise WellError(f"{path}: the n-well over nBuLay leaves {hole.count()} holes, not one box")
    inner = hole.bbox()
    dbu = layout.dbu
    rings = [inner.left - box.left, box.right - inner.right, inner.bottom - box.bottom, box.top - inner.top]
    if max(rings) - min(rings) > 1:
        raise WellError(f"{path}: the n-well ring is {min(rings) * dbu:.3f} to {max(rings) * dbu:.3f} um wide")
    return box.width() * dbu, box.height() * dbu, rings[0] * dbu


def microns(text):
    match = re.fullmatch(r"([0-9.]+(?:e-?\d+)?)(u|um)?", text.strip().lower())
    if not match:
        raise WellError(f"unreadable size '{text}'")
    value = float(match.group(1))
    return value if match.group(2) else value * 1e6


def modelled_boxes(path):
    """(w, l) in um of every isolbox instance in a netlist."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise WellError(f"{path}: {error.strerror}") from error
    boxes = []
    for line in lines:
        match = ISOLBOX.match(line.split(";")[0])
        if not match:
            continue
        sizes = {key.lower(): microns(value) for key, value in SIZE.findall(match.group(1))}
        if set(sizes) != {"w", "l"}:
            raise WellError(f"{path}: isolbox without w and l: {line.strip()}")
        boxes.append((sizes["w"], sizes["l"]))
    if not boxes:
        raise WellError(f"{path}: no isolbox instance")
    return boxes


def check(gds, netlists):
    width, height, ring = drawn_box(gds)
    print(f"well_box: {gds}: nBuLay {width:.3f} by {height:.3f} um, n-well ring {ring:.3f} um", flush=True)
    failed = 0
    if abs(ring - MODEL_RING) > TOLERANCE:
        print(f"well_box: the ring is {ring:.3f} um, the model assumes {MODEL_RING} um", flush=True)
        failed += 1
    for path in netlists:
        for w, l in modelled_boxes(path):
            same = abs(w - width) <= TOLERANCE and abs(l - height) <= TOLERANCE
            print(f"well_box: {path}: isolbox w {w:.3f} l {l:.3f} um, {'matches' if same else 'differs'}", flush=True)
            failed += not same
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="isolbox sizes in netlists against the drawn nBuLay")
    parser.add_argument("gds")
    parser.add_argument("netlists", nargs="+")
    args = parser.parse_args(argv)
    try:
        failed = check(args.gds, args.netlists)
    except WellError as error:
        print(f"well_box: error: {error}", file=sys.stderr)
        return 2
    print(f"well_box: {failed} differences", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
