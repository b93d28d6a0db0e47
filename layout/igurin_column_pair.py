import sys
from collections import Counter, defaultdict

try:
    import pya as db
except ImportError:
    import klayout.db as db

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0), "nwell": (31, 0),
    "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0),
    "m3pin": (30, 2), "m4pin": (50, 2),
}
WIDTH = 6.0
PITCH = 0.42
# the metal1 to metal3 spacing sets how close two strips' routing may come, and activ that of the devices
SPACE = {"activ": 0.21, "poly": 0.18, "m1": 0.18, "m2": 0.21, "m3": 0.22}
BUSES = {"PCHB", "RSELB1", "RSELB0", "WSEL1", "WSEL0", "SAE", "WEN"}
SUPPLIES = {"VDD", "VSS"}

# strips from the array edge down: name, kind, finger width, length, diffusion and gate nets
STRIPS = [
    ("ntap_top", "ntap", 0.36, 0, "VDD"),
    # true nets on the left and complements at mirrored places, so both data lines see alike loads
    ("precharge", "p", 1.0, 0.13, "BL0 PCHB VDD PCHB BL1 | DL PCHB VDD PCHB DLB | BLB1 PCHB VDD PCHB BLB0"),
    ("equalize_0", "p", 0.5, 0.13, "BL0 PCHB BLB0"),
    ("equalize_data", "p", 0.5, 0.13, "DL PCHB DLB"),
    ("equalize_1", "p", 0.5, 0.13, "BL1 PCHB BLB1"),
    ("read_mux", "p", 0.6, 0.13, "BL0 RSELB0 DL RSELB1 BL1 | BLB1 RSELB1 DLB RSELB0 BLB0"),
    ("ntap_mux", "ntap", 0.36, 0, "VDD"),
    ("ptap_mux", "ptap", 0.36, 0, "VSS"),
    ("write_mux", "n", 1.0, 0.13, "BL0 WSEL0 WD WSEL1 BL1 | BLB1 WSEL1 WDB WSEL0 BLB0"),
    ("ntap_load", "ntap", 0.36, 0, "VDD"),
    # mirror loads and input pairs in common centroid, with dummies at both ends
    # a dummy has gate, source and drain on one net, the only kind that lvs drops
    ("load_a", "p", 6.5, 0.16, "da da da da VDD da S1 da VDD da da da da"),
    ("load_b", "p", 6.5, 0.16, "db db db db VDD db S1B db VDD db db db db"),
    ("stage1_reset", "p", 0.3, 0.13, "da SAE S1 SAE S1B SAE db"),
    ("ntap_reset", "ntap", 0.36, 0, "VDD"),
    ("ptap_input", "ptap", 0.36, 0, "VSS"),
    ("input_a", "n", 3.85, 0.13, "ta ta ta DL da DL ta DLB S1 DLB ta DLB S1 DLB ta DL da DL ta ta ta"),
    ("input_b", "n", 3.85, 0.13, "tb tb tb DLB db DLB tb DL S1B DL tb DL S1B DL tb DLB db DLB tb tb tb"),
    ("tails_long", "n", 0.3, 0.5, "ta SAE VSS SAE tb"),
    ("tails", "n", 1.0, 0.13, "ta SAE ka ramp VSS ramp kb SAE tb"),
    ("stage2_pair", "n", 1.0, 0.4, "t2 S1 SOB S1 t2 S1B SO S1B t2"),
    ("stage2_tail", "n", 1.0, 0.13, "t2 saed VSS"),
    # the enable delay sits in one place, to keep the ramp short and its coupling to SAE small
    ("delay_pulldown", "n", 0.3, 0.5, "ramp SAE VSS"),
    ("delay_cap", "n", 1.0, 1.0, "VSS ramp VSS"),
    ("delay_invert", "n", 0.4, 0.13, "saed ramp VSS"),
    ("ptap_stage2", "ptap", 0.36, 0, "VSS"),
    ("ntap_stage2", "ntap", 0.36, 0, "VDD"),
    ("delay_pullup", "p", 0.3, 0.13, "ramp SAE VDD"),
    ("delay_invert_p", "p", 0.8, 0.13, "saed ramp VDD"),
    ("stage2_load", "p", 1.0, 0.13, "VDD SO SOB SO VDD SOB SO SOB VDD"),
    ("output_reset", "p", 0.5, 0.13, "SO SAE VDD SAE SOB"),
    ("write_hold", "p", 0.6, 0.13, "dinb DIN VDD | WD WEN VDD WEN WDB"),
    ("write_keep", "p", 0.4, 0.13, "WD WDB VDD WD WDB"),
    ("ntap_write", "ntap", 0.36, 0, "VDD"),
    ("ptap_write", "ptap", 0.36, 0, "VSS"),
    ("write_pull", "n", 2.0, 0.13, "WDB DIN tail dinb WD | tail WEN VSS"),
    ("write_invert", "n", 0.3, 0.13, "dinb DIN VSS"),
    ("ptap_bottom", "ptap", 0.36, 0, "VSS"),
]

# vertical metal4 trunks, on a grid of 0.42 um from x = 0.3 um
# each true and complement net sits at mirrored places, and nets that move during a read
# stay off the sense amplifier's inputs and outputs, with the idle write lines between them
TRUNKS = {
    "VDD": 0, "BL0": 1, "DL": 2, "BL1": 3, "PCHB": 6, "BLB1": 10, "DLB": 11, "BLB0": 12, "VSS": 13,
    "WD": 5, "WDB": 8,
    "ta": 1, "da": 3, "S1": 4, "SAE": 6, "ramp": 7, "S1B": 9, "db": 10, "tb": 12,
    "saed": 2, "SO": 4, "SOB": 9, "t2": 11,
    "dinb": 1, "DIN": 6, "WEN": 7,
}
# track order under and over a strip, so that input_b is the mirror image of input_a
ORDER = {
    "input_a": ("da ta S1", "DL ta DLB"),
    "input_b": ("db tb S1B", "DLB tb DL"),
}
MATCHED = [("BL0", "BLB0"), ("BL1", "BLB1"), ("DL", "DLB"), ("WD", "WDB"), ("da", "db"), ("S1", "S1B"),
           ("ta", "tb"), ("SO", "SOB")]
TOP_PORTS = ["BL0", "BLB0", "BL1", "BLB1"]
BOTTOM_PORTS = ["DIN", "SO", "SOB"]
CENTER = 0.3 + PITCH * 6.5


def pad_of(xs):
    return min(xs, key=lambda xc: (round(abs(xc - sum(xs) / len(xs)), 3), abs(xc - CENTER)))


def trunk_x(net):
    return 0.3 + PITCH * TRUNKS[net]


class Shapes:
    def __init__(self):
        self.boxes = defaultdict(list)

    def box(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = (round(value / 0.005) * 0.005 for value in (x1, y1, x2, y2))
        self.boxes[layer].append((min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def extent(self, layer):
        boxes = self.boxes.get(layer, [])
        return (min(b[1] for b in boxes), max(b[3] for b in boxes)) if boxes else None


def stack(shapes, x, y):
    shapes.square("via1", x, y, 0.19)
    shapes.box("m2", x - 0.14, y - 0.26, x + 0.14, y + 0.26)
    shapes.square("via2", x, y, 0.19)


def parse(text):
    return [part.split() for part in text.split("|")]


def terminal_counts():
    counts = Counter()
    for name, kind, w, l, text in STRIPS:
        if kind in ("p", "n"):
            for segment in parse(text):
                counts.update(segment[0::2])
                gates = segment[1::2]
                counts.update(net for i, net in enumerate(gates) if i == 0 or gates[i - 1] != net)
    return counts


COUNTS = terminal_counts()


def draw_tap(kind, net):
    shapes = Shapes()
    shapes.box("activ", 0.3, 0, WIDTH - 0.3, 0.36)
    x = 0.42
    while x + 0.16 < WIDTH - 0.37:
        shapes.box("cont", x, 0.1, x + 0.16, 0.26)
        x += 0.36
    shapes.box("m1", 0.35, 0.05, WIDTH - 0.35, 0.31)
    if kind == "ptap":
        shapes.box("psd", 0.2, -0.1, WIDTH - 0.2, 0.46)
    for x in (0.95, 2.5, 3.5, 5.05):
        stack(shapes, x, 0.18)
    shapes.box("m3", 0, 0.08, WIDTH, 0.28)
    return shapes, {net: [(0.18, 0, WIDTH)]}


def draw_devices(name, kind, w, l, text):
    shapes = Shapes()
    pitch = 0.38 + l
    segments = parse(text)
    total = sum(0.3 + pitch * len(s[1::2]) for s in segments) + 0.3 * (len(segments) - 1)
    low, high = (0.31, WIDTH - 0.18) if kind == "p" else (0.15, WIDTH - 0.15)
    x = round((CENTER - total / 2) / 0.005) * 0.005
    assert x >= low and x + total <= high + 1e-9, f"{name} is {total:.2f} um wide"
    diffusions, gates = [], []
    for segment in segments:
        start = x
        for i, net in enumerate(segment):
            if i % 2 == 0:
                diffusions.append((net, x + 0.15))
                x += 0.34 if i < len(segment) - 1 else 0.3
            else:
                gates.append((net, x + l / 2))
                x += l + 0.04
        shapes.box("activ", start, 0, x, w)
        if kind == "p":
            shapes.box("psd", start - 0.18, -0.3, x + 0.18, w + 0.3)
        x += 0.3

    # diffusion contacts in one column a region
    count = max(1, int((w - 0.3) / 0.36 + 1e-9) + 1)
    first = (w - 0.16 - 0.36 * (count - 1)) / 2
    for net, xc in diffusions:
        for i in range(count):
            shapes.box("cont", xc - 0.08, first + 0.36 * i, xc + 0.08, first + 0.36 * i + 0.16)

    # gates joined by a poly strap over the strip, one contact a group
    groups = []
    for net, xc in gates:
        shapes.box("poly", xc - l / 2, -0.18, xc + l / 2, w + 0.36)
        if groups and groups[-1][0] == net:
            groups[-1][1].append(xc)
        else:
            groups.append((net, [xc]))
    pad_y = w + 0.51
    for net, xs in groups:
        shapes.box("poly", xs[0] - 0.15, w + 0.36, xs[-1] + 0.15, w + 0.66)
        pad = pad_of(xs)
        shapes.square("cont", pad, pad_y, 0.16)
        shapes.box("m1", pad - 0.13, pad_y - 0.18, pad + 0.13, pad_y + 0.18)

    # metal3 tracks: diffusion nets below the strip, gate nets above it
    tracks = defaultdict(list)
    below = [net for net, _ in diffusions if COUNTS[net] > 1 or net in SUPPLIES]
    below = list(dict.fromkeys(below))
    above = list(dict.fromkeys(net for net, _ in groups))
    if name in ORDER:
        below, above = ([net for net in order.split() if net in zone] + [net for net in zone if net not in order.split()]
                        for order, zone in zip(ORDER[name], (below, above)))
    m1_top = first + 0.36 * (count - 1) + 0.21
    for net, xc in diffusions:
        if net in below:
            y = -0.45 - PITCH * below.index(net)
            shapes.box("m1", xc - 0.105, y - 0.145, xc + 0.105, m1_top)
            stack(shapes, xc, y)
        else:
            shapes.box("m1", xc - 0.105, min(first - 0.05, m1_top - 0.45), xc + 0.105, m1_top)
    for net, xs in groups:
        pad = pad_of(xs)
        y = pad_y + PITCH * above.index(net)
        shapes.square("via1", pad, pad_y, 0.19)
        shapes.box("m2", pad - 0.14, pad_y - 0.26, pad + 0.14, y + 0.26)
        shapes.square("via2", pad, y, 0.19)
    for zone, place in ((below, lambda i: -0.45 - PITCH * i), (above, lambda i: pad_y + PITCH * i)):
        extents = {}
        for net in zone:
            xs = [xc for n, xc in diffusions if n == net] if zone is below else \
                [pad_of(g) for n, g in groups if n == net]
            if net in TRUNKS:
                xs.append(trunk_x(net))
            left, right = (0, WIDTH) if net in BUSES | SUPPLIES else (min(xs) - 0.15, max(xs) + 0.15)
            if right - left < 0.75:
                left, right = (left + right) / 2 - 0.375, (left + right) / 2 + 0.375
            extents[net] = (left, right)

        # a true and complement track side by side run the same length
        for pair in MATCHED:
            if all(net in extents for net in pair):
                union = (min(extents[net][0] for net in pair), max(extents[net][1] for net in pair))
                extents.update((net, union) for net in pair)
        for i, net in enumerate(zone):
            left, right = extents[net]
            shapes.box("m3", left, place(i) - 0.1, right, place(i) + 0.1)
            tracks[net].append((place(i), left, right))
    return shapes, tracks


def activ_space(lower, upper):
    wells = {"p": 1, "ntap": 1, "n": 0, "ptap": 0}
    if wells[lower] != wells[upper]:
        return 0.62
    if {lower, upper} == {"ntap", "p"}:
        return 0.5
    if {lower, upper} == {"ptap", "n"}:
        return 0.3
    return SPACE["activ"]


def build_slice(layout):
    cell = layout.create_cell("igurin_column_pair_slice")
    placed, y, below = [], 0.0, None
    for name, kind, w, l, text in reversed(STRIPS):
        shapes, tracks = draw_tap(kind, text) if kind in ("ntap", "ptap") else draw_devices(name, kind, w, l, text)
        if below is not None:
            lower_shapes, lower_y, lower_kind = below
            need = 0.0
            for layer, space in SPACE.items():
                top, bottom = lower_shapes.extent(layer), shapes.extent(layer)
                if top and bottom:
                    gap = activ_space(lower_kind, kind) if layer == "activ" else space
                    need = max(need, lower_y + top[1] + gap - bottom[0])
            y = round(need / 0.005 + 0.5) * 0.005
        else:
            y = -min(shapes.extent(layer)[0] for layer in shapes.boxes)
        placed.append((name, kind, w, y, shapes, tracks))
        below = (shapes, y, kind)
    height = max(y + s.extent(layer)[1] for _, _, _, y, s, _ in placed for layer in SPACE if s.extent(layer)) + 0.3

    # n-wells over each run of pmos and n-tap strips
    runs, current = [], None
    for name, kind, w, y, shapes, tracks in placed:
        if kind in ("p", "ntap"):
            current = [y - 0.31, y + w + 0.31] if current is None else [current[0], y + w + 0.31]
        elif current is not None:
            runs.append(current)
            current = None
    if current is not None:
        runs.append(current)

    shapes_all = Shapes()
    for low, high in runs:
        shapes_all.box("nwell", 0, low, WIDTH, high)
    tracks_all = defaultdict(list)
    for name, kind, w, y, shapes, tracks in placed:
        for layer, boxes in shapes.boxes.items():
            for x1, y1, x2, y2 in boxes:
                shapes_all.box(layer, x1, y1 + y, x2, y2 + y)
        for net, found in tracks.items():
            tracks_all[net] += [(ty + y, left, right) for ty, left, right in found]

    # trunks join every track of a net; ports run on to the slice edge
    spans = {}
    for net, found in tracks_all.items():
        if len(found) > 1 or net in TOP_PORTS + BOTTOM_PORTS:
            assert net in TRUNKS, f"{net} needs a trunk"
            ys = [ty for ty, _, _ in found]
            spans[net] = [0.0 if net in BOTTOM_PORTS else min(ys) - 0.15, height if net in TOP_PORTS else max(ys) + 0.15]
    for net in SUPPLIES:
        spans[net] = [0.0, height]
    for pair in MATCHED:
        low, high = min(spans[net][0] for net in pair), max(spans[net][1] for net in pair)
        for net in pair:
            spans[net] = [low, high]
    for net, (low, high) in spans.items():
        for other, (o_low, o_high) in spans.items():
            if other != net and TRUNKS[other] == TRUNKS[net]:
                assert high + 0.21 < o_low or o_high + 0.21 < low, f"trunks {net} and {other} overlap"
        x = trunk_x(net)
        shapes_all.box("m4", x - 0.1, low, x + 0.1, high)
        for ty, _, _ in tracks_all[net]:
            shapes_all.square("via3", x, ty, 0.19)
    for layer, boxes in shapes_all.boxes.items():
        index = layout.layer(*LAYERS[layer])
        for x1, y1, x2, y2 in boxes:
            cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    return cell, height, tracks_all


def label(top, layout, layer, name, x, y):
    index = layout.layer(*LAYERS[layer + "pin"])
    top.shapes(index).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(index).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("igurin_column_pair")
    slice_cell, height, tracks = build_slice(layout)

    # right slice mirrored about the shared edge
    top.insert(db.DCellInstArray(slice_cell.cell_index(), db.DTrans()))
    top.insert(db.DCellInstArray(slice_cell.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(2 * WIDTH, 0))))

    for side, mirror in (("L", False), ("R", True)):
        for net in TOP_PORTS + BOTTOM_PORTS:
            x = trunk_x(net)
            y = height - 0.2 if net in TOP_PORTS else 0.2
            label(top, layout, "m4", net + side, 2 * WIDTH - x if mirror else x, y)
    for net in sorted(BUSES | SUPPLIES):
        y, left, right = max(tracks[net], key=lambda t: t[2] - t[1])
        label(top, layout, "m3", net, left + 0.2, y)
    layout.write(path)


# klayout -zz -r passes the file name as -rd output=FILE
if __name__ == "__main__":
    main(globals().get("output") or (sys.argv[1] if len(sys.argv) > 1 else "build/igurin_column_pair.gds"))
