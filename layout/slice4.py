# slice4 layout
import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from subcircuits import read_text

WIDTH = 5.0

# Signal Metal1 keeps this far from a column side, clear of the boundary rail
EDGE = 0.285

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0), "nwell": (31, 0),
          "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0)}
TEXTS = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25)}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
text_layer = {name: layout.layer(*number) for name, number in TEXTS.items()}

column = layout.create_cell("slice4_column")
rail_cell = layout.create_cell("slice4_rail")
top = layout.create_cell("slice4")
prototypes = {}


class LayoutError(Exception):
    pass


# ---------------------------------------------------------------------------
# Sizes from the cell netlists

def read_cell(name):
    path = ROOT / "cells" / f"{name}.spice"
    cells = read_text(path.read_text(), path)
    if name not in cells:
        raise LayoutError(f"{path} holds no subcircuit {name}")
    return {device.name: device for device in cells[name].devices}


CELLS = {name: read_cell(name) for name in ("precharge", "senseamp", "writedrv")}


def device(cell, name):
    found = CELLS[cell].get(name)
    if found is None:
        raise LayoutError(f"{cell}: the layout places {name}, which cells/{cell}.spice lacks")
    return found


def microns(value):
    return f"{round(value, 3):g}u"


# ---------------------------------------------------------------------------
# Drawing primitives

def box(name, x0, y0, x1, y1, cell=None):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    (cell or column).shapes(layer[name]).insert(db.DBox(round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))


# Half sizes of a via's landing on each metal: Metal2 and Metal4 run up the column, Metal3 across
LANDING = {"m1": (0.145, 0.105), "m2": (0.1, 0.145), "m3": (0.145, 0.1), "m4": (0.1, 0.145), "m5": (0.1, 0.145)}
UPRIGHT_M1 = (0.105, 0.145)
UPRIGHT_M3 = (0.1, 0.145)
RAIL_M1 = (0.105, 0.145)

# A Metal4 landing that no other Metal4 touches needs 0.144 um2
ISOLATED_M4 = (0.1, 0.36)


def via(level, x, y, lower=None, upper=None, cell=None):
    x, y = round(x / 0.005) * 0.005, round(y / 0.005) * 0.005
    box(f"via{level}", x - 0.095, y - 0.095, x + 0.095, y + 0.095, cell)
    for name, (half_x, half_y) in ((f"m{level}", lower or LANDING[f"m{level}"]),
                                   (f"m{level + 1}", upper or LANDING[f"m{level + 1}"])):
        box(name, x - half_x, y - half_y, x + half_x, y + half_y, cell)


def m2_pad(x, y, down=0.36, up=0.36):
    # A stacked via leaves an isolated Metal2 pad, which needs 0.144 um2.
    box("m2", x - 0.1, y - down, x + 0.1, y + up)


def m3_pad(x, y):
    box("m3", x - 0.36, y - 0.1, x + 0.36, y + 0.1)


def m1h(x0, x1, y):
    box("m1", x0, y - 0.13, x1, y + 0.13)


def m2v(x, y0, y1):
    y0, y1 = sorted((y0, y1))
    box("m2", x - 0.1, y0 - 0.145, x + 0.1, y1 + 0.145)


def m3h(x0, x1, y):
    x0, x1 = sorted((x0, x1))
    box("m3", x0 - 0.145, y - 0.1, x1 + 0.145, y + 0.1)


def poly_contact(x, y):
    box("poly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box("m1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)


# Non-VSS Metal1 that crosses a column side, where the boundary rail must stop
crossings = []


def crossing(y0, y1):
    crossings.append((min(y0, y1), max(y0, y1)))


def ptap(y0):
    box("psd", 0.25, y0 - 0.05, WIDTH - 0.25, y0 + 0.41)
    tap_row(y0)
    vss_lines.append(y0 + 0.18)


def ntap(y0):
    tap_row(y0)
    crossing(y0 + 0.03, y0 + 0.33)


def tap_row(y0):
    # Taps stop short of the column's sides, where the slice's end would cut the well's enclosure.
    box("activ", 0.3, y0, WIDTH - 0.3, y0 + 0.36)
    box("m1", 0, y0 + 0.03, WIDTH, y0 + 0.33)
    x = 0.5
    while x + 0.16 <= WIDTH - 0.37:
        box("cont", x, y0 + 0.1, x + 0.16, y0 + 0.26)
        x += 0.4


vss_lines = []


# ---------------------------------------------------------------------------
# Kit devices

class Placed:
    def __init__(self, active, poly, strips, gates):
        self.active, self.poly, self.strips, self.gates = active, poly, strips, gates


def prototype(kind, w, l, ng=1):
    key = (kind, w, l, ng)
    if key not in prototypes:
        cell = layout.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": str(ng)})
        shapes = lambda name: [shape.dbox for shape in cell.shapes(layer[name]).each()]
        active = db.DBox()
        for part in shapes("activ"):
            active += part
        poly = db.DBox()
        for part in shapes("poly"):
            poly += part
        gates = sorted({(part.left, part.bottom, part.right, part.top) for part in shapes("poly")})
        strips = sorted({(part.left, part.bottom, part.right, part.top) for part in shapes("m1")})
        prototypes[key] = (cell, active, poly, [db.DBox(*strip) for strip in strips], [db.DBox(*gate) for gate in gates])
    return prototypes[key]


def gate_offset(kind, w, l="0.13u"):
    _, active, poly, _, _ = prototype(kind, w, l)
    return poly.center().x - active.left


def mos(kind, w, l, x, y, turned=False, ng=1):
    # place a PCell with its Activ corner at (x, y)
    cell, active, poly, strips, gates = prototype(kind, w, l, ng)
    turn = db.DCplxTrans(1, 90 if turned else 0, False, 0, 0)
    shifted = turn * active
    place = db.DCplxTrans(1, 90 if turned else 0, False, x - shifted.left, y - shifted.bottom)
    column.insert(db.DCellInstArray(cell.cell_index(), place))
    order = (lambda box: (box.bottom, box.left)) if turned else (lambda box: (box.left, box.bottom))
    moved = sorted((place * strip for strip in strips), key=order)
    return Placed(place * active, place * poly, moved, sorted((place * gate for gate in gates), key=order))


# ---------------------------------------------------------------------------
# Sense amplifier: turned devices in rows, wired to vertical Metal2 tracks
print("slice4: sense amplifier")

SLOTS = {"L5": 0.45, "L4": 0.86, "L3": 1.27, "L2": 1.68, "L1": 2.09, "C": 2.5,
         "R1": 2.91, "R2": 3.32, "R3": 3.73, "R4": 4.14, "R5": 4.55}
CENTER = SLOTS["C"]
BL_X, BLB_X = 0.5, 4.5

# Metal2 tracks of each net. TAIL takes the middle, two slots clear of each MID track.
TRACKS = {
    "BL": [BL_X], "BLB": [BLB_X],
    "MID_BL": [SLOTS["R3"]], "MID_BLB": [SLOTS["L3"]],
    "TAIL": [CENTER],
    "OUT_BL": [SLOTS["R1"]], "OUT_BLB": [SLOTS["L1"]],
    "Q": [CENTER],
    "X_BL": [SLOTS["R4"]], "X_BLB": [SLOTS["L4"]],
    "SR": [SLOTS["L3"]], "SRB": [SLOTS["R3"]],
}
# The bitlines run at minimum width, narrower than in the bitcell, so that they keep 0.3 um
# from the boundary rails. Their centres stay where the bitcell has them.
TRACK_HALF = 0.1

# SAE crosses the slice on a Metal1 line and reaches the tails, the output resets and XEQM
# on one Metal4 spine in the middle, off the OUT tracks' Metal2 and alike to both halves.
METAL4_NETS = {"SAE": [CENTER]}
SUPPLY = "VDD"

# Clearances of a turned device's gate contact, from the Activ and from bars on that side
CONTACT_REACH = 0.40
CONTACT_TO_BAR = 0.485
ROW_GAP = 0.22
TAP_GAP = 0.42
WELL_GAP = 0.65
TAP_HEIGHT = 0.36
WELL_ENCLOSURE = 0.31
PAD_HALF = 0.36

# Each half of a row that holds two devices keeps its Metal1 and Metal2 to its own side of the middle
HALVES = {"left": (EDGE, CENTER - 0.09, CENTER - 0.205), "right": (CENTER + 0.09, WIDTH - EDGE, CENTER + 0.205)}


def spine(net, x):
    return min(METAL4_NETS[net], key=lambda spine_x: abs(spine_x - x))


class Part:
    def __init__(self, source, dummy_rail=None):
        self.device = source
        self.names = [source.name]
        self.name = source.name if dummy_rail is None else f"{source.name} dummy"
        self.kind = "nmos" if source.polarity == "n" else "pmos"
        self.finger_w = source.width_um / source.fingers
        self.ng = source.fingers
        self.w = microns(source.width_um)
        self.l = microns(source.length_um)
        self.dummy = dummy_rail
        _, active, poly, strips, gates = prototype(self.kind, self.w, self.l, self.ng)
        if len(gates) != self.ng or len(strips) < self.ng + 1:
            raise LayoutError(f"{self.name}: the {self.kind} PCell drew {len(gates)} gates for ng={self.ng}")
        # Turned, the PCell's height becomes the row's width and its width the row's height.
        self.across = active.height()
        self.height = active.width()
        if dummy_rail is not None:
            self.gate, self.nets = dummy_rail, [dummy_rail] * (self.ng + 1)
        else:
            self.gate = source.gate
            self.nets = [source.source if index % 2 == 0 else source.drain for index in range(self.ng + 1)]


class Option:
    def __init__(self, side, contact, kind, target, bars, cost):
        self.side, self.contact, self.kind, self.target, self.bars, self.cost = side, contact, kind, target, bars, cost


class Row:
    def __init__(self, parts, well):
        self.parts, self.well = parts, well
        self.bottom = self.top = None


# ---------------------------------------------------------------------------
# Plan of the rows, from the bottom edge up

def sense(name):
    return device("senseamp", name)


def finger_stack(a_side, b_side, rail):
    # D A B B A D, with a dummy at each end shorted on the rail. Every finger keeps its own
    # drain, because a drain shared by the two B fingers would leave the A side with twice
    # the drain junction and wire.
    first = sense(a_side[0])
    stack = [Part(first, dummy_rail=rail)] + [Part(sense(name)) for name in (a_side[0], b_side[0], b_side[1], a_side[1])]
    stack.append(Part(first, dummy_rail=rail))
    fingers = {(round(found.width_um, 4), round(found.length_um, 4), found.fingers)
               for found in map(sense, a_side + b_side)}
    if len(fingers) != 1 or next(iter(fingers))[2] != 1:
        raise LayoutError(f"{', '.join(a_side + b_side)}: the fingers of a common-centroid pair must share "
                          f"one W and L, with ng=1")
    return stack


PLAN = [
    ("tap", "n"),
    ("rows", "p", ["XQP", "XKP", "XKBP"]),
    ("tap", "p"),
    ("rows", "n", ["XQN", "XKN", "XKBN", "XSETN", "XRSTN"]),
    ("pair", "n", ("XOBLBN", "XOBLN")),
    ("pair", "p", ("XSETP", "XRSTP")),
    ("pair", "p", ("XOBLBP", "XOBLP")),
    ("rows", "p", ["XRSOBL", "XRSOBLB"]),
    ("stack", "p", (("XLPBL1", "XLPBL2"), ("XLPBLB1", "XLPBLB2")), "apart"),
    ("tap", "n"),
    ("rows", "p", ["XEQM"]),
    ("line", "SAE"),
    ("stack", "n", (("XLNBL1", "XLNBL2"), ("XLNBLB1", "XLNBLB2")), "apart"),
    ("pair", "n", ("XCMBLB", "XCMBL")),
    ("tap", "p"),
    ("rows", "n", ["XTAIL1", "XTAIL2"]),
    ("stack", "n", (("XINBL1", "XINBL2"), ("XINBLB1", "XINBLB2"))),
]

# PMOS sources reach the supply taps on tracks beside the column's sides
SUPPLY_TRACKS = [SLOTS["L5"], SLOTS["R5"]]


def supply_tracks(row):
    return SUPPLY_TRACKS


def tracks_of(net, row):
    if net == SUPPLY:
        return SUPPLY_TRACKS
    return TRACKS.get(net, [])


# ---------------------------------------------------------------------------
# Choose each device's place, gate side and contacts

span = {}
pads = []
line_y = {}


def metal2_free(x, y0, y1, net=None):
    for (other, track_x), (low, high) in span.items():
        half = TRACK_HALF
        if other != net and abs(track_x - x) < 0.1 + half + 0.2099 and low - 0.21 < y1 and high + 0.21 > y0:
            return False
    for pad_x, low, high, other in pads:
        if other != net and abs(pad_x - x) < 0.4099 and low - 0.21 < y1 and high + 0.21 > y0:
            return False
    return True


def free_slots(y_center, net):
    return [x for x in SLOTS.values() if metal2_free(x, y_center - PAD_HALF, y_center + PAD_HALF, net)]


def bar_targets(net, row, side, contact, y_center, half):
    """Where a bar on net can end, for a gate on side with its contact at contact."""
    low_m1, high_m1, via_limit = HALVES[half] if half else (EDGE, WIDTH - EDGE, None)
    if net == "VSS":
        edge = WIDTH if side == "left" else 0.0
        if half and (edge == 0.0) != (half == "left"):
            return []
        return [("edge", edge)]
    if net in METAL4_NETS:
        if half:
            return []
        candidates, kind = free_slots(y_center, net), "stack"
    else:
        candidates, kind = tracks_of(net, row), "track"
    found = []
    for x in candidates:
        if x - 0.145 < low_m1 or x + 0.145 > high_m1:
            continue
        if half and (x > via_limit if half == "left" else x < via_limit):
            continue
        if side == "left" and x < contact + CONTACT_TO_BAR:
            continue
        if side == "right" and x > contact - CONTACT_TO_BAR:
            continue
        found.append((kind, x))
    return found


def contact_choices(part, row, side, low, high, gate_y, half):
    reach = low - CONTACT_REACH if side == "left" else high + CONTACT_REACH
    beyond = (lambda x: x <= reach) if side == "left" else (lambda x: x >= reach)
    low_m1, high_m1, via_limit = HALVES[half] if half else (EDGE, WIDTH - EDGE, None)
    inside = lambda x: low_m1 + 0.16 <= x <= high_m1 - 0.16
    net = part.gate
    choices = []
    if net in METAL4_NETS:
        if half:
            return []
        for x in free_slots(gate_y, net):
            if beyond(x) and inside(x):
                choices.append((x, "stack", spine(net, x), 2 + abs(x - reach) * 0.3))
        return choices
    for x in tracks_of(net, row):
        if beyond(x) and inside(x) and not (half and (x > via_limit if half == "left" else x < via_limit)):
            choices.append((x, "direct", x, abs(x - reach) * 0.3))
    if half:
        return choices
    for target in tracks_of(net, row):
        for x in free_slots(gate_y, net):
            if beyond(x) and inside(x):
                choices.append((x, "jog", target, 2 + abs(x - reach) * 0.3 + abs(target - x) * 0.1))
    return choices


def metal3_stub(x, target):
    # A Metal3 stub runs from the stack to its target and is at least 0.62 um long, growing
    # towards the middle of the column, away from the boundary rails.
    left, right = min(x - 0.1, target - 0.145), max(x + 0.1, target + 0.145)
    if right - left < 0.72:
        if (left + right) / 2 < CENTER:
            right = left + 0.72
        else:
            left = right - 0.72
    return left, right


def bridges(part, net):
    # A stub that is alone in its row joins a net's two spines: the driver's output bars and
    # the gates of devices whose bars need no stub.
    if len(METAL4_NETS[net]) < 2:
        return False
    return net == part.gate and not any(other in METAL4_NETS for other in part.nets)


def bridge_stub(net, x):
    return min(x - 0.1, METAL4_NETS[net][0] - 0.145), max(x + 0.1, METAL4_NETS[net][-1] + 0.145)


def bar_stub(part, net, x):
    if bridges(part, net):
        return bridge_stub(net, x)
    return metal3_stub(x, spine(net, x))


def stubs_clash(stubs):
    for index, (y_one, left_one, right_one) in enumerate(stubs):
        for y_two, left_two, right_two in stubs[index + 1:]:
            if abs(y_one - y_two) < 0.41 and left_one < right_two + 0.21 and left_two < right_one + 0.21:
                return True
    return False


def options(part, row, low, half=None):
    high = low + part.across
    low_m1, high_m1, _ = HALVES[half] if half else (EDGE, WIDTH - EDGE, None)
    if low < low_m1 or high > high_m1:
        return []
    gate_y, strip_ys = row_geometry(part, row)
    found = []
    if part.dummy is not None:
        return [Option("left" if low - CONTACT_REACH - 0.16 >= EDGE else "right", None, "dummy", None, [], 0)]
    for side in ("left", "right"):
        for contact, kind, target, cost in contact_choices(part, row, side, low, high, gate_y, half):
            stubs = []
            if kind == "stack" and bridges(part, part.gate):
                stubs.append((gate_y, *bridge_stub(part.gate, contact)))
            elif kind in ("jog", "stack"):
                stubs.append((gate_y, *metal3_stub(contact, target)))
            bars = []
            for net, strip_y in zip(part.nets, strip_ys):
                targets = bar_targets(net, row, side, contact, strip_y, half)
                if net in METAL4_NETS:
                    targets = [target for target in targets
                               if not stubs_clash(stubs + [(strip_y, *bar_stub(part, net, target[1]))])]
                if not targets:
                    break
                targets = [min(targets, key=lambda target: outside(target[1], low, high))]
                for kind_of_bar, x in targets:
                    if kind_of_bar == "stack":
                        stubs.append((strip_y, *bar_stub(part, net, x)))
                bars.append(targets)
            else:
                extension = sum(outside(x, low, high) for targets in bars for what, x in targets if what != "edge")
                total = cost + extension * 0.2 + abs((low + high) / 2 - CENTER) * 0.5
                found.append(Option(side, contact, kind, target, bars, total))
    return found


def outside(x, low, high):
    return max(0.0, low - x, x - high)


def row_geometry(part, row):
    _, active, _, strips, gates = prototype(part.kind, part.w, part.l, part.ng)
    # Turned 90 degrees, the PCell's x becomes the row's y
    strip_ys = sorted({round(row.bottom + strip.center().x - active.left, 4) for strip in strips})
    gate_ys = [row.bottom + gate.center().x - active.left for gate in gates]
    return sum(gate_ys) / len(gate_ys), strip_ys


def grid(low, high, step=0.01):
    count = int(round((high - low) / step))
    return [round(low + index * step, 3) for index in range(count + 1)]


# Devices whose gate stubs must leave on the side opposite their partner's, so that the
# stubs cross the BL and BLB halves of the column alike
OPPOSITE = {"XTAIL2": "XTAIL1"}
sides = {}


def best_option(part, row, low, half=None):
    choices = options(part, row, low, half)
    partner = sides.get(OPPOSITE.get(part.name))
    if partner is not None:
        choices = [choice for choice in choices if choice.side != partner] or choices
    return min(choices, key=lambda choice: choice.cost) if choices else None


def place_group(group_rows):
    parts = [row.parts[0] for row in group_rows]
    across = max(part.across for part in parts)
    best = None
    for low in grid(EDGE, WIDTH - EDGE - across):
        chosen = [best_option(part, row, low) for part, row in zip(parts, group_rows)]
        if any(choice is None for choice in chosen):
            continue
        cost = sum(choice.cost for choice in chosen)
        if best is None or cost < best[0]:
            best = (cost, low, chosen)
    if best is None:
        # Wide fingers whose gates leave on opposite sides cannot share one place, so each
        # finger shifts on its own and the two sides' centroids part by the shift.
        names = ", ".join(part.name for part in parts if part.dummy is None)
        print(f"slice4: {names} take a place each, as no common place fits fingers of W {parts[0].finger_w:.2f} um")
        placed = [place_single(part, row) for part, row in zip(parts, group_rows)]
        return [low for low, _ in placed], [choice for _, choice in placed]
    return [best[1]] * len(parts), best[2]


def place_single(part, row, half=None):
    best = None
    low_m1, high_m1, _ = HALVES[half] if half else (EDGE, WIDTH - EDGE, None)
    for low in grid(low_m1, high_m1 - part.across):
        choice = best_option(part, row, low, half)
        if choice is not None and (best is None or choice.cost < best[1].cost):
            best = (low, choice)
    if best is None and half is None:
        raise LayoutError(f"{part.name}: W {part.w}, L {part.l}, ng {part.ng} does not fit the {WIDTH:.2f} um column")
    return best


# ---------------------------------------------------------------------------
# Build the rows, a mirror pair in one row where both halves fit

items = []
groups = []
for entry in PLAN:
    if entry[0] == "rows":
        for name in entry[2]:
            items.append(("row", Row([Part(sense(name))], entry[1])))
    elif entry[0] == "pair":
        row = Row([Part(sense(name)) for name in entry[2]], entry[1])
        row.bottom = 0.0
        if all(place_single(part, row, half) for part, half in zip(row.parts, ("left", "right"))):
            items.append(("row", row))
        else:
            print(f"slice4: {' and '.join(entry[2])} take a row each, as they do not fit side by side")
            items += [("row", Row([part], entry[1])) for part in row.parts]
    elif entry[0] == "stack":
        rail = "VSS" if entry[1] == "n" else SUPPLY
        stack = finger_stack(list(entry[2][0]), list(entry[2][1]), rail)
        group = [Row([part], entry[1]) for part in stack]
        groups.append((group, entry[3:] == ("apart",)))
        items += [("row", row) for row in group]
    else:
        items.append(entry)

drawn = {name for kind, row in items if kind == "row" for part in row.parts if part.dummy is None for name in part.names}
missing = sorted(set(CELLS["senseamp"]) - drawn)
if missing:
    raise LayoutError(f"senseamp: the layout has no place for {', '.join(missing)}")
for kind, row in items:
    if kind == "row":
        for part in row.parts:
            if ("p" if part.kind == "pmos" else "n") != row.well:
                raise LayoutError(f"senseamp: {part.name} is planned in the wrong well")


# ---------------------------------------------------------------------------
# Stack the rows: heights from the devices, gaps from the wells

def well_of(item):
    kind, value = item
    if kind == "row":
        return value.well
    if kind == "tap":
        return "p" if value == "n" else "n"
    return None


y = 0.05
previous = None
taps = []
for item in items:
    kind, value = item
    well = well_of(item)
    if previous is not None and kind != "line" and previous[0] != "line":
        if well_of(previous) != well:
            y += WELL_GAP
        elif "tap" in (kind, previous[0]):
            y += TAP_GAP
        else:
            y += ROW_GAP
    if kind == "row":
        value.bottom = y
        value.top = y + max(part.height for part in value.parts)
        y = value.top
    elif kind == "tap":
        taps.append((value, y))
        y += TAP_HEIGHT
    else:
        line_y[value] = y + (WELL_GAP + 0.1) / 2
        y += WELL_GAP + 0.1
    previous = item
sa_top = y

rows = [value for kind, value in items if kind == "row"]
n_taps = [tap_y + 0.18 for kind, tap_y in taps if kind == "n"]

# ---------------------------------------------------------------------------
# Metal2 in use, first as each net's whole span, then as drawn pads

for row in rows:
    for part in row.parts:
        for net in set(part.nets) | {part.gate}:
            for x in tracks_of(net, row):
                low, high = span.get((net, x), (row.bottom, row.top))
                span[(net, x)] = (min(low, row.bottom), max(high, row.top))
bl_low = min(row.bottom for row in rows if any(part.gate in ("BL", "BLB") for part in row.parts))
for net, x in (("BL", BL_X), ("BLB", BLB_X)):
    span[(net, x)] = (bl_low, 1e3)
span[("Q", CENTER)] = (0, span[("Q", CENTER)][1])
for x in SUPPLY_TRACKS:
    span[(SUPPLY, x)] = (0, n_taps[-1] + 0.18)

# The SAE line climbs to the spine in the middle of the column.
sae_stack = (METAL4_NETS["SAE"][0], line_y["SAE"])
pads.append((sae_stack[0], sae_stack[1] - PAD_HALF, sae_stack[1] + PAD_HALF, "SAE"))

placements = {}


def reserve(part, row, choice):
    gate_y, strip_ys = row_geometry(part, row)
    if choice.kind in ("jog", "stack"):
        pads.append((choice.contact, gate_y - PAD_HALF, gate_y + PAD_HALF, part.gate))
    for targets, net, strip_y in zip(choice.bars, part.nets, strip_ys):
        for kind, x in targets:
            if kind == "stack":
                pads.append((x, strip_y - PAD_HALF, strip_y + PAD_HALF, net))


for group, apart in groups:
    if apart:
        # Each side's fingers sit under their own gate track, mirrored about the middle, so
        # no gate needs a jog. The dummies stay centred between them.
        placed = [place_single(row.parts[0], row) for row in group]
        lows, chosen = [low for low, _ in placed], [choice for _, choice in placed]
        for index in (0, -1):
            lows[index] = round(CENTER - group[index].parts[0].across / 2, 3)
    else:
        lows, chosen = place_group(group)

    # tie the two dummies to opposite sides, so that their rail bars pass MID_BL and MID_BLB alike
    for index, side in ((0, "left"), (-1, "right")):
        low, across = lows[index], group[index].parts[0].across
        room = {"left": low - CONTACT_REACH - 0.16 >= EDGE,
                "right": low + across + CONTACT_REACH + 0.16 <= WIDTH - EDGE}
        if not room[side]:
            side = "right" if side == "left" else "left"
        chosen[index] = Option(side, None, "dummy", None, [], 0)
    for row, low, choice in zip(group, lows, chosen):
        placements[(id(row), 0)] = (low, choice)
        reserve(row.parts[0], row, choice)
for row in rows:
    for index, part in enumerate(row.parts):
        if (id(row), index) not in placements:
            half = None if len(row.parts) == 1 else ("left", "right")[index]
            placements[(id(row), index)] = place_single(part, row, half)
            reserve(part, row, placements[(id(row), index)][1])
            sides[part.name] = placements[(id(row), index)][1].side

# ---------------------------------------------------------------------------
# Draw the rows

points = {}
metal4_points = {}
labels = {}


def connect(net, x, y):
    points.setdefault((net, x), []).append(y)


def stack_up(x, y, target_x, net, metal4):
    # via stack from a Metal1 landing to a Metal3 stub, which lands on a Metal2 track or a Metal4 spine
    via(1, x, y)
    m2_pad(x, y)
    pads.append((x, y - PAD_HALF, y + PAD_HALF, net))
    # The Metal3 landing stands upright, clear of the boundary rail beside the outer slots.
    via(2, x, y, upper=UPRIGHT_M3)
    left, right = metal3_stub(x, target_x)
    box("m3", left, y - 0.1, right, y + 0.1)
    if metal4:
        via(3, target_x, y, lower=UPRIGHT_M3)
        metal4_points.setdefault(net, []).append(y)
    else:
        via(2, target_x, y)
        connect(net, target_x, y)


def gate_contact(placed, contact, edge, gate_y):
    # extend every gate to a contact beside the Activ
    for gate in placed.gates:
        box("poly", contact, gate.bottom, edge, gate.top)
    low = min(gate.bottom for gate in placed.gates)
    high = max(gate.top for gate in placed.gates)
    box("poly", contact - 0.15, min(low, gate_y - 0.15), contact + 0.15, max(high, gate_y + 0.15))
    box("cont", contact - 0.08, gate_y - 0.08, contact + 0.08, gate_y + 0.08)
    box("m1", contact - 0.16, gate_y - 0.15, contact + 0.16, gate_y + 0.15)


def bridge(net, y):
    # join the two spines across the column
    box("m3", METAL4_NETS[net][0] - 0.145, y - 0.1, METAL4_NETS[net][-1] + 0.145, y + 0.1)
    for spine_x in METAL4_NETS[net]:
        via(3, spine_x, y)
        metal4_points.setdefault(net, []).append(y)


def draw_part(part, row, low, choice):
    placed = mos(part.kind, part.w, part.l, low, row.bottom, turned=True, ng=part.ng)
    high = low + part.across
    gate_y, strip_ys = row_geometry(part, row)
    side = choice.side
    sign = -1 if side == "left" else 1
    edge = low if side == "left" else high

    if part.dummy is not None:
        contact = edge + sign * CONTACT_REACH
        gate_contact(placed, contact, edge, gate_y)
        if part.dummy == "VSS":
            box("m1", 0.0 if side == "left" else WIDTH, row.bottom, high if side == "left" else low, row.top)
        else:
            track = min(supply_tracks(row), key=lambda x: abs(x - contact))
            # The blob keeps 0.22 um from the boundary rail, which it runs beside for over 1 um.
            box("m1", min(track - 0.105, low, contact - 0.16), row.bottom + 0.02,
                max(track + 0.105, high, contact + 0.16), row.top - 0.02)
            via(1, track, (row.bottom + row.top) / 2, lower=UPRIGHT_M1)
            connect(part.dummy, track, (row.bottom + row.top) / 2)
        return

    # contact the gate and reach its net
    contact = choice.contact
    gate_contact(placed, contact, edge, gate_y)
    if choice.kind == "direct":
        via(1, contact, gate_y)
        connect(part.gate, contact, gate_y)
    else:
        stack_up(contact, gate_y, choice.target, part.gate, choice.kind == "stack")
        if choice.kind == "stack" and bridges(part, part.gate):
            bridge(part.gate, gate_y)

    # run each source and drain bar to its tracks
    for strip, targets, net in zip(placed.strips, choice.bars, part.nets):
        strip_y = strip.center().y
        for kind, x in targets:
            if kind == "edge":
                box("m1", min(strip.left, x), strip.bottom, max(strip.right, x), strip.top)
                continue
            left, right = min(strip.left, x - 0.145), max(strip.right, x + 0.145)
            if right - left < 0.6:
                # A lone bar of a narrow device needs 0.09 um2, so it grows away from its gate.
                if side == "left":
                    right = left + 0.6
                else:
                    left = right - 0.6
                shift = max(0.0, EDGE - left) - max(0.0, right - (WIDTH - EDGE))
                left, right = left + shift, right + shift
            box("m1", left, strip.bottom, right, strip.top)
            if kind == "track":
                via(1, x, strip_y)
                connect(net, x, strip_y)
            else:
                stack_up(x, strip_y, spine(net, x), net, True)
                if bridges(part, net):
                    bridge(net, strip_y)


pads.clear()
pads.append((sae_stack[0], sae_stack[1] - PAD_HALF, sae_stack[1] + PAD_HALF, "SAE"))
for row in rows:
    for index, part in enumerate(row.parts):
        low, choice = placements[(id(row), index)]
        draw_part(part, row, low, choice)
        note = "dummy" if part.dummy is not None else f"gate {choice.side} {choice.kind}"
        print(f"slice4: {part.name:16s} W {part.w:>6s} L {part.l:>6s} ng {part.ng} at x {low:.2f} to "
              f"{low + part.across:.2f}, y {row.bottom:.2f} to {row.top:.2f}, {note}")

# draw taps and wells
for kind, tap_y in taps:
    if kind == "n":
        ntap(tap_y)
    else:
        ptap(tap_y)
well_rows = [(row.bottom, row.top) for row in rows if row.well == "p"] + \
            [(tap_y, tap_y + TAP_HEIGHT) for kind, tap_y in taps if kind == "n"]
well_rows.sort()
runs = []
for bottom, top_y in well_rows:
    if runs and bottom - runs[-1][1] < WELL_GAP:
        runs[-1][1] = max(runs[-1][1], top_y)
    else:
        runs.append([bottom, top_y])
for bottom, top_y in runs:
    box("nwell", 0, bottom - WELL_ENCLOSURE, WIDTH, top_y + WELL_ENCLOSURE)

# cover each PMOS row with one implant across the column, so that no notch is left between rows
for row in rows:
    if row.well == "p":
        box("psd", 0, row.bottom - 0.18, WIDTH, row.top + 0.18)

# run the global SAE line and join the supply taps
sae_y = line_y["SAE"]
box("m1", 0, sae_y - 0.13, WIDTH, sae_y + 0.13)
crossing(sae_y - 0.13, sae_y + 0.13)
for tap_y in n_taps:
    for x in SUPPLY_TRACKS:
        via(1, x, tap_y)
        connect(SUPPLY, x, tap_y)
sae_x, sae_stack_y = sae_stack
via(1, sae_x, sae_stack_y)
m2_pad(sae_x, sae_stack_y)
via(2, sae_x, sae_stack_y, upper=UPRIGHT_M3)
m3_pad(sae_x, sae_stack_y)
via(3, sae_x, sae_stack_y, lower=UPRIGHT_M3)
metal4_points.setdefault("SAE", []).append(sae_stack_y)

# draw the Metal4 spines
for net, spines in METAL4_NETS.items():
    ys = metal4_points.get(net, [])
    for x in spines:
        box("m4", x - 0.1, min(ys) - 0.145, x + 0.1, max(ys) + 0.145)

# label the probed nets of each column on their tracks
for net in ("SR", "SRB", "OUT_BL", "OUT_BLB", "X_BL", "X_BLB", "TAIL", "MID_BL", "MID_BLB"):
    x = TRACKS[net][0]
    labels[net] = ("m2", x, min(points[(net, x)]))


# ---------------------------------------------------------------------------
# N and P rows of upright devices with three Metal1 levels between them

def upright(cell, name, limit=0.2):
    found = device(cell, name)
    if found.fingers != 1:
        raise LayoutError(f"{cell}: {name} has ng={found.fingers}, and the {cell} rows draw one finger a device")
    if found.length_um > limit + 1e-9:
        raise LayoutError(f"{cell}: {name} at L {found.length_um:.2f} um does not fit its 1.10 um slot (L at most {limit:.2f} um)")
    return found


def upright_height(cell, names):
    heights = []
    for name in names:
        found = upright(cell, name)
        kind = "nmos" if found.polarity == "n" else "pmos"
        heights.append(prototype(kind, microns(found.width_um), microns(found.length_um))[1].height())
    return max(heights)


class PairRow:
    def __init__(self, base, flipped, n_height=0.3, p_height=0.3):
        self.base, self.flipped = base, flipped
        self.n0 = 0.72
        self.n1 = self.n0 + n_height
        self.level = {"n": self.n1 + 0.34}
        self.level["m"] = self.level["n"] + 0.5
        self.level["p"] = self.level["n"] + 1.0
        self.p0 = self.level["p"] + 0.34
        self.p1 = self.p0 + p_height
        self.rail = self.p1 + 0.42
        self.total = self.rail + 0.36

    def y(self, offset):
        return self.base + (self.total - offset if self.flipped else offset)

    def at(self, name):
        return self.y(self.level[name])

    def place(self, cell, name, center):
        found = upright(cell, name)
        kind = "nmos" if found.polarity == "n" else "pmos"
        w, l = microns(found.width_um), microns(found.length_um)
        height = prototype(kind, w, l)[1].height()
        start, end = (self.n0, self.n0 + height) if kind == "nmos" else (self.p1 - height, self.p1)
        return mos(kind, w, l, center - gate_offset(kind, w, l), min(self.y(start), self.y(end)))

    def neck(self, placed, level):
        # extend the gate to its contact level
        edge = placed.active.top if self.towards_channel(placed) > 0 else placed.active.bottom
        box("poly", placed.poly.left, edge, placed.poly.right, self.at(level))

    def towards_channel(self, placed):
        middle = self.at("m")
        return 1 if placed.active.center().y < middle else -1

    def contact(self, x, level, to_metal2=False):
        y = self.at(level)
        low, high = {"n": (-0.27, 0.15), "m": (-0.15, 0.15), "p": (-0.15, 0.27)}[level]
        box("poly", x - 0.15, self.y(self.level[level] + low), x + 0.15, self.y(self.level[level] + high))
        box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        if to_metal2:
            box("m1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)
            via(1, x, y)
        else:
            box("m1", x - 0.08, y - 0.13, x + 0.08, y + 0.13)
        return y

    def gate(self, placed, gate_x, level, to_metal2=False):
        self.neck(placed, level)
        return self.contact(gate_x, level, to_metal2)

    def to_rail(self, placed, strip_index, rail):
        strip = placed.strips[strip_index]
        rail_y = self.y(0.18) if rail == "n" else self.y(self.rail + 0.18)
        box("m1", strip.left, strip.center().y, strip.right, rail_y)

    def joined(self, n_device, p_device, strip_index):
        low, high = sorted((n_device.strips[strip_index], p_device.strips[strip_index]), key=lambda strip: strip.bottom)
        box("m1", low.left, low.bottom, low.right, high.top)


def inverter(row, center, drain, level, n_name, p_name):
    n_device = row.place("writedrv", n_name, center)
    p_device = row.place("writedrv", p_name, center)
    drain_index = 0 if drain == "left" else -1
    source_index = -1 - drain_index
    row.to_rail(n_device, source_index, "n")
    row.to_rail(p_device, source_index, "p")
    row.joined(n_device, p_device, drain_index)
    bottom, top_device = sorted((n_device, p_device), key=lambda placed: placed.active.bottom)
    box("poly", bottom.poly.left, bottom.active.top, bottom.poly.right, top_device.active.bottom)
    gate_x = center + (0.155 if drain == "left" else -0.155)
    row.contact(gate_x, level)
    return n_device, p_device, gate_x


# ---------------------------------------------------------------------------
# Write driver
print("slice4: write driver")

WD_SLOT = [0.85, 1.95, 3.05, 4.15]
wd_base = sa_top + 0.6
wa = PairRow(wd_base, False, n_height=upright_height("writedrv", ["XENBL", "XDABL", "XDABLB", "XENBLB"]),
             p_height=upright_height("writedrv", ["XKPBL", "XHDR", "XKPBLB"]))
wb = PairRow(wa.y(wa.rail), True, n_height=upright_height("writedrv", ["XDBN", "XENN"]),
             p_height=upright_height("writedrv", ["XDBP", "XENP"]))
ptap(wd_base)
ntap(wa.y(wa.rail))
ptap(wb.y(0.36))
box("nwell", 0, wa.y(wa.p0) - 0.31, WIDTH, wb.y(wb.p0) + 0.31)
box("psd", 0, wa.y(wa.p0) - 0.25, WIDTH, wa.y(wa.p1) + 0.2)
box("psd", 0, wb.y(wb.p1) - 0.2, WIDTH, wb.y(wb.p0) + 0.25)

enbl = wa.place("writedrv", "XENBL", WD_SLOT[0])
dabl = wa.place("writedrv", "XDABL", WD_SLOT[1])
dablb = wa.place("writedrv", "XDABLB", WD_SLOT[2])
enblb = wa.place("writedrv", "XENBLB", WD_SLOT[3])
kpbl = wa.place("writedrv", "XKPBL", WD_SLOT[0])
hdr = wa.place("writedrv", "XHDR", WD_SLOT[2])
kpblb = wa.place("writedrv", "XKPBLB", WD_SLOT[3])

# connect bitline drains
for placed in (enbl, kpbl):
    middle = placed.active.center().y
    box("m1", 0.395, min(placed.strips[0].bottom, middle - 0.145), placed.strips[0].right, max(placed.strips[0].top, middle + 0.3))
    via(1, BL_X, middle, lower=UPRIGHT_M1)
    connect("BL", BL_X, middle)
for placed in (enblb, kpblb):
    middle = placed.active.center().y
    box("m1", placed.strips[-1].left, min(placed.strips[-1].bottom, middle - 0.145), 4.605, max(placed.strips[-1].top, middle + 0.3))
    via(1, BLB_X, middle, lower=UPRIGHT_M1)
    connect("BLB", BLB_X, middle)

# join pull-down feet, ground sources
foot_y = enbl.active.center().y
box("m1", enbl.strips[-1].left, foot_y - 0.13, dabl.strips[0].right, foot_y + 0.13)
box("m1", dablb.strips[-1].left, foot_y - 0.13, enblb.strips[0].right, foot_y + 0.13)
wa.to_rail(dabl, -1, "n")
wa.to_rail(dablb, 0, "n")
wa.to_rail(hdr, -1, "p")

# wire KEEP
keep_y = kpbl.active.center().y
box("m1", kpbl.strips[-1].left, keep_y - 0.13, hdr.strips[0].right, keep_y + 0.13)
box("m1", kpblb.strips[0].left - 0.025, keep_y - 0.095, kpblb.strips[0].right + 0.025, keep_y + 0.4)
for x in (1.45, kpblb.strips[0].center().x):
    via(1, x, keep_y + 0.05, lower=UPRIGHT_M1)
    via(2, x, keep_y + 0.05)
    m2_pad(x, keep_y + 0.05, down=0.145, up=0.575)
m3h(1.45, kpblb.strips[0].center().x, keep_y + 0.05)

# run WDEN across the slice
wden_y = wa.at("n")
wa.gate(enbl, WD_SLOT[0] + 0.155, "n")
wa.gate(enblb, WD_SLOT[3] - 0.155, "n")
box("m1", 0, wden_y - 0.13, WIDTH, wden_y + 0.13)
crossing(wden_y - 0.13, wden_y + 0.13)

# connect DB and D to the pull-downs
db_x = 2.105
wa.gate(dabl, db_x, "m", to_metal2=True)
d_x = 3.205
wa.gate(dablb, d_x, "m", to_metal2=True)
via(2, d_x, wa.at("m"))
m2_pad(d_x, wa.at("m"), down=0.575, up=0.145)
m3h(3.0, 3.58, wa.at("m"))
via(3, 3.32, wa.at("m"))
via(4, 3.32, wa.at("m"), lower=ISOLATED_M4)

# cross the keeper gates
wa.gate(kpbl, WD_SLOT[0] + 0.155, "p", to_metal2=True)
m2v(WD_SLOT[0] + 0.155, wa.at("n"), wa.at("p"))
via(2, WD_SLOT[0] + 0.155, wa.at("n"))
m3h(WD_SLOT[0] + 0.155, BLB_X, wa.at("n"))
via(2, BLB_X, wa.at("n"))
kpblb_gate = WD_SLOT[3] - 0.155
wa.gate(kpblb, kpblb_gate, "p", to_metal2=True)
via(2, kpblb_gate, wa.at("p"))
m2_pad(kpblb_gate, wa.at("p"), down=0.575, up=0.145)
m3h(BL_X, kpblb_gate, wa.at("p"))
via(2, BL_X, wa.at("p"))

# contact the header gate
hdr_gate = WD_SLOT[2] + 0.155
wa.gate(hdr, hdr_gate, "p", to_metal2=True)

# place data and enable inverters
db_inverter = inverter(wb, WD_SLOT[1], "right", "m", "XDBN", "XDBP")
en_inverter = inverter(wb, WD_SLOT[2], "right", "n", "XENN", "XENP")
# wire DB
m2v(db_x, wa.at("m"), wb.at("p"))
via(1, db_x, wb.at("p"))
m1h(db_x - 0.145, db_inverter[0].strips[-1].right, wb.at("p"))
# wire WDEN_B
m2v(hdr_gate, wa.at("p"), wb.at("p"))
via(1, hdr_gate, wb.at("p"))
m1h(hdr_gate - 0.145, en_inverter[0].strips[-1].right, wb.at("p"))
# wire WDEN to its inverter
wden_x = 2.65
via(1, wden_x, wden_y)
m2v(wden_x, wden_y, wb.at("n"))
via(1, wden_x, wb.at("n"))
m1h(wden_x - 0.145, en_inverter[2] + 0.08, wb.at("n"))
# wire D to its inverter
d_gate = db_inverter[2]
box("m1", d_gate - 0.145, wb.at("m") - 0.16, d_gate + 0.145, wb.at("m") + 0.16)
via(1, d_gate, wb.at("m"))
via(2, d_gate, wb.at("m"))
m2_pad(d_gate, wb.at("m"), down=0.145, up=0.575)
m3h(d_gate, 3.32, wb.at("m"))
via(3, 3.32, wb.at("m"))
via(4, 3.32, wb.at("m"), lower=ISOLATED_M4)
wd_top = wb.y(-0.0)
box("m5", 3.22, 0, 3.42, wb.at("m") + 0.145)

# ---------------------------------------------------------------------------
# Precharge and equalizer
print("slice4: precharge")

pre_rail = wd_top + 0.6
nwell_bottom = pre_rail - 0.3
ntap(pre_rail)
pre_y = pre_rail + 0.36 + 0.42
precharge = {}
for name, center in (("XPBL", 0.85), ("XPEQ", 2.5), ("XPBLB", 4.15)):
    found = upright("precharge", name)
    w, l = microns(found.width_um), microns(found.length_um)
    precharge[name] = mos("pmos", w, l, center - gate_offset("pmos", w, l), pre_y)
pbl, peq, pblb = precharge["XPBL"], precharge["XPEQ"], precharge["XPBLB"]
pre_top = max(placed.active.top for placed in precharge.values())
pre_n_y = pre_top + 0.34
for placed, gate_x in ((pbl, 1.005), (peq, 2.655), (pblb, 3.995)):
    box("poly", placed.poly.left, placed.active.top, placed.poly.right, pre_n_y)
    box("poly", gate_x - 0.15, pre_n_y - 0.15, gate_x + 0.15, pre_n_y + 0.15)
    box("cont", gate_x - 0.08, pre_n_y - 0.08, gate_x + 0.08, pre_n_y + 0.08)
box("m1", 0, pre_n_y - 0.13, WIDTH, pre_n_y + 0.13)
crossing(pre_n_y - 0.13, pre_n_y + 0.13)
for strip in (pbl.strips[-1], pblb.strips[0]):
    box("m1", strip.left, pre_rail + 0.18, strip.right, strip.center().y)
for placed, strip, x in ((pbl, pbl.strips[0], BL_X), (pblb, pblb.strips[-1], BLB_X)):
    middle = placed.active.center().y
    box("m1", min(strip.left, x - 0.105), middle - 0.3, max(strip.right, x + 0.105), middle + 0.145)
    via(1, x, middle, lower=UPRIGHT_M1)
    connect("BL" if x == BL_X else "BLB", x, middle)
eq_middle = peq.active.center().y
for strip, x_end in ((peq.strips[0], BL_X), (peq.strips[-1], BLB_X)):
    x = strip.center().x
    box("m1", x - 0.105, eq_middle - 0.3, x + 0.105, eq_middle + 0.145)
    via(1, x, eq_middle, lower=UPRIGHT_M1)
    box("m2", min(x, x_end) - 0.1, eq_middle - 0.1, max(x, x_end) + 0.1, eq_middle + 0.1)
    connect("BL" if x_end == BL_X else "BLB", x_end, eq_middle)
nwell_top_pre = pre_top + 0.31
box("nwell", 0, nwell_bottom, WIDTH, nwell_top_pre)
box("psd", 0, pre_y - 0.25, WIDTH, pre_top + 0.2)
height = round(nwell_top_pre + 1.85, 2)

# ---------------------------------------------------------------------------
# Metal2 tracks
print("slice4: tracks")

connect("Q", CENTER, 0.145)
connect("BL", BL_X, height - 0.145)
connect("BLB", BLB_X, height - 0.145)
tracks = []
for (net, x), ys in sorted(points.items()):
    half = TRACK_HALF
    low, high = min(ys) - 0.145, max(ys) + 0.145
    # A short track needs 0.144 um2 of Metal2.
    if high - low < 0.72:
        low, high = (low + high) / 2 - 0.36, (low + high) / 2 + 0.36
    box("m2", x - half, low, x + half, high)
    tracks.append((net, x - half, x + half, low, high))

# refuse two nets whose Metal2 comes closer than the spacing rule
for index, (net, left, right, low, high) in enumerate(tracks):
    for other, other_left, other_right, other_low, other_high in tracks[index + 1:]:
        if net == other:
            continue
        apart_x = max(other_left - right, left - other_right)
        apart_y = max(other_low - high, low - other_high)
        if apart_x < 0.2099 and apart_y < 0.2099:
            raise LayoutError(f"Metal2 tracks of {net} and {other} meet near x {max(left, other_left):.2f}, "
                              f"y {max(low, other_low):.2f} to {min(high, other_high):.2f}")
    for pad_x, pad_low, pad_high, pad_net in pads:
        if pad_net == net:
            continue
        apart_x = max(pad_x - 0.1 - right, left - pad_x - 0.1)
        apart_y = max(pad_low - high, low - pad_high)
        if apart_x < 0.2099 and apart_y < 0.2099:
            raise LayoutError(f"the {pad_net} via stack at x {pad_x:.2f}, y {pad_low + PAD_HALF:.2f} meets the {net} track")

# ---------------------------------------------------------------------------
# Column boundary rails
# Every column side carries VSS on Metal1, Metal2 and Metal3, so that each column sees the
# same grounded neighbour whatever lies beyond it.
print("slice4: boundary rails")

box("m2", -0.1, 0, 0.1, height, rail_cell)
box("m3", -0.1, 0, 0.1, height - 0.3, rail_cell)
cuts = sorted(crossings)
start = 0.0
pieces = []
for low, high in cuts + [(height + 0.18, height + 0.18)]:
    end = low - 0.18
    if end - start >= 0.5:
        pieces.append((start, end))
    start = max(start, high + 0.18)
for low, high in pieces:
    box("m1", -0.105, low, 0.105, high, rail_cell)
    if not any(low <= line <= high for line in vss_lines):
        via(1, 0, (low + high) / 2, lower=RAIL_M1, cell=rail_cell)
for line in vss_lines:
    via(1, 0, line, lower=RAIL_M1, cell=rail_cell)
y_via = 1.0
while y_via < height - 1.0:
    via(2, 0, y_via, lower=(0.1, 0.145), upper=UPRIGHT_M3, cell=rail_cell)
    y_via += 2.0

# ---------------------------------------------------------------------------
# Four columns and the labels of the ports
print("slice4: columns and labels")

for index in range(4):
    top.insert(db.DCellInstArray(column.cell_index(), db.DTrans(WIDTH * index, 0)))
for index in range(5):
    top.insert(db.DCellInstArray(rail_cell.cell_index(), db.DTrans(WIDTH * index, 0)))


def label(name, metal, x, y):
    top.shapes(text_layer[metal]).insert(db.DText(name, x, y))


for index in range(4):
    x = WIDTH * index
    label(f"BL{index}", "m2", x + BL_X, height - 0.2)
    label(f"BLB{index}", "m2", x + BLB_X, height - 0.2)
    label(f"D{index}", "m5", x + 3.32, 0.1)
    label(f"Q{index}", "m2", x + CENTER, 0.1)
    for net, (metal, net_x, net_y) in labels.items():
        label(f"xsa{index}_{net.lower()}", metal, x + net_x, net_y)
label("PRE_N", "m1", 1.0, pre_n_y)
label("SAE", "m1", 1.0, sae_y)
label("WDEN", "m1", 1.0, wden_y)
label("VPRE", "m1", 1.0, pre_rail + 0.18)
label("VSA", "m1", 1.0, n_taps[0])
label("VWD", "m1", 1.0, wa.y(wa.rail) + 0.18)
label("VSS", "m1", 1.0, vss_lines[0])

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/slice4.gds")
print(f"slice4: {4 * WIDTH:.2f} x {height:.2f} um written to build/gds/slice4.gds")
