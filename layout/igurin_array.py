import os
import sys

try:
    import pya as db
except ImportError:
    import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import igurin_bitcell as bitcell
import igurin_column_pair as pair

ROWS = 16
COLUMNS = 16
PITCH = bitcell.WIDTH
# the pair's n-well reaches its top edge, so the rows start clear of it (NW.f, 0.24 to the substrate ties)
ROW_BASE = 0.14
LAYERS = dict(bitcell.LAYERS, via3=(49, 0), m4=(50, 0), m4pin=(50, 2), m4text=(50, 25))


def slots():
    """Logical column and mirror of each physical slot, left to right.

    A pair serves columns 4k to 4k+3: its left slice holds 4k and 4k+1, and its right slice is
    the left one mirrored, so it presents 4k+3 and then 4k+2, each with BLB left of BL.
    """
    order = []
    for k in range(COLUMNS // 4):
        order += [(4 * k, False), (4 * k + 1, False), (4 * k + 3, True), (4 * k + 2, True)]
    return order


def bitline_places():
    """x of BLc and BLBc at the array's bottom edge."""
    places = {}
    for slot, (column, mirrored) in enumerate(slots()):
        left, right = slot * PITCH + bitcell.BITLINE_X, (slot + 1) * PITCH - bitcell.BITLINE_X
        places[f"BL{column}"], places[f"BLB{column}"] = (right, left) if mirrored else (left, right)
    return {net: round(x / bitcell.GRID) * bitcell.GRID for net, x in places.items()}


def pair_places():
    """The same ports as the column pairs below present them, from the pair's own script."""
    places = {}
    for k in range(COLUMNS // 4):
        for net in pair.TOP_PORTS:
            x = pair.trunk_x(net)
            column = 4 * k + int(net[-1])
            name = net[:-1] + str(column)
            places[name] = k * 2 * pair.WIDTH + x
            places[net[:-1] + str(column + 2)] = k * 2 * pair.WIDTH + 2 * pair.WIDTH - x
    return {net: round(x / bitcell.GRID) * bitcell.GRID for net, x in places.items()}


def box(cell, layout, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))


def label(cell, layout, layer, name, x, y):
    x, y = bitcell.snap(x), bitcell.snap(y)
    box(cell, layout, layer + "pin", x - 0.05, y - 0.05, x + 0.05, y + 0.05)
    for purpose in ("pin", "text"):
        cell.shapes(layout.layer(*LAYERS[layer + purpose])).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("igurin_array")
    cell, height, levels = bitcell.build(layout)

    places = bitline_places()
    assert places == pair_places(), "array bitlines miss the pair's ports"

    # rows mirrored about their shared rails, wl0 at the bottom next to the pairs
    for row in range(ROWS):
        for slot, (column, mirrored) in enumerate(slots()):
            x = (slot + 1) * PITCH if mirrored else slot * PITCH
            if row % 2:
                trans = db.DTrans(db.DTrans.R180 if mirrored else db.DTrans.M0, db.DVector(x, ROW_BASE + (row + 1) * height))
            else:
                trans = db.DTrans(db.DTrans.M90 if mirrored else db.DTrans.R0, db.DVector(x, ROW_BASE + row * height))
            top.insert(db.DCellInstArray(cell.cell_index(), trans))

    # metal4 port stubs over a via stack at the foot of each bitline, where the pairs' trunks abut
    # metal3 of 0.38 um square for M3.d, an M3.b space below the first wordline
    y = bitcell.snap(ROW_BASE + min(0.25, levels["wl_via"] - 0.1 - 0.21 - 0.19))
    for net, x in sorted(places.items()):
        box(top, layout, "via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        box(top, layout, "m3", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
        box(top, layout, "via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        # M4.d asks 0.144 um2 of the stub
        box(top, layout, "m4", x - 0.1, 0, x + 0.1, max(0.72, y + 0.095 + 0.05))
        label(top, layout, "m4", net, x, 0.1)

    # vdd rails meet a metal2 strap beyond the last column; the vss rails meet on the edge tracks
    width = COLUMNS * PITCH
    strap = (width + 0.3, width + 0.6)
    box(top, layout, "m2", strap[0], ROW_BASE, strap[1], ROW_BASE + ROWS * height)
    for row in range(1, ROWS, 2):
        y = ROW_BASE + row * height
        box(top, layout, "m1", width, y - bitcell.RAIL / 2, strap[1] + 0.1, y + bitcell.RAIL / 2)
        middle = (strap[0] + strap[1]) / 2
        box(top, layout, "via1", middle - 0.095, y - 0.095, middle + 0.095, y + 0.095)
    label(top, layout, "m2", "VDD", (strap[0] + strap[1]) / 2, ROW_BASE + ROWS * height / 2)
    label(top, layout, "m1", "VSS", 0.3, ROW_BASE)

    for row in range(ROWS):
        y = ROW_BASE + ((row + 1) * height - levels["wl_via"] if row % 2 else row * height + levels["wl_via"])
        label(top, layout, "m3", f"WL{row}", 0.3, y)
    layout.write(path)


# klayout -zz -r passes the file name as -rd output=FILE
if __name__ == "__main__":
    main(globals().get("output") or (sys.argv[1] if len(sys.argv) > 1 else "build/igurin_array.gds"))
