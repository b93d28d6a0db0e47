import sys

try:
    import pya as db
except ImportError:
    import klayout.db as db

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0), "nwell": (31, 0),
    "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "m1pin": (8, 2), "m2pin": (10, 2), "m3pin": (30, 2),
    "m1text": (8, 25), "m2text": (10, 25), "m3text": (30, 25),
}
GRID = 0.005

# device sizes of circuit/igurin_bitcell.sp
PULL_UP_WIDTH = 0.15
PULL_UP_LENGTH = 0.13
PULL_DOWN_WIDTH = 0.40
PULL_DOWN_LENGTH = 0.13
ACCESS_WIDTH = 0.20
ACCESS_LENGTH = 0.13

# the column pitch of the redrawn pair, with its bitline places (place_x(1) and place_x(5))
WIDTH = 3.0
BITLINE_X = 0.645
CENTER = WIDTH / 2

CONT = 0.16
VIA = 0.19
CONT_ACTIV = 0.07        # Cnt.c
CONT_GATE = 0.11         # Cnt.f
CONT_POLY_ACTIV = 0.14   # Cnt.e
POLY_ACTIV = 0.07        # Gat.d
POLY_SPACE = 0.18        # Gat.b
END_CAP = 0.18           # Gat.c
M1_SPACE = 0.18          # M1.b
M1_VIA = 0.01            # V1.c
M1_END = 0.05            # M1.c1, V1.c1
VIA_SPACE = 0.22         # V1.b
M2_SPACE = 0.21          # M2.b
WELL_ACTIV = 0.31        # NW.c, NW.d
TIE_WELL = 0.24          # NW.e
# the rails are centred on the row edges and shared with the mirrored row, which keeps them
# under the 0.3 um of M1.e; the edge tracks merge with the next column's into 0.5 um (Mn.e)
RAIL = 0.25
EDGE_TRACK = 0.25


def snap(value):
    return round(value / GRID) * GRID


class Shapes:
    def __init__(self):
        self.boxes = []

    def box(self, layer, x1, y1, x2, y2, mirror=True):
        """A box in the left half, drawn again mirrored about the centre line unless told not to."""
        x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
        self.boxes.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
        if mirror:
            self.boxes.append((layer, snap(WIDTH - max(x1, x2)), min(y1, y2), snap(WIDTH - min(x1, x2)), max(y1, y2)))

    def square(self, layer, x, y, size, mirror=True):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, mirror)


def levels():
    """Heights of the cell's rows of shapes, from the vss edge up; the access length sets the tile height."""
    y = {}
    # bitline contact above the vss rail, its metal1 pad clear of the rail
    y["bl_pad"] = RAIL / 2 + M1_SPACE
    y["bl_via"] = y["bl_pad"] + M1_END + VIA / 2
    y["bl_activ"] = y["bl_via"] - CONT / 2 - CONT_ACTIV
    y["bl_activ_top"] = y["bl_via"] + CONT / 2 + CONT_ACTIV
    # the wordline gate keeps clear of the contact and of the widened diffusion around it
    y["wl"] = max(y["bl_via"] + CONT / 2 + CONT_GATE, y["bl_activ_top"] + POLY_ACTIV)
    y["wl_top"] = y["wl"] + ACCESS_LENGTH
    y["wl_via"] = (y["wl"] + y["wl_top"]) / 2
    pad_top = max(y["wl_top"], y["wl_via"] + CONT / 2 + CONT_ACTIV)
    # the inverter gates end a poly space above the wordline and its contact pad
    y["pull_down"] = max(y["wl_top"], pad_top) + POLY_SPACE + END_CAP
    y["pull_down_top"] = y["pull_down"] + PULL_DOWN_WIDTH
    # cross-couple links between the bands, each on a gate contact clear of the diffusion
    y["qb_link"] = y["pull_down_top"] + CONT_POLY_ACTIV + CONT / 2
    y["q_link"] = y["qb_link"] + CONT + M1_SPACE
    # the vdd contact's metal1 starts a space above the upper link
    y["pull_up"] = max(y["q_link"] + CONT / 2 + CONT_POLY_ACTIV, y["pull_down_top"] + 2 * WELL_ACTIV,
                       y["q_link"] + CONT / 2 + M1_SPACE + M1_END - CONT_ACTIV)
    y["pull_up_top"] = y["pull_up"] + PULL_UP_WIDTH
    y["pull_up_pad_top"] = y["pull_up"] + CONT + 2 * CONT_ACTIV
    # pSD.c above the widened diffusion, pSD.i above the gate, then pSD.d1 to the n-well tie,
    # which is centred on the top edge and shared with the mirrored row
    y["psd_top"] = max(y["pull_up_pad_top"] + 0.18, y["pull_up_top"] + 0.30)
    y["height"] = y["psd_top"] + 0.03 + CONT / 2 + CONT_ACTIV
    return {name: snap(value) for name, value in y.items()}


def draw():
    """Shapes of the cell as (layer, x1, y1, x2, y2), and its levels."""
    y = levels()
    height = y["height"]
    s = Shapes()

    # supplies: vss rail on the bottom edge, vdd rail on the top edge, vss tracks on both side edges
    s.box("m1", 0, -RAIL / 2, CENTER, RAIL / 2)
    s.box("m1", 0, height - RAIL / 2, CENTER, height + RAIL / 2)
    s.box("m2", 0, 0, EDGE_TRACK, height)
    # the rail meets the edge track at the corner, half a via space in from both edges (V1.b
    # to the neighbours' vias), so both metals widen there to enclose it
    corner = VIA_SPACE / 2 + VIA / 2
    s.square("via1", corner, corner, VIA)
    s.box("m1", 0, 0, corner + VIA / 2 + M1_END, corner + VIA / 2 + M1_VIA)
    s.box("m2", 0, 0, BITLINE_X - 0.1 - M2_SPACE, corner + VIA / 2 + M1_END)

    # substrate tie under the vss rail, n-well tie under the vdd rail, both in the middle
    # ties 0.6 um wide for Act.d, pSD 0.1 um around the substrate tie
    tie_y = 0.105    # Act.b to the mirrored row's tie
    s.box("activ", CENTER - 0.3, tie_y, CENTER, tie_y + CONT + 2 * CONT_ACTIV)
    s.box("psd", CENTER - 0.4, 0, CENTER, tie_y + CONT + 2 * CONT_ACTIV + 0.1)
    s.square("cont", CENTER, tie_y + CONT_ACTIV + CONT / 2, CONT, mirror=False)
    tie = CONT / 2 + CONT_ACTIV
    s.box("activ", CENTER - 0.3, height - tie, CENTER, height + tie)
    s.square("cont", CENTER, height, CONT, mirror=False)
    s.box("nwell", 0, y["pull_up"] - WELL_ACTIV, CENTER, height + tie + TIE_WELL)

    # access device: bitline contact, wordline gate, drain joining the pull-down diffusion
    half = ACCESS_WIDTH / 2
    wide = CONT / 2 + CONT_ACTIV
    s.box("activ", BITLINE_X - wide, y["bl_activ"], BITLINE_X + wide, y["bl_activ_top"])
    s.box("activ", BITLINE_X - half, y["bl_activ"], BITLINE_X + half, y["pull_down"])
    s.square("cont", BITLINE_X, y["bl_via"], CONT)
    s.square("via1", BITLINE_X, y["bl_via"], VIA)
    # M1.d asks 0.09 um2 of the pad, which grows up over the wordline
    s.box("m1", BITLINE_X - VIA / 2 - M1_VIA, y["bl_pad"], BITLINE_X + VIA / 2 + M1_VIA, y["bl_pad"] + 0.45)

    # the wordline poly runs through both access gates and is strapped to metal3 in every cell
    s.box("poly", BITLINE_X - half - END_CAP, y["wl"], CENTER, y["wl_top"])
    # a strap on each side, so that the wordline couples alike to BL and BLB
    wl_x = 1.08    # between the bitline and the vss drop, clear of both on metal1 and metal2
    s.square("poly", wl_x, y["wl_via"], CONT + 2 * CONT_ACTIV)    # Cnt.d
    s.square("cont", wl_x, y["wl_via"], CONT)
    s.square("via1", wl_x, y["wl_via"], VIA)
    # M1.d asks 0.09 um2
    s.box("m1", wl_x - VIA / 2 - M1_VIA, y["wl_via"] - 0.22, wl_x + VIA / 2 + M1_VIA, y["wl_via"] + 0.22)
    # M2.d asks 0.144 um2
    s.box("m2", wl_x - 0.1, y["wl_via"] - 0.25, wl_x + 0.2, y["wl_via"] + 0.25)
    s.square("via2", wl_x, y["wl_via"], VIA)
    s.box("m3", 0, y["wl_via"] - 0.1, CENTER, y["wl_via"] + 0.1)    # M3.a

    # bitlines on metal2 at minimum width (M2.a), between the vss edge tracks
    s.box("m2", BITLINE_X - 0.1, 0, BITLINE_X + 0.1, height)

    # pull-down and pull-up diffusions, shared source in the middle
    left = BITLINE_X - wide
    s.box("activ", left, y["pull_down"], CENTER, y["pull_down_top"])
    s.box("activ", left, y["pull_up"], CENTER, y["pull_up_top"])
    s.box("activ", left, y["pull_up"], BITLINE_X + wide, y["pull_up_pad_top"])
    s.box("activ", CENTER - wide, y["pull_up"], CENTER, y["pull_up_pad_top"])
    s.box("psd", left - 0.18, y["pull_up"] - 0.30, CENTER, y["psd_top"])    # pSD.c, pSD.i
    for band in ("pull_down", "pull_up"):
        contact_y = y[band] + (PULL_DOWN_WIDTH if band == "pull_down" else CONT + 2 * CONT_ACTIV) / 2
        s.square("cont", BITLINE_X, contact_y, CONT)
        s.square("cont", CENTER, contact_y, CONT, mirror=False)

    # inverter gate, poly-activ space from the widened pull-up diffusion
    gate = BITLINE_X + wide + POLY_ACTIV
    assert PULL_DOWN_LENGTH == PULL_UP_LENGTH, "one poly line gates both devices of an inverter"
    s.box("poly", gate, y["pull_down"] - END_CAP, gate + PULL_DOWN_LENGTH, y["pull_up_top"] + END_CAP)

    # storage nodes: drains joined on metal1 beside the bitline contact
    q_bottom = y["pull_down"] + PULL_DOWN_WIDTH / 2 - CONT / 2 - M1_END
    q_top = y["pull_up"] + CONT_ACTIV + CONT + M1_END
    s.box("m1", BITLINE_X - CONT / 2, q_bottom, BITLINE_X + CONT / 2, q_top)

    # vss drop to the rail and vdd rise to the rail in the middle
    s.box("m1", CENTER - CONT / 2, 0, CENTER, y["pull_down"] + PULL_DOWN_WIDTH / 2 + CONT / 2 + M1_END)
    s.box("m1", CENTER - CONT / 2, y["pull_up"] + CONT_ACTIV - M1_END, CENTER, height)

    # cross-couple: each link runs from a drain to the other inverter's gate contact
    link_x = BITLINE_X + CONT / 2 + M1_SPACE + M1_END + CONT / 2
    for link, mirrored in (("qb_link", False), ("q_link", True)):
        cx = WIDTH - link_x if mirrored else link_x
        drain_x = BITLINE_X if mirrored else WIDTH - BITLINE_X
        s.square("poly", cx, y[link], CONT + 2 * CONT_ACTIV, mirror=False)
        s.square("cont", cx, y[link], CONT, mirror=False)
        x1, x2 = sorted((cx, drain_x))
        s.box("m1", x1 - CONT / 2 - (0 if mirrored else M1_END), y[link] - CONT / 2,
              x2 + CONT / 2 + (M1_END if mirrored else 0), y[link] + CONT / 2, mirror=False)
    return s.boxes, y


def label(cell, layout, layer, name, x, y):
    x, y = snap(x), snap(y)
    cell.shapes(layout.layer(*LAYERS[layer + "pin"])).insert(db.DBox(x - 0.05, y - 0.05, x + 0.05, y + 0.05))
    for purpose in ("pin", "text"):
        cell.shapes(layout.layer(*LAYERS[layer + purpose])).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


def build(layout, name="igurin_bitcell"):
    """The cell in an open layout, and its height; the array calls this too."""
    cell = layout.create_cell(name)
    boxes, y = draw()
    for layer, x1, y1, x2, y2 in boxes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))
    height = y["height"]
    label(cell, layout, "m2", "BL", BITLINE_X, height / 2)
    label(cell, layout, "m2", "BLB", WIDTH - BITLINE_X, height / 2)
    label(cell, layout, "m3", "WL", 0.3, y["wl_via"])
    label(cell, layout, "m1", "VSS", 0.3, 0)
    label(cell, layout, "m1", "VDD", 0.3, height)
    # storage nodes named for the read margin bench, which forces xc.q and xc.qb
    label(cell, layout, "m1", "q", BITLINE_X, y["q_link"])
    label(cell, layout, "m1", "qb", WIDTH - BITLINE_X, y["qb_link"])
    return cell, height, y


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    build(layout)
    layout.write(path)


# klayout -zz -r passes the file name as -rd output=FILE
if __name__ == "__main__":
    main(globals().get("output") or (sys.argv[1] if len(sys.argv) > 1 else "build/igurin_bitcell.gds"))
