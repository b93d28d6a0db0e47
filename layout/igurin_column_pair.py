import sys
from collections import Counter, defaultdict

try:
    import pya as db
except ImportError:
    import klayout.db as db

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0), "nwell": (31, 0),
    "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0),
    "m3pin": (30, 2), "m4pin": (50, 2), "m3text": (30, 25), "m4text": (50, 25),
}
WIDTH = 6.0
PITCH = 0.42
# the metal1 to metal3 spacing sets how close two strips' routing may come, and activ that of the devices
SPACE = {"activ": 0.21, "poly": 0.18, "m1": 0.18, "m2": 0.21, "m3": 0.22}
BUSES = {"PCHB", "RSELB1", "RSELB0", "WSEL1", "WSEL0", "SAE", "WEN"}
SUPPLIES = {"VDD", "VSS"}

# strips from the array edge down: name, kind, finger width, length, diffusion and gate nets
# the bitline part keeps each column within its own 3 um, with the write driver beside the write pass gates
STRIPS = [
    ("ntap_top", "ntap", 0.36, 0, "VDD"),
    ("precharge", "p", 1.0, 0.13, "BL0 PCHB VDD PCHB BLB0 | BL1 PCHB VDD PCHB BLB1"),
    # the data inverter's pmos fills the gap between the columns' equalizers
    ("equalize", "p", 0.6, 0.13, "[0.5/0.13] BL0 PCHB BLB0 | dinb DIN VDD | [0.5/0.13] BL1 PCHB BLB1"),
    ("write_hold", "p", 0.6, 0.13, "WD WEN VDD WEN WDB | [0.4/0.13] WD WDB VDD WD WDB"),
    ("ntap_write", "ntap", 0.36, 0, "VDD"),
    ("ptap_write", "ptap", 0.36, 0, "VSS"),
    ("write_mux", "n", 1.0, 0.13, "BL0 WSEL0 WD | WDB WSEL0 BLB0 | BL1 WSEL1 WD | WDB WSEL1 BLB1"),
    ("write_pull", "n", 2.0, 0.13, "WDB DIN tail dinb WD | tail WEN VSS | [0.3/0.13] dinb DIN VSS"),
    ("ptap_mux", "ptap", 0.36, 0, "VSS"),
    ("ntap_mux", "ntap", 0.36, 0, "VDD"),
    # the data lines cross from column to column here, below a supply track that keeps them off the bitlines
    ("read_mux", "p", 0.6, 0.13, "BL0 RSELB0 DL | DLB RSELB0 BLB0 | BL1 RSELB1 DL | DLB RSELB1 BLB1"),
    ("precharge_data", "p", 1.0, 0.13, "DL PCHB VDD PCHB DLB"),
    ("equalize_data", "p", 0.5, 0.13, "DL PCHB DLB"),
    # both mirrors' loads in one row, each in common centroid with its diode at the ends
    ("loads", "p", 6.5, 0.16, "da da VDD da S1 da VDD da da | db db VDD db S1B db VDD db db"),
    # the mirror gates' pull-ups sit at both ends of the equalizer chain
    ("stage1_reset", "p", 0.3, 0.13, "da SAE VDD SAE da SAE S1 SAE S1B SAE db SAE VDD SAE db"),
    ("ntap_reset", "ntap", 0.36, 0, "VDD"),
    # input_a is drawn upside down, so that both input rows face the tie between them alike
    # a dummy has gate, source and drain on one net, the only kind that lvs drops
    ("input_a", "n", 1.925, 0.13, "ta ta ta DL da DL ta DLB S1 DLB ta DLB S1 DLB ta DL da DL ta ta ta"),
    ("ptap_input", "ptap", 0.36, 0, "VSS"),
    ("input_b", "n", 1.925, 0.13, "tb tb tb DLB db DLB tb DL S1B DL tb DL S1B DL tb DLB db DLB tb tb tb"),
    ("tails", "n", 1.5, 0.3, "ta SAE ka ramp VSS ramp kb SAE tb"),
    # the enable delay sits in three rows beside the tails and the second stage, with the ramp on its own trunk
    ("tails_long", "n", 0.4, 0.5, "[0.3/0.13] saed ramp VSS | [0.3/0.6] ta SAE VSS SAE tb | [0.45/0.5] ramp SAE VSS"),
    ("stage2_pair", "n", 1.0, 0.4, "t2 S1 SOB S1 t2 S1B SO S1B t2"),
    ("stage2_tail", "n", 2.0, 0.13, "t2 saed VSS | [1.0/1.0] VSS ramp VSS"),
    ("ptap_stage2", "ptap", 0.36, 0, "VSS"),
    ("ntap_stage2", "ntap", 0.36, 0, "VDD"),
    ("delay_pullup", "p", 2.0, 0.13, "saed ramp VDD | [1.0/0.13] ramp SAE VDD"),
    ("stage2_load", "p", 1.0, 0.13, "VDD SO SOB SO VDD SOB SO SOB VDD"),
    ("output_reset", "p", 0.5, 0.13, "SO SAE VDD SAE SOB"),
    ("ptap_bottom", "ptap", 0.36, 0, "VSS"),
]
FLIPPED = {"input_a"}
# segment centres of the strips that follow the columns
PLACES = {
    "precharge": (1.5, 4.5),
    "tails_long": (0.93, 3.0, 5.0),
    "equalize": (1.5, 3.0, 4.5),
    "write_mux": (0.95, 2.05, 3.95, 5.05),
    "read_mux": (0.95, 2.05, 3.95, 5.05),
}

# vertical metal4 trunks on a grid of WIDTH / 14, seven places a column, with each column's bitlines
# at its own places and a supply between the columns and at both slice edges
# true and complement nets sit at mirrored places, and nets that move during a read stay apart
TRUNKS = {
    "VDD": 0, "VSS": 13,
    "BL0": 1, "WD": 2, "PCHB": 3, "WDB": 4, "BLB0": 5, "DIN": 7, "BL1": 8, "dinb": 9, "WEN": 10, "BLB1": 12,
    "ta": 1, "S1": 2, "DL": 3, "da": 4, "SAE": 6, "db": 9, "DLB": 10, "S1B": 11, "tb": 12,
    "t2": 1, "SO": 3, "saed": 5, "ramp": 8, "SOB": 10,
}
# supply trunks beside the trunks of other nets: net, place, and the strips between which they run
SHIELDS = [
    ("VSS", 6, "ntap_top", "ntap_mux"),
    # the precharge trunk sits midway between each column's bitlines, and below the read mux it
    # splits in two beside the data lines, so that true and complement see the same precharge edge
    ("PCHB", 4, "read_mux", "equalize_data"),
    ("PCHB", 9, "read_mux", "equalize_data"),
    # stubs beside the outer bitlines match those beside the inner ones over the read mux
    ("PCHB", 2, "read_mux", "read_mux"),
    ("PCHB", 11, "read_mux", "read_mux"),
]
# the lowest strip that a trunk serves, where shields take over
LOWEST = {"PCHB": "read_mux"}
# tracks drawn in a strip whose devices do not use the net: strip, zone and net
EXTRA = {"read_mux": ("above", "PCHB")}
# track order under and over a strip; names joined by + share one track, and a supply not used
# by the strip is a shield track across the slice
ORDER = {
    "precharge": ("BL0+BLB0+BL1+BLB1 VDD", ""),
    "equalize": ("BL0+BLB0+BL1+BLB1 VDD dinb", ""),
    "write_mux": ("BL0+BLB0+BL1+BLB1 WD WDB", ""),
    "read_mux": ("BL0+BLB0+BL1+BLB1 VDD DL DLB", ""),
    "precharge_data": ("DL+DLB VDD", ""),
    "input_a": ("da ta S1", "DL ta DLB"),
    "input_b": ("db tb S1B", "DLB tb DL"),
    "loads": ("VDD da+db S1+S1B", "da+db"),
    "stage1_reset": ("da+db S1 S1B VDD", ""),
    "tails": ("", "SAE VSS ramp"),
    "tails_long": ("", "SAE VSS ramp"),
    "stage2_pair": ("SOB SO VSS t2", ""),
    "output_reset": ("SO+SOB VDD", ""),
}
# buses reach both slice edges only in these strips, where they join the mirrored slice
# the precharge tracks in the bitline part cross all four bitlines alike
HOME = {"PCHB": ("precharge", "equalize", "read_mux"), "SAE": ("tails",), "WEN": ("write_hold",)}
# tracks that also reach a second trunk of their net
REACH = {("precharge_data", "PCHB"): (4, 9), ("equalize_data", "PCHB"): (4, 9)}
MATCHED = [("BL0", "BLB0"), ("BL1", "BLB1"), ("DL", "DLB"), ("WD", "WDB"), ("da", "db"), ("S1", "S1B"),
           ("ta", "tb"), ("SO", "SOB")]
TOP_PORTS = ["BL0", "BLB0", "BL1", "BLB1"]
BOTTOM_PORTS = ["DIN", "SO", "SOB"]
CENTER = WIDTH / 2


# a gate group's contact sits at its centre, over the middle diffusion when the group is even,
# so that the gate net couples alike to both ends of the group
def pad_of(xs):
    return round(sum(xs) / len(xs) / 0.005) * 0.005


def place_x(index):
    return round((index + 0.5) * WIDTH / 14 / 0.005) * 0.005


def trunk_x(net):
    return place_x(TRUNKS[net])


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


def parse(text, w=0, l=0):
    """Segments of a strip as (nets, finger width, length); a segment may open with its own [w/l]."""
    segments = []
    for part in text.split("|"):
        words = part.split()
        size = (w, l)
        if words[0].startswith("["):
            size = tuple(float(value) for value in words.pop(0).strip("[]").split("/"))
        segments.append((words, *size))
    return segments


def terminal_counts():
    counts = Counter()
    for name, kind, w, l, text in STRIPS:
        if kind in ("p", "n"):
            for segment, _, _ in parse(text):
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


def segment_starts(name, segments):
    widths = [0.3 + (0.38 + l) * len(segment[1::2]) for segment, _, l in segments]
    if name in PLACES:
        return [round((centre - width / 2) / 0.005) * 0.005 for centre, width in zip(PLACES[name], widths)]
    total = sum(widths) + 0.3 * (len(segments) - 1)
    x = round((CENTER - total / 2) / 0.005) * 0.005
    starts = []
    for width in widths:
        starts.append(x)
        x += width + 0.3
    return starts


def zone_slots(nets, order):
    """Track places of a zone's nets, as lists of nets that share a track."""
    slots, placed = [], set()
    for word in order.split():
        slot = [net for net in word.split("+") if net in nets or net in SUPPLIES]
        if slot:
            slots.append(slot)
            placed.update(slot)
    slots += [[net] for net in nets if net not in placed]
    return slots


def draw_devices(name, kind, w, l, text):
    shapes = Shapes()
    segments = parse(text, w, l)
    starts = segment_starts(name, segments)
    low, high = (0.31, WIDTH - 0.18) if kind == "p" else (0.15, WIDTH - 0.15)
    diffusions, gates = [], []
    for (segment, seg_w, seg_l), x in zip(segments, starts):
        start = x
        assert x >= low, f"{name} starts at {x:.2f} um"
        for i, net in enumerate(segment):
            if i % 2 == 0:
                diffusions.append((net, x + 0.15, seg_w))
                x += 0.34 if i < len(segment) - 1 else 0.3
            else:
                gates.append((net, x + seg_l / 2, seg_w, seg_l))
                x += seg_l + 0.04
        assert x <= high + 1e-9, f"{name} ends at {x:.2f} um"
        shapes.box("activ", start, 0, x, seg_w)
        if kind == "p":
            shapes.box("psd", start - 0.18, -0.3, x + 0.18, seg_w + 0.3)

    # diffusion contacts in one column a region
    def contacts(width):
        count = max(1, int((width - 0.3) / 0.36 + 1e-9) + 1)
        first = round((width - 0.16 - 0.36 * (count - 1)) / 2 / 0.005) * 0.005
        return count, first, first + 0.36 * (count - 1) + 0.21

    for net, xc, seg_w in diffusions:
        count, first, _ = contacts(seg_w)
        for i in range(count):
            shapes.box("cont", xc - 0.08, first + 0.36 * i, xc + 0.08, first + 0.36 * i + 0.16)

    # gates joined by a poly strap over the strip, one contact a group
    groups = []
    for net, xc, seg_w, seg_l in gates:
        shapes.box("poly", xc - seg_l / 2, -0.18, xc + seg_l / 2, w + 0.36)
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
    below = list(dict.fromkeys(net for net, _, _ in diffusions if COUNTS[net] > 1 or net in SUPPLIES))
    above = list(dict.fromkeys(net for net, _ in groups))
    if name in EXTRA:
        (below if EXTRA[name][0] == "below" else above).append(EXTRA[name][1])
    orders = ORDER.get(name, ("", ""))
    below_slots, above_slots = zone_slots(below, orders[0]), zone_slots(above, orders[1])
    slot_of = {}
    for zone, slots, place in ((below, below_slots, lambda i: -0.45 - PITCH * i),
                               (above, above_slots, lambda i: pad_y + PITCH * i)):
        for i, slot in enumerate(slots):
            for net in slot:
                slot_of[(zone is below, net)] = (place(i), len(slot) > 1)
    for net, xc, seg_w in diffusions:
        _, first, m1_top = contacts(seg_w)
        if (True, net) in slot_of:
            y = slot_of[(True, net)][0]
            shapes.box("m1", xc - 0.105, y - 0.145, xc + 0.105, m1_top)
            stack(shapes, xc, y)
        else:
            shapes.box("m1", xc - 0.105, min(first - 0.05, m1_top - 0.45), xc + 0.105, m1_top)
    for net, xs in groups:
        pad = pad_of(xs)
        y = slot_of[(False, net)][0]
        shapes.square("via1", pad, pad_y, 0.19)
        shapes.box("m2", pad - 0.14, pad_y - 0.26, pad + 0.14, y + 0.26)
        shapes.square("via2", pad, y, 0.19)
    for is_below, slots in ((True, below_slots), (False, above_slots)):
        extents = {}
        for slot in slots:
            for net in slot:
                xs = [xc for n, xc, _ in diffusions if n == net] if is_below else \
                    [pad_of(g) for n, g in groups if n == net]
                if (name, net) in REACH:
                    xs += [place_x(index) for index in REACH[(name, net)]]
                elif net in TRUNKS:
                    xs.append(trunk_x(net))
                if net in SUPPLIES or (net in BUSES and name in HOME.get(net, (name,))):
                    left, right = 0, WIDTH
                else:
                    left, right = min(xs) - 0.15, max(xs) + 0.15
                if right - left < 0.75:
                    left, right = (left + right) / 2 - 0.375, (left + right) / 2 + 0.375
                extents[net] = (left, right)

        # a true and complement track side by side run the same length
        for pair in MATCHED:
            if all(net in extents for net in pair) and not slot_of[(is_below, pair[0])][1]:
                union = (min(extents[net][0] for net in pair), max(extents[net][1] for net in pair))
                extents.update((net, union) for net in pair)
        for slot in slots:
            for net in slot:
                left, right = extents[net]
                # a track end near the slice edge would come too close to its mirror image
                if 0 < left < 0.12 or right > WIDTH - 0.12 and right < WIDTH:
                    assert net in SUPPLIES | BUSES, f"{name}: track {net} reaches the slice edge"
                    left, right = (0 if left < 0.12 else left), (WIDTH if right > WIDTH - 0.12 else right)
                y = slot_of[(is_below, net)][0]
                shapes.box("m3", left, y - 0.1, right, y + 0.1)
                tracks[net].append((y, left, right))
    if name in FLIPPED:
        flipped = Shapes()
        for layer, boxes in shapes.boxes.items():
            for x1, y1, x2, y2 in boxes:
                flipped.box(layer, x1, w - y1, x2, w - y2)
        shapes = flipped
        tracks = {net: [(w - y, left, right) for y, left, right in found] for net, found in tracks.items()}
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
    where = {name: (y, shapes) for name, kind, w, y, shapes, tracks in placed}
    spans = {}
    for net, found in tracks_all.items():
        if len(found) > 1 or net in TOP_PORTS + BOTTOM_PORTS:
            assert net in TRUNKS, f"{net} needs a trunk"
            ys = [ty for ty, _, _ in found]
            if net in LOWEST:
                ys = [ty for ty in ys if ty >= where[LOWEST[net]][0]]
            spans[net] = [0.0 if net in BOTTOM_PORTS else min(ys) - 0.15, height if net in TOP_PORTS else max(ys) + 0.15]
    for net in SUPPLIES:
        spans[net] = [0.0, height]
    for pair in MATCHED:
        low, high = min(spans[net][0] for net in pair), max(spans[net][1] for net in pair)
        for net in pair:
            spans[net] = [low, high]
    trunks = [(net, TRUNKS[net], low, high) for net, (low, high) in spans.items()]

    # shields run from the top of one strip to the bottom of another
    for net, index, upper, lower in SHIELDS:
        y_upper, shapes_upper = where[upper]
        y_lower, shapes_lower = where[lower]
        low = y_lower + min(shapes_lower.extent(layer)[0] for layer in ("m3", "activ") if shapes_lower.extent(layer)) - 0.05
        high = y_upper + max(shapes_upper.extent(layer)[1] for layer in ("m3", "activ") if shapes_upper.extent(layer)) + 0.05
        trunks.append((net, index, low, high))
    # supply trunks in the free places shield the moving nets and give true and complement alike metal
    trunks += fillers(trunks, tracks_all, height)
    for net, index, low, high in trunks:
        for other, other_index, other_low, other_high in trunks:
            if (other, other_low) != (net, low) and other_index == index:
                assert high + 0.21 < other_low or other_high + 0.21 < low, f"trunks {net} and {other} overlap"
        x = place_x(index)
        shapes_all.box("m4", x - 0.1, low, x + 0.1, high)
        for ty, left, right in tracks_all[net]:
            if low + 0.145 <= ty <= high - 0.145 and left + 0.1 <= x <= right - 0.1:
                shapes_all.square("via3", x, ty, 0.19)
            elif net not in SUPPLIES:
                assert not (low <= ty <= high and (left - 0.3 < x < right + 0.3)), f"{net} track ends at its trunk"

    for layer, boxes in shapes_all.boxes.items():
        index = layout.layer(*LAYERS[layer])
        for x1, y1, x2, y2 in boxes:
            cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    return cell, height, tracks_all


def fillers(trunks, tracks, height):
    """Supply trunks in every free stretch of every place that crosses a supply track."""
    found = []
    for index in range(14):
        taken = sorted((low, high) for _, other, low, high in trunks if other == index)
        edges = [(-1.0, 0.3 - 0.22)] + taken + [(height - 0.3 + 0.22, height + 1)]
        for (_, start), (end, _) in zip(edges, edges[1:]):
            low, high = start + 0.22, end - 0.22
            if high - low < 0.8:
                continue
            crossings = {net: [y for y, _, _ in tracks[net] if low + 0.15 <= y <= high - 0.15] for net in SUPPLIES}
            net = max(sorted(SUPPLIES), key=lambda name: len(crossings[name]))
            if crossings[net]:
                found.append((net, index, low, high))
    return found


def label(top, layout, layer, name, x, y):
    index = layout.layer(*LAYERS[layer + "pin"])
    top.shapes(index).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(index).insert(db.DText(name, db.DTrans(db.DVector(x, y))))
    top.shapes(layout.layer(*LAYERS[layer + "text"])).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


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
