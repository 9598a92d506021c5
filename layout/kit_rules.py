"""LU.b and the wide-metal spacing rules of SG13G2, measured on a GDS with klayout.db."""
import argparse
import math
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# (layer, wider than, parallel run above, least space), all in um
WIDE_RULES = [
    ("Metal1", 0.3, 1.0, 0.22),
    ("Metal1", 10.0, 10.0, 0.6),
] + [
    (name, width, run, space)
    for name in ("Metal2", "Metal3", "Metal4", "Metal5")
    for width, run, space in ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))
] + [
    ("TopMetal2", 5.0, 50.0, 5.0),
]

LATCHUP_UM = 20.0


def load(path, cell_name=None):
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ValueError(f"{path}: unreadable: {error}") from error
    if cell_name:
        if not layout.has_cell(cell_name):
            raise ValueError(f"{path}: no cell {cell_name}")
        top = layout.cell(cell_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise ValueError(f"{path}: {len(tops)} top cells, name one")
        top = tops[0]
    if top.bbox().empty():
        raise ValueError(f"{path}: cell {top.name} is empty")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def disc(radius_dbu, sides=64):
    # inscribed, so the reach is never overstated
    points = [db.Point(round(radius_dbu * math.cos(2 * math.pi * k / sides)),
                       round(radius_dbu * math.sin(2 * math.pi * k / sides))) for k in range(sides)]
    return db.Polygon(points)


def latchup(layout, top):
    """Parts of N+ active outside the n-well farther than 20 um from a p+ substrate tie."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    nplus = (activ - psd - region(layout, top, NSD_BLOCK)) - nwell
    ties = (activ & psd) - nwell
    reach = round(LATCHUP_UM / layout.dbu)
    covered = ties.minkowski_sum(disc(reach)) + ties if not ties.is_empty() else db.Region()
    return (nplus - covered.merged()).merged()


def wide_spacing(layout, top):
    """Edge pairs closer than the wide-line space, each rule apart."""
    found = {}
    for name, width, run, space in WIDE_RULES:
        metal = region(layout, top, METALS[name])
        half = round(width / 2 / layout.dbu)
        wide = metal.sized(-half).sized(half) & metal
        pairs = metal.space_check(round(space / layout.dbu), False, db.Region.Euclidian, None,
                                  round(run / layout.dbu) + 1, None)
        count = 0
        for pair in pairs.each():
            sides = db.Edges([pair.first, pair.second])
            if not sides.interacting(wide).is_empty():
                count += 1
        found[f"{name} wider than {width} um, run above {run} um, space {space} um"] = count
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args()
    layout, top = load(args.gds, args.cell)
    lub = latchup(layout, top)
    wide = wide_spacing(layout, top)
    for rule, count in wide.items():
        print(f"# {rule}: {count}")
    for polygon in lub.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        print(f"# LU.b: N+ active at {box} is more than {LATCHUP_UM:g} um from a substrate tie")
    print(f"lub_violations = {lub.count()}")
    print(f"wide_space_violations = {sum(wide.values())}")
    return 1 if lub.count() or sum(wide.values()) else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        sys.exit(2)
