#!/usr/bin/env python3
"""Measures LU.b and the wide-metal spacing rules of IHP SG13G2 on built GDS files."""
import math
import sys
from pathlib import Path

import klayout.db as db

# drawing layers of the kit's layer table (libs.tech/klayout/tech/sg13g2.lyp)
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH = 20.0

# name, layer, wider than, parallel run above, space (um), from the kit's deck
WIDE_RULES = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for n in range(2, 6):
    WIDE_RULES += [(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24), (f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6)]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

METALS = sorted({layer for _, layer, _, _, _ in WIDE_RULES})
SHOWN = 5


class CannotCheck(Exception):
    pass


def load(path):
    if not Path(path).is_file():
        raise CannotCheck("no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CannotCheck(f"unreadable ({str(error).splitlines()[0]})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CannotCheck(f"{len(tops)} top cells, one expected")
    top = tops[0]
    top.flatten(True)

    def region(name):
        index = layout.find_layer(*LAYERS[name])
        shapes = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        return shapes.merged()

    return layout.dbu, {name: region(name) for name in LAYERS}


def circle(radius, points=64):
    # vertices on the circle, so the grown tie never reaches further than the radius
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / points)),
                                round(radius * math.sin(2 * math.pi * k / points)))
                       for k in range(points)])


def lu_b(dbu, layers):
    if layers["Activ"].is_empty():
        raise CannotCheck("no Activ shapes")
    wells = layers["NWell"] + layers["PWell.block"]
    n_active = layers["Activ"] - layers["pSD"] - layers["nSD.block"] - wells
    p_active = layers["Activ"] & layers["pSD"]
    ties = (p_active - wells).interacting(layers["Cont"] & layers["Metal1"])
    reach = ties.minkowski_sum(circle(TIE_REACH / dbu)).merged()
    far = n_active - reach
    note = f"{n_active.count()} N+ areas, {ties.count()} ties"
    return [polygon.bbox().center() for polygon in far.each()], note


def wide_spacing(dbu, layers, rule):
    _, name, width, run, space = rule
    metal = layers[name]
    if metal.is_empty():
        return [], f"no {name}"
    candidates = metal - layers["IND"] if name == "TopMetal2" else metal
    half = round(width / 2 / dbu)
    wide = candidates.sized(-half).sized(half)
    pairs = metal.separation_check(wide, round(space / dbu), False, db.Region.Projection, None,
                                   round(run / dbu) + 1, None)
    return [pair.bbox().center() for pair in pairs.each()], f"{wide.count()} wide parts"


def report(path, rule, places, note, dbu):
    shown = " ".join(f"({p.x * dbu:.3f}, {p.y * dbu:.3f})" for p in places[:SHOWN])
    more = " ..." if len(places) > SHOWN else ""
    at = f" at {shown}{more} um" if places else ""
    print(f"{path}: {rule}: {len(places)} violations{at} [{note}]")


def check(path):
    """Returns the rules that failed or could not be checked."""
    try:
        dbu, layers = load(path)
    except CannotCheck as error:
        print(f"{path}: cannot check: {error}")
        return ["all"]
    failed = []

    try:
        places, note = lu_b(dbu, layers)
        report(path, "LU.b", places, note, dbu)
        if places:
            failed.append("LU.b")
    except CannotCheck as error:
        print(f"{path}: LU.b: cannot check: {error}")
        failed.append("LU.b")

    if all(layers[name].is_empty() for name in METALS):
        print(f"{path}: wide-metal spacing: cannot check: no shapes on {', '.join(METALS)}")
        return failed + ["wide metal"]
    for rule in WIDE_RULES:
        places, note = wide_spacing(dbu, layers, rule)
        report(path, rule[0], places, note, dbu)
        if places:
            failed.append(rule[0])
    return failed


def main(paths):
    if not paths:
        print("usage: layout_rules.py GDS [GDS ...]")
        return 2
    failed = [(path, rule) for path in paths for rule in check(path)]
    for path, rule in failed:
        print(f"FAIL {rule} {path}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
