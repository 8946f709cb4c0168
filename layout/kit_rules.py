#!/usr/bin/env python3
# Kit rules on a drawn layout
import argparse
import os
import sys

import klayout.db as db

# GDS layers of the SG13G2 layer map
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# Wide-line spacing: name, layer, width above, parallel run above, space, all in um
WIDE_SPACE_RULES = [
    ("M1.e", METAL1, 0.3, 1.0, 0.22),
    ("M1.f", METAL1, 10.0, 10.0, 0.6),
]
for number, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5)):
    WIDE_SPACE_RULES.append((f"M{number}.e", layer, 0.39, 1.0, 0.24))
    WIDE_SPACE_RULES.append((f"M{number}.f", layer, 10.0, 10.0, 0.6))
WIDE_SPACE_RULES.append(("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0))

# Largest distance from N+ outside a well to a substrate tie
LATCHUP_DISTANCE = 20.0


def load(path, cell_name=None):
    if not os.path.isfile(path):
        raise RuntimeError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuntimeError(f"cannot read {path}: {error}") from error
    if cell_name:
        if not layout.has_cell(cell_name):
            raise RuntimeError(f"{path} has no cell {cell_name}")
        top = layout.cell(cell_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuntimeError(f"{path} has {len(tops)} top cells, name one with --cell")
        top = tops[0]
    if top.bbox().empty():
        raise RuntimeError(f"cell {top.name} in {path} is empty")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def wide_space(layout, top, layer, width, run, space):
    # Keep only the parts wider than the width, then look for any metal closer
    # than the space to them over a projected run longer than the run. The
    # shapes are scaled by two first so that half the width is a whole number
    # of database units.
    dbu = layout.dbu / 2
    metal = region(layout, top, layer).transformed(db.ICplxTrans(2))
    half = int(round(width / dbu / 2))
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return db.EdgePairs()
    pairs = metal.separation_check(
        wide, int(round(space / dbu)), False, db.Metrics.Euclidian, None,
        int(round(run / dbu)) + 1, None)
    return pairs.transformed(db.ICplxTrans(0.5))


def latchup(layout, top, distance):
    # N+ is active area without the P+ implant; a tie is contacted P+ active
    # area, both outside the n-well.
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    cont = region(layout, top, CONT)
    n_plus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(cont)
    reach = ties.sized(int(round(distance / dbu)))
    return n_plus - reach


def check(path, cell_name=None):
    layout, top = load(path, cell_name)
    print(f"kit rules on {top.name} in {path}")
    failures = 0

    far = latchup(layout, top, LATCHUP_DISTANCE)
    print(f"LU.b: {far.count()} N+ areas beyond {LATCHUP_DISTANCE} um of a substrate tie")
    for polygon in list(far.each())[:5]:
        print(f"  at {polygon.bbox().to_dtype(layout.dbu)}")
    failures += far.count()

    for name, layer, width, run, space in WIDE_SPACE_RULES:
        pairs = wide_space(layout, top, layer, width, run, space)
        print(f"{name}: {pairs.count()} spaces below {space} um beside lines wider than {width} um")
        for pair in list(pairs.each())[:5]:
            print(f"  at {pair.bbox().to_dtype(layout.dbu)}")
        failures += pairs.count()
    return failures


def main():
    parser = argparse.ArgumentParser(description="Kit rules LU.b and wide-line spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    arguments = parser.parse_args()
    try:
        failures = check(arguments.gds, arguments.cell)
    except RuntimeError as error:
        print(f"kit rules: {error}")
        return 2
    print(f"kit rules: {failures} violations")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
