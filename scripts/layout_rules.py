#!/usr/bin/env python3
"""Count LU.b and wide-line spacing violations in an SG13G2 layout."""

import math
import os
import sys

import klayout.db as db

# kit layers (layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

# SG13G2 Layout Rules, 7.2 Latch-up, LU.b
TIE_REACH_UM = 20.0

# SG13G2 Layout Rules, M1.e and M1.f (5.16), Mn.e and Mn.f (5.17), TM2.bR (5.25)
# as minimum space, width above and parallel run above, in um
METAL_N = [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)]
WIDE_RULES = [
    ("Metal1", (8, 0), [(0.22, 0.3, 1.0), (0.6, 10.0, 10.0)]),
    ("Metal2", (10, 0), METAL_N),
    ("Metal3", (30, 0), METAL_N),
    ("Metal4", (50, 0), METAL_N),
    ("Metal5", (67, 0), METAL_N),
    ("TopMetal2", (134, 0), [(5.0, 5.0, 50.0)]),
]


def fail(message):
    print(f"layout_rules: {message}", file=sys.stderr)
    sys.exit(2)


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def place(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f})"


def tie_distance(layout, top):
    dbu = layout.dbu
    activ = shapes(layout, top, ACTIV)
    if activ.is_empty():
        fail("no Activ (1/0) in the top cell, so LU.b cannot be measured")

    # N+ and ties outside NWell
    substrate = shapes(layout, top, NWELL) + shapes(layout, top, PWELL_BLOCK)
    nplus = (activ - shapes(layout, top, PSD) - shapes(layout, top, NSD_BLOCK) - substrate).merged()
    ties = (activ & shapes(layout, top, PSD)) - substrate

    # The reach is a 64-gon drawn inside the 20 um circle around every tie, so
    # the check errs on the strict side by at most 25 nm.
    radius = TIE_REACH_UM / dbu
    circle = db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / 64)), round(radius * math.sin(2 * math.pi * k / 64)))
        for k in range(64)
    ])
    reach = ties.minkowski_sum(circle).merged()

    failing = nplus.overlapping(nplus - reach)
    for polygon in failing.each():
        print(f"LU.b: N+ area {place(polygon.bbox(), dbu)} um is partly over {TIE_REACH_UM:g} um from a substrate tie",
              file=sys.stderr)
    return failing.count()


def wide_spacing(layout, top):
    dbu = layout.dbu
    drawn = [(name, shapes(layout, top, layer), rules) for name, layer, rules in WIDE_RULES]
    if all(metal.is_empty() for _, metal, _ in drawn):
        fail("no Metal1 to Metal5 or TopMetal2 in the top cell, so wide-line spacing cannot be measured")

    total = 0
    for name, metal, rules in drawn:
        markers = db.Region()
        for space, width, run in rules:
            half = round(width / 2 / dbu)
            longest = round(run / dbu) + 1
            wide_edges = metal.sized(-half).sized(half).edges()

            # A separation check between the metal and its own wide part finds no gap
            # between two wide lines, because each wide edge is shielded by the metal
            # edge that lies on it. Every gap is found first and then kept when one of
            # its sides runs along a wide part for more than the run.
            pairs = metal.space_check(round(space / dbu), whole_edges=False, metrics=db.Metrics.Projection,
                                      min_projection=longest)
            for pair in pairs.each():
                alongside = max((db.Edges([edge]) & wide_edges).length() for edge in (pair.first, pair.second))
                if alongside >= longest:
                    markers.insert(pair.polygon(0))

        markers.merge()
        for polygon in markers.each():
            print(f"{name}: wide-line space under rule at {place(polygon.bbox(), dbu)} um", file=sys.stderr)
        total += markers.count()
    return total


def main():
    if len(sys.argv) not in (3, 4):
        fail("usage: layout_rules.py LAYOUT.gds TOP_CELL [EXTRACTED.spice]")
    path, top_name = sys.argv[1:3]
    if not os.path.isfile(path):
        fail(f"no such file: {path}")

    # the extracted netlist, when given, must be of the same cell as the layout measured
    if len(sys.argv) == 4:
        netlist = sys.argv[3]
        if not os.path.isfile(netlist):
            fail(f"no such file: {netlist}")
        with open(netlist) as handle:
            names = [line.split()[1].lower() for line in handle if line.lower().startswith(".subckt ")]
        if top_name.lower() not in names:
            fail(f"{netlist} holds no subcircuit {top_name}")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    top = layout.cell(top_name)
    if top is None:
        fail(f"no cell {top_name} in {path}")

    # measure both before printing, so a failed check leaves no figure
    lub = tie_distance(layout, top)
    wide = wide_spacing(layout, top)
    print(f"lub_violations = {lub}")
    print(f"wide_metal_violations = {wide}")


if __name__ == "__main__":
    main()
