#!/usr/bin/env python3
"""Measures two of the kit's rules on a GDS: the reach of substrate ties (LU.b) and the space beside wide metal."""

import argparse
import math
import pathlib
import sys

import klayout.db as db

# GDS layers of IHP SG13G2 (number, datatype)
LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}

TIE_REACH_UM = 20.0

# Name, layers, wider than (um), parallel run above (um), least space (um)
WIDE_RULES = [("M1.e", ["Metal1"], 0.30, 1.0, 0.22),
              ("M1.f", ["Metal1"], 10.0, 10.0, 0.60),
              ("Mx.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
              ("Mx.f", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.60),
              ("TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.0)]

CIRCLE_SIDES = 64


class CannotCheck(Exception):
    pass


def load(path, top=None):
    """The layout and its top cell. A missing, unreadable or empty file cannot be checked."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CannotCheck(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CannotCheck(f"{path}: not a readable layout ({str(error).splitlines()[0]})") from None
    if top:
        if not layout.has_cell(top):
            raise CannotCheck(f"{path}: no cell {top}")
        cell = layout.cell(top)
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise CannotCheck(f"{path}: {len(tops)} top cells; name one")
        cell = tops[0]
    if cell.bbox().empty():
        raise CannotCheck(f"{path}: cell {cell.name} is empty")
    return layout, cell


def regions(layout, cell):
    """{layer name: merged Region in dbu} of the flattened cell."""
    found = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        found[name] = region.merged()
    return found


def disc(radius):
    """A polygon inscribed in the circle, so that what it reaches lies within the radius."""
    points = [db.Point(math.floor(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                       math.floor(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES))) for k in range(CIRCLE_SIDES)]
    return db.Polygon(points)


def tie_reach(layers, dbu, reach=TIE_REACH_UM):
    """Parts of N+ active outside every well that lie farther than reach from a contacted substrate tie."""
    n_plus = layers["Activ"] - layers["pSD"] - layers["NWell"]
    ties = ((layers["Activ"] & layers["pSD"]) - layers["NWell"]).interacting(layers["Cont"])
    if ties.is_empty():
        return n_plus
    covered = db.Region()
    for tie in ties.each():
        covered.insert(tie.minkowski_sum(disc(reach / dbu), False))
    return n_plus - covered.merged()


def wide_spacing(layers, dbu):
    """{rule: EdgePairs} of spaces below the rule's least space beside a wide line over a long run."""
    found = {}
    for rule, names, width, run, space in WIDE_RULES:
        pairs = db.EdgePairs()
        for name in names:
            metal = layers[name]
            half = math.floor(width / dbu / 2) + 1
            wide = metal.sized(-half).sized(half) & metal
            if wide.is_empty():
                continue
            pairs += metal.separation_check(wide, round(space / dbu), False, db.Region.Projection, None,
                                            round(run / dbu) + 1, None)
        found[rule] = pairs
    return found


def check(path, top=None):
    """{rule: list of places in um} for LU.b and the wide-metal rules."""
    layout, cell = load(path, top)
    layers = regions(layout, cell)
    dbu = layout.dbu
    results = {"LU.b": [polygon.bbox().to_dtype(dbu) for polygon in tie_reach(layers, dbu).each()]}
    for rule, pairs in wide_spacing(layers, dbu).items():
        results[rule] = [pair.bbox().to_dtype(dbu) for pair in pairs.each()]
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to check (default: the only top cell)")
    arguments = parser.parse_args()
    try:
        results = check(arguments.gds, arguments.top)
    except CannotCheck as error:
        print(f"rule_check: cannot check: {error}", file=sys.stderr)
        return 2
    failed = False
    for rule, places in results.items():
        shown = ", ".join(f"({box.center().x:.3f}, {box.center().y:.3f})" for box in places[:4])
        print(f"{rule:7} {'FAIL' if places else 'pass'} {len(places)} violations" + (f" at {shown}" if places else ""))
        failed |= bool(places)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
