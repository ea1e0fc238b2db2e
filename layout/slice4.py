# slice4 layout
import os
import klayout.db as db

WIDTH = 5.0
TAIL_LENGTH = "0.13u"

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0), "nwell": (31, 0),
          "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0)}
TEXTS = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25)}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
text_layer = {name: layout.layer(*number) for name, number in TEXTS.items()}

column = layout.create_cell("slice4_column")
top = layout.create_cell("slice4")
prototypes = {}


def box(name, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    column.shapes(layer[name]).insert(db.DBox(round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))


# Half sizes of a via's landing on each metal: Metal2 and Metal4 run up the column, Metal3 across
LANDING = {"m1": (0.145, 0.105), "m2": (0.1, 0.145), "m3": (0.145, 0.1), "m4": (0.1, 0.145), "m5": (0.1, 0.145)}
UPRIGHT_M1 = (0.105, 0.145)

# A Metal4 landing that no other Metal4 touches needs 0.144 um2
ISOLATED_M4 = (0.1, 0.36)


def via(level, x, y, lower=None):
    box(f"via{level}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for name, (half_x, half_y) in ((f"m{level}", lower or LANDING[f"m{level}"]),
                                   (f"m{level + 1}", LANDING[f"m{level + 1}"])):
        box(name, x - half_x, y - half_y, x + half_x, y + half_y)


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


class Device:
    def __init__(self, active, poly, strips):
        self.active, self.poly, self.strips = active, poly, strips


def prototype(kind, w, l):
    key = (kind, w, l)
    if key not in prototypes:
        cell = layout.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": "1"})
        shapes = lambda name: [shape.dbox for shape in cell.shapes(layer[name]).each()]
        active = db.DBox()
        for part in shapes("activ"):
            active += part
        poly = db.DBox()
        for part in shapes("poly"):
            poly += part
        strips = sorted({(part.left, part.bottom, part.right, part.top) for part in shapes("m1")})
        prototypes[key] = (cell, active, poly, [db.DBox(*strip) for strip in strips])
    return prototypes[key]


def gate_offset(kind, w, l="0.13u"):
    _, active, poly, _ = prototype(kind, w, l)
    return poly.center().x - active.left


def mos(kind, w, l, x, y, turned=False):
    # place a PCell with its Activ corner at (x, y)
    cell, active, poly, strips = prototype(kind, w, l)
    turn = db.DCplxTrans(1, 90 if turned else 0, False, 0, 0)
    shifted = turn * active
    place = db.DCplxTrans(1, 90 if turned else 0, False, x - shifted.left, y - shifted.bottom)
    column.insert(db.DCellInstArray(cell.cell_index(), place))
    moved = sorted((place * strip for strip in strips), key=lambda strip: (strip.bottom, strip.left) if turned else (strip.left, strip.bottom))
    return Device(place * active, place * poly, moved)


def ptap(y0):
    box("psd", 0.25, y0 - 0.05, WIDTH - 0.25, y0 + 0.41)
    ntap(y0)


def ntap(y0):
    # Taps stop short of the column's sides, where the slice's end would cut the well's enclosure.
    box("activ", 0.3, y0, WIDTH - 0.3, y0 + 0.36)
    box("m1", 0, y0 + 0.03, WIDTH, y0 + 0.33)
    x = 0.5
    while x + 0.16 <= WIDTH - 0.37:
        box("cont", x, y0 + 0.1, x + 0.16, y0 + 0.26)
        x += 0.4


def turned_gate(device, side, reach):
    # contact a turned gate beside the Activ
    gate_y = device.poly.center().y
    half = max(device.poly.height() / 2, 0.15)
    edge = device.active.left if side == "left" else device.active.right
    sign = -1 if side == "left" else 1
    near, far = edge + sign * 0.19, edge + sign * 0.35
    box("poly", edge, device.poly.bottom, near, device.poly.top)
    box("poly", edge + sign * 0.12, gate_y - half, far + sign * 0.07, gate_y + half)
    box("cont", near, gate_y - 0.08, far, gate_y + 0.08)
    outer = far if reach is None else (min(far, reach - 0.145) if side == "left" else max(far, reach + 0.145))
    reach_height = max(0.13, round(0.046 / abs(outer - near) + 0.005, 2))
    box("m1", near, gate_y - reach_height, outer, gate_y + reach_height)
    if reach is not None:
        via(1, reach, gate_y)
    return gate_y


def bar(device, which, reach):
    # run a source or drain bar to a track
    strip = device.strips[0 if which == "bottom" else -1]
    y = strip.center().y
    box("m1", min(strip.left, reach - 0.145), strip.bottom, max(strip.right, reach + 0.145), strip.top)
    via(1, reach, y)
    return y


def dummy_blob(device, x0, x1):
    box("m1", x0, device.strips[0].bottom, x1, device.strips[-1].top)


# ---------------------------------------------------------------------------
# Rows of NMOS and PMOS with three Metal1 levels between them

class Row:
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

    def place(self, kind, w, center):
        height = prototype(kind, w, "0.13u")[1].height()
        start, end = (self.n0, self.n0 + height) if kind == "nmos" else (self.p1 - height, self.p1)
        return mos(kind, w, "0.13u", center - gate_offset(kind, w), min(self.y(start), self.y(end)))

    def neck(self, device, level):
        # extend the gate to its contact level
        edge = device.active.top if self.towards_channel(device) > 0 else device.active.bottom
        box("poly", device.poly.left, edge, device.poly.right, self.at(level))

    def towards_channel(self, device):
        middle = self.at("m")
        return 1 if device.active.center().y < middle else -1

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

    def gate(self, device, gate_x, level, to_metal2=False):
        self.neck(device, level)
        return self.contact(gate_x, level, to_metal2)

    def to_rail(self, device, strip_index, rail):
        strip = device.strips[strip_index]
        rail_y = self.y(0.18) if rail == "n" else self.y(self.rail + 0.18)
        box("m1", strip.left, strip.center().y, strip.right, rail_y)

    def joined(self, n_device, p_device, strip_index):
        low, high = sorted((n_device.strips[strip_index], p_device.strips[strip_index]), key=lambda strip: strip.bottom)
        box("m1", low.left, low.bottom, low.right, high.top)

def strip_via(device, index):
    strip = device.strips[index]
    via(1, strip.center().x, strip.center().y, lower=UPRIGHT_M1)
    return strip.center().x


# ---------------------------------------------------------------------------
# Sense amplifier
print("slice4: sense amplifier")

SLOT = [0.83, 1.92, 3.08, 4.17]
row3 = Row(0.05, False)
row2 = Row(row3.y(row3.rail), True, n_height=0.6, p_height=0.6)
row1 = Row(row2.base + row2.rail, False, n_height=0.6, p_height=0.6)


def drains(row, n_device, p_device, drain_index, joined):
    # join the drains on Metal1, or on Metal2 where a channel wire passes
    if joined:
        row.joined(n_device, p_device, drain_index)
        return
    x = strip_via(n_device, drain_index)
    strip_via(p_device, drain_index)
    m2v(x, n_device.active.center().y, p_device.active.center().y)
    # widen narrow drains outward
    for device in (n_device, p_device):
        middle = device.active.center().y
        outward = 0.3 if middle > row.at("m") else -0.3
        box("m1", x - 0.105, middle, x + 0.105, middle + outward)


def inverter(row, center, drain, level, gate_via=False, n_w="0.15u", p_w="0.3u", joined=True):
    n_device = row.place("nmos", n_w, center)
    p_device = row.place("pmos", p_w, center)
    drain_index = 0 if drain == "left" else -1
    source_index = -1 - drain_index
    row.to_rail(n_device, source_index, "n")
    row.to_rail(p_device, source_index, "p")
    drains(row, n_device, p_device, drain_index, joined)
    bottom, top = sorted((n_device, p_device), key=lambda device: device.active.bottom)
    box("poly", bottom.poly.left, bottom.active.top, bottom.poly.right, top.active.bottom)
    gate_x = center + (0.155 if drain == "left" else -0.155)
    row.contact(gate_x, level, gate_via)
    return n_device, p_device, gate_x


def split(row, center, drain, n_level, p_level, n_w="0.3u", p_w="0.3u", joined=True):
    n_device = row.place("nmos", n_w, center)
    p_device = row.place("pmos", p_w, center)
    drain_index = 0 if drain == "left" else -1
    source_index = -1 - drain_index
    row.to_rail(n_device, source_index, "n")
    row.to_rail(p_device, source_index, "p")
    drains(row, n_device, p_device, drain_index, joined)
    gate_x = center + (0.155 if drain == "left" else -0.155)
    row.gate(n_device, gate_x, n_level)
    row.gate(p_device, gate_x, p_level)
    return n_device, p_device, gate_x


# draw taps and wells of the latch rows
ptap(row3.y(0))
ntap(row3.y(row3.rail))
ptap(row1.y(0))
ntap(row1.y(row1.rail))
box("nwell", 0, row3.y(row3.p0) - 0.31, WIDTH, row2.y(row2.p0) + 0.31)
box("psd", 0, row3.y(row3.p0) - 0.25, WIDTH, row3.y(row3.p1) + 0.2)
box("psd", 0, row2.y(row2.p1) - 0.2, WIDTH, row2.y(row2.p0) + 0.25)


# place row 1: buffers, SR pull-up and pull-down
# Both buffers of each side sit beside the SR pair, so that OUT_BLB_N, IN_S and OUT_BL_N
# stay on Metal1 within the row.
b1b = inverter(row1, SLOT[0], "right", "p", gate_via=True, n_w="0.15u", p_w="0.6u")
b2b = inverter(row1, SLOT[1], "right", "m", n_w="0.3u", p_w="0.3u")
sr_pair = split(row1, SLOT[2], "left", "n", "p", n_w="0.6u", p_w="0.6u", joined=False)
b1 = inverter(row1, SLOT[3], "left", "p", gate_via=True, n_w="0.15u", p_w="0.6u")
m1h(b1b[0].strips[-1].left, b2b[2] + 0.08, row1.at("m"))
m1h(b2b[0].strips[-1].left, sr_pair[2] + 0.08, row1.at("p"))
m1h(sr_pair[2] - 0.08, b1[0].strips[0].right, row1.at("n"))
sr_x = sr_pair[0].strips[0].center().x

# place row 2: SRB pair, keepers, IN_R buffer
srb_pair = split(row2, SLOT[0], "left", "n", "p", n_w="0.6u", p_w="0.6u")
keeper = inverter(row2, SLOT[1], "right", "m", n_w="0.15u", p_w="0.15u", joined=False)
keeper_b = inverter(row2, SLOT[2], "right", "n", n_w="0.15u", p_w="0.15u", joined=False)
b2 = inverter(row2, SLOT[3], "right", "n", n_w="0.3u", p_w="0.3u")
keeper_x = keeper[0].strips[-1].center().x
keeper_b_x = keeper_b[0].strips[-1].center().x
# wire SRB
m1h(srb_pair[0].strips[0].left, keeper_b_x + 0.145, row2.at("m"))
via(1, keeper_b_x, row2.at("m"))
# wire SR
sr_y = row2.at("n")
m1h(keeper_x - 0.145, keeper_b[2] + 0.08, sr_y)
via(1, keeper_x, sr_y)
via(1, sr_x, sr_y)
# wire IN_R
m1h(srb_pair[2] - 0.08, b2[0].strips[-1].right, row2.at("p"))

# bring OUT_BLB_N and OUT_BL_N to row 2
# OUT_BLB_N leaves from its NMOS drain, the shortest drop to the set device in row 2.
blb_n_x = b1b[0].strips[-1].center().x
blb_n_y = b1b[0].active.center().y
via(1, blb_n_x, blb_n_y, lower=UPRIGHT_M1)
m2v(blb_n_x, blb_n_y, row2.at("n"))
via(1, blb_n_x, row2.at("n"))
m1h(srb_pair[2] - 0.08, blb_n_x + 0.25, row2.at("n"))
x = b1[0].strips[0].center().x
via(1, x, row1.at("n"))
m2v(x, row1.at("n"), row2.at("n"))
via(1, x, row2.at("n"))
m1h(x - 0.245, b2[2] + 0.08, row2.at("n"))

# place the output inverter, run Q to the bottom edge
q_inverter = inverter(row3, SLOT[1], "left", "p")
m2v(sr_x, sr_pair[0].active.center().y, row3.at("p"))
via(1, sr_x, row3.at("p"))
m1h(q_inverter[2] - 0.08, sr_x + 0.145, row3.at("p"))
q_x = q_inverter[0].strips[0].center().x
via(1, q_x, row3.at("n"))
m2v(q_x, 0.145, row3.at("n"))

# place the core of the amplifier
# Both cross-coupled pairs are drawn A B over B A. Each half row is one two-finger device
# whose outer finger is the dummy, shorted on its own source, so every inner drain faces
# the middle of the column and the OUT nets stay inside a band about 1.1 um wide.
MID_BLB_X, MID_BL_X = 1.28, 3.72
BLOB_LEFT, BLOB_RIGHT = 0.935, 4.065
STRAP_X = 1.08
INNER_LEFT, INNER_RIGHT = 1.95, 3.05
DOWN_BL_X = 3.6
VSA_EDGE_X = 4.83


def fingers(kind, w, l, count, x, y):
    # place a multi-finger PCell with its Activ corner at (x, y)
    key = (kind, w, l, count)
    if key not in prototypes:
        prototypes[key] = layout.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": str(count)})
    cell = prototypes[key]
    area = db.DBox()
    for part in cell.shapes(layer["activ"]).each():
        area += part.dbox
    column.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - area.left, y - area.bottom)))


def poly_contact(x, y):
    box("poly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box("m1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)


core_rail = row1.y(row1.total)

# place the output reset pair and its SAE line
sae_y = core_rail + 0.35
reset_y = sae_y + 0.32
fingers("pmos", "0.6u", "0.3u", 1, 1.12, reset_y)
fingers("pmos", "0.6u", "0.3u", 1, 2.90, reset_y)
for gate_x in (1.61, 3.39):
    box("poly", gate_x - 0.15, sae_y, gate_x + 0.15, reset_y)
    poly_contact(gate_x, sae_y)
box("m1", 1.48, sae_y - 0.13, 3.52, sae_y + 0.13)
via(1, 2.5, sae_y)
via(2, 2.5, sae_y)
m2_pad(2.5, sae_y, down=0.145, up=0.575)
m3_pad(2.5, sae_y)
via(3, 2.5, sae_y)

# place the cross-coupled PMOS rows
p1_y = core_rail + 1.74
p1_top = p1_y + 0.3
fingers("pmos", "0.3u", "0.13u", 2, 0.66, p1_y)
fingers("pmos", "0.3u", "0.13u", 2, 2.90, p1_y)
y_bl = p1_top + 0.32
y_blb = y_bl + 0.5
p2_y = round(y_blb + 0.44, 3)
p2_top = p2_y + 0.3
fingers("pmos", "0.3u", "0.13u", 2, 0.66, p2_y)
fingers("pmos", "0.3u", "0.13u", 2, 2.90, p2_y)

# join reset drains and sources to the first row
for x in (1.95, 3.05):
    box("m1", x - 0.08, reset_y, x + 0.08, p1_y + 0.28)
box("m1", 1.19, reset_y, 1.46, p1_y + 0.28)
box("m1", 3.54, reset_y, 3.81, p1_y + 0.28)

# tie the PMOS dummies and sources to VSA
for gate_x, outer_x, inner_x in ((1.095, 0.81, 1.38), (3.905, 4.19, 3.62)):
    box("poly", gate_x - 0.065, p1_top, gate_x + 0.065, p2_y)
    poly_contact(gate_x, y_blb)
    box("m1", outer_x - 0.08, core_rail - 0.1, outer_x + 0.08, p2_y + 0.28)
    box("m1", min(gate_x, outer_x) - 0.08, y_blb - 0.13, max(gate_x, outer_x) + 0.08, y_blb + 0.13)
    for row_y in (p1_y, p2_y):
        box("m1", min(outer_x, inner_x) - 0.08, row_y + 0.02, max(outer_x, inner_x) + 0.08, row_y + 0.28)
box("m1", 4.11, y_blb - 0.13, VSA_EDGE_X + 0.145, y_blb + 0.13)
via(1, VSA_EDGE_X, y_blb)

# wire OUT_BL between the PMOS rows
box("m1", 1.87, p1_y + 0.02, 2.03, y_bl + 0.13)
box("m1", 2.97, y_bl - 0.13, 3.13, p2_y + 0.28)
box("poly", 3.27, p1_top, 3.40, y_bl)
poly_contact(3.335, y_bl)
box("m1", 1.87, y_bl - 0.13, DOWN_BL_X, y_bl + 0.13)
via(1, DOWN_BL_X, y_bl)

# wire OUT_BLB between the PMOS rows
# OUT_BLB climbs in the middle of the gap, clear of the OUT_BL drain below P2.
via(1, 3.05, p1_y + 0.15, lower=UPRIGHT_M1)
box("m2", 2.4, p1_y + 0.05, 3.15, p1_y + 0.25)
m2v(2.5, p1_y + 0.15, y_blb)
box("m2", b1b[2] - 0.1, y_blb - 0.1, 2.6, y_blb + 0.1)
box("m1", 1.87, y_blb - 0.13, 2.03, p2_y + 0.28)
box("poly", 1.60, p1_top, 1.73, y_blb)
poly_contact(1.665, y_blb)
box("m1", 1.535, y_blb - 0.13, 2.03, y_blb + 0.13)
via(1, 1.95, y_blb)

# drop OUT to the first buffers
# Each drop runs down the column's own side, so neither passes beside the other output.
box("m2", DOWN_BL_X, y_bl - 0.1, b1[2] + 0.1, y_bl + 0.1)
m2v(b1[2], row1.at("p"), y_bl)
m2v(b1b[2], row1.at("p"), y_blb)

# share the gates of the upper PMOS row with the lower NMOS row
n2_y = round(p2_top + 1.14, 3)
n2_top = n2_y + 0.5
for left, right in ((1.60, 1.73), (3.27, 3.40)):
    box("poly", left, p2_top, right, n2_y)
fingers("nmos", "1u", "0.3u", 2, 0.44, n2_y)
fingers("nmos", "1u", "0.3u", 2, 2.90, n2_y)
for x in (INNER_LEFT, INNER_RIGHT):
    box("m1", x - 0.08, p2_y + 0.02, x + 0.08, n2_y + 0.25)

# cross the shared gates over to the opposite drains
# The gate poly runs under the other drain's Metal1, which keeps both crossings on one layer.
stub_bl = p2_top + 0.32
stub_blb = stub_bl + 0.5
box("poly", 1.60, stub_bl - 0.15, 2.55, stub_bl + 0.15)
poly_contact(2.4, stub_bl)
box("m1", 2.27, stub_bl - 0.13, 3.13, stub_bl + 0.13)
box("poly", 2.45, stub_blb - 0.15, 3.40, stub_blb + 0.15)
poly_contact(2.6, stub_blb)
box("m1", 1.87, stub_blb - 0.13, 2.73, stub_blb + 0.13)
nwell_edge = p2_top + 0.57

# tie the lower NMOS row's dummies to its MID blobs
for gate_x, outer_x, inner_x in ((0.93, 0.59, 1.27), (4.07, 4.41, 3.73)):
    box("poly", gate_x - 0.15, n2_y - 0.32, gate_x + 0.15, n2_y)
    poly_contact(gate_x, n2_y - 0.32)
    box("m1", min(outer_x, inner_x) - 0.08, n2_y, max(outer_x, inner_x) + 0.08, n2_top)
    box("m1", gate_x - 0.13, n2_y - 0.45, gate_x + 0.13, n2_y)

# place the upper NMOS row
y_blb_n = n2_top + 0.51
y_bl_n = y_blb_n + 0.5
n1_y = round(y_bl_n + 0.32, 3)
n1_top = n1_y + 0.5
fingers("nmos", "1u", "0.3u", 2, 0.44, n1_y)
fingers("nmos", "1u", "0.3u", 2, 2.90, n1_y)

# wire OUT_BL between the NMOS rows
box("m1", 1.87, y_bl_n - 0.13, 2.03, n1_y + 0.5)
box("m1", 2.97, n2_y, 3.13, y_bl_n + 0.13)
box("poly", 3.24, y_bl_n, 3.54, n1_y)
poly_contact(3.39, y_bl_n)
box("m1", 1.87, y_bl_n - 0.13, 3.52, y_bl_n + 0.13)

# wire OUT_BLB between the NMOS rows
via(1, 3.05, n1_y + 0.25, lower=UPRIGHT_M1)
box("m2", 2.4, n1_y + 0.15, 3.15, n1_y + 0.35)
m2v(2.5, y_blb_n, n1_y + 0.25)
box("m2", 1.95, y_blb_n - 0.1, 2.6, y_blb_n + 0.1)
box("m1", 1.87, n2_y, 2.03, y_blb_n)
box("poly", 1.46, y_blb_n, 1.76, n1_y)
poly_contact(1.61, y_blb_n)
box("m1", 1.48, y_blb_n - 0.13, 2.03, y_blb_n + 0.13)
via(1, 1.95, y_blb_n)

# tie the upper NMOS row's dummies to its MID blobs
for gate_x, outer_x, inner_x in ((0.93, 0.59, 1.27), (4.07, 4.41, 3.73)):
    box("poly", gate_x - 0.15, n1_y - 0.32, gate_x + 0.15, n1_y)
    poly_contact(gate_x, n1_y - 0.32)
    box("m1", min(outer_x, inner_x) - 0.15, n1_y, max(outer_x, inner_x) + 0.15, n1_top + 0.12)
    box("m1", gate_x - 0.13, n1_y - 0.45, gate_x + 0.13, n1_y)

# join the MID nodes of both NMOS rows
# MID_BL sits on the left of the upper row and on the right of the lower one, so each
# side crosses once on Metal3.
mid_blb_cross = n1_y + 0.105
mid_bl_cross = mid_blb_cross + 0.41
for x, y, track in ((0.59, mid_bl_cross, MID_BL_X), (4.41, mid_blb_cross, MID_BLB_X)):
    via(1, x, y)
    via(2, x, y)
    m2_pad(x, y)
    m3h(x, track, y)
    via(2, track, y)

# place the MID equalizer in its own well
island_bottom = n1_top + 0.31
island_tap = island_bottom + 0.3
ntap(island_tap)
m2v(VSA_EDGE_X, y_blb, island_tap + 0.18)
via(1, VSA_EDGE_X, island_tap + 0.18)
eqm = mos("pmos", "0.3u", "0.13u", 2.5 - gate_offset("pmos", "0.3u"), island_tap + 0.36 + 0.42)
eqm_y = eqm.active.center().y
eqm_gate_y = eqm.active.top + 0.32
box("poly", eqm.poly.left, eqm.active.top, eqm.poly.right, eqm_gate_y)
poly_contact(2.5, eqm_gate_y)
box("m1", 2.3, eqm_gate_y - 0.13, 2.7, eqm_gate_y + 0.13)
box("m1", MID_BLB_X - 0.145, eqm_y - 0.105, eqm.strips[0].right, eqm_y + 0.105)
box("m1", eqm.strips[-1].left, eqm_y - 0.105, MID_BL_X + 0.145, eqm_y + 0.105)
via(1, MID_BLB_X, eqm_y)
via(1, MID_BL_X, eqm_y)
via(1, 2.5, eqm_gate_y)
via(2, 2.5, eqm_gate_y)
m2_pad(2.5, eqm_gate_y)
m3_pad(2.5, eqm_gate_y)
via(3, 2.5, eqm_gate_y)
island_top = eqm.active.top + 0.31

# draw wells and implants of the core
box("nwell", 0, row1.y(row1.p0) - 0.31, WIDTH, nwell_edge)
box("psd", 0, row1.y(row1.p0) - 0.25, WIDTH, row1.y(row1.p1) + 0.2)
box("psd", 0, reset_y - 0.25, WIDTH, p2_top + 0.25)
box("nwell", 0, island_bottom, WIDTH, island_top)
box("psd", 0, eqm.active.bottom - 0.25, WIDTH, eqm.active.top + 0.25)

# place the input pair, ABBA
in_base = eqm_gate_y + 0.34
inputs = []
for index, role in enumerate("DABBAD"):
    device = mos("nmos", "2u", "0.8u", 1.5, in_base + 1.7 * index, turned=True)
    inputs.append(device)
    if role == "D":
        turned_gate(device, "left", None)
        dummy_blob(device, BLOB_LEFT, BLOB_RIGHT)
    elif role == "A":
        turned_gate(device, "left", 0.5)
        bar(device, "bottom", MID_BL_X)
        bar(device, "top", 2.5)
    else:
        turned_gate(device, "right", 4.5)
        bar(device, "bottom", MID_BLB_X)
        bar(device, "top", 2.5)

# tie the lower input dummy to the VSS strap
dummy_y = inputs[0].active.center().y
box("m1", 0.555, inputs[0].strips[0].bottom, BLOB_LEFT, inputs[0].strips[-1].top)
via(1, 0.7, dummy_y)
via(2, 0.7, dummy_y)
m2_pad(0.7, dummy_y)
box("m3", 0.7 - 0.36, dummy_y - 0.1, STRAP_X + 0.36, dummy_y + 0.1)
via(3, STRAP_X, dummy_y)

# run the MID tracks up to the input pair
mid_high = inputs[4].strips[0].center().y
for x, row_y in ((MID_BLB_X, n2_y), (MID_BL_X, n2_y)):
    via(1, x, row_y + 0.25, lower=UPRIGHT_M1)
    m2v(x, row_y + 0.25, mid_high)

# place the tail
tail = mos("nmos", "1.5u", TAIL_LENGTH, 1.75, inputs[-1].active.top + 0.3, turned=True)
tail_gate_y = turned_gate(tail, "left", 1.4)
via(2, 1.4, tail_gate_y)
m2_pad(1.4, tail_gate_y)
box("m3", 0, tail_gate_y - 0.1, WIDTH, tail_gate_y + 0.1)
via(3, 2.5, tail_gate_y)
box("m4", 2.4, sae_y - 0.145, 2.6, tail_gate_y + 0.145)
tail_y = bar(tail, "bottom", 2.5)

# stack the second tail device on the shared source
tail_b = mos("nmos", "1.5u", TAIL_LENGTH, 1.75, tail.active.top + 0.3, turned=True)
tail_b_gate_y = turned_gate(tail_b, "left", 1.4)
m2v(1.4, tail_gate_y, tail_b_gate_y)
tail_b_y = bar(tail_b, "top", 2.5)
m2v(2.5, inputs[1].strips[-1].center().y, tail_b_y)
box("m1", tail.active.left, tail.strips[-1].bottom, 3.9, tail_b.strips[0].top)
sa_top = max(tail_b.active.top, tail_b.poly.top) + 0.3
ptap(sa_top)
box("m1", 3.6, inputs[-1].strips[0].bottom, 3.9, sa_top + 0.2)

# ---------------------------------------------------------------------------
# Write driver
print("slice4: write driver")

WD_SLOT = [0.85, 1.95, 3.05, 4.15]
wa = Row(sa_top, False, n_height=1.2, p_height=0.3)
wb = Row(wa.y(wa.rail), True, n_height=0.3, p_height=0.6)
ntap(wa.y(wa.rail))
ptap(wb.y(0.36))
box("nwell", 0, wa.y(wa.p0) - 0.31, WIDTH, wb.y(wb.p0) + 0.31)
box("psd", 0, wa.y(wa.p0) - 0.25, WIDTH, wa.y(wa.p1) + 0.2)
box("psd", 0, wb.y(wb.p1) - 0.2, WIDTH, wb.y(wb.p0) + 0.25)

enbl = wa.place("nmos", "0.8u", WD_SLOT[0])
dabl = wa.place("nmos", "1.2u", WD_SLOT[1])
dablb = wa.place("nmos", "1.2u", WD_SLOT[2])
enblb = wa.place("nmos", "0.8u", WD_SLOT[3])
kpbl = wa.place("pmos", "0.15u", WD_SLOT[0])
hdr = wa.place("pmos", "0.3u", WD_SLOT[2])
kpblb = wa.place("pmos", "0.15u", WD_SLOT[3])

# connect bitline drains
for device in (enbl, kpbl):
    middle = device.active.center().y
    box("m1", 0.395, min(device.strips[0].bottom, middle - 0.145), device.strips[0].right, max(device.strips[0].top, middle + 0.3))
    via(1, 0.5, middle, lower=UPRIGHT_M1)
for device in (enblb, kpblb):
    middle = device.active.center().y
    box("m1", device.strips[-1].left, min(device.strips[-1].bottom, middle - 0.145), 4.605, max(device.strips[-1].top, middle + 0.3))
    via(1, 4.5, middle, lower=UPRIGHT_M1)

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
m3h(WD_SLOT[0] + 0.155, 4.5, wa.at("n"))
via(2, 4.5, wa.at("n"))
kpblb_gate = WD_SLOT[3] - 0.155
wa.gate(kpblb, kpblb_gate, "p", to_metal2=True)
via(2, kpblb_gate, wa.at("p"))
m2_pad(kpblb_gate, wa.at("p"), down=0.575, up=0.145)
m3h(0.5, kpblb_gate, wa.at("p"))
via(2, 0.5, wa.at("p"))

# contact the header gate
hdr_gate = WD_SLOT[2] + 0.155
wa.gate(hdr, hdr_gate, "p", to_metal2=True)

# place data and enable inverters
db_inverter = inverter(wb, WD_SLOT[1], "right", "m", n_w="0.3u", p_w="0.6u")
en_inverter = inverter(wb, WD_SLOT[2], "right", "n", n_w="0.15u", p_w="0.3u")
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
pbl = mos("pmos", "0.2u", "0.13u", 0.85 - 0.435, pre_y)
peq = mos("pmos", "0.2u", "0.13u", 2.5 - 0.435, pre_y)
pblb = mos("pmos", "0.2u", "0.13u", 4.15 - 0.435, pre_y)
pre_n_y = pbl.active.top + 0.34
for device, gate_x in ((pbl, 1.005), (peq, 2.655), (pblb, 3.995)):
    box("poly", device.poly.left, device.active.top, device.poly.right, pre_n_y)
    box("poly", gate_x - 0.15, pre_n_y - 0.15, gate_x + 0.15, pre_n_y + 0.15)
    box("cont", gate_x - 0.08, pre_n_y - 0.08, gate_x + 0.08, pre_n_y + 0.08)
box("m1", 0, pre_n_y - 0.13, WIDTH, pre_n_y + 0.13)
for strip in (pbl.strips[-1], pblb.strips[0]):
    box("m1", strip.left, pre_rail + 0.18, strip.right, strip.center().y)
pre_mid = pbl.active.center().y
box("m1", 0.395, pre_mid - 0.3, pbl.strips[0].right, pre_mid + 0.145)
via(1, 0.5, pre_mid, lower=UPRIGHT_M1)
box("m1", pblb.strips[-1].left, pre_mid - 0.3, 4.605, pre_mid + 0.145)
via(1, 4.5, pre_mid, lower=UPRIGHT_M1)
for strip, x_end in ((peq.strips[0], 0.5), (peq.strips[-1], 4.5)):
    x = strip.center().x
    box("m1", x - 0.105, pre_mid - 0.3, x + 0.105, pre_mid + 0.145)
    via(1, x, pre_mid, lower=UPRIGHT_M1)
    box("m2", min(x, x_end) - 0.1, pre_mid - 0.1, max(x, x_end) + 0.1, pre_mid + 0.1)
nwell_top_pre = pbl.active.top + 0.31
box("nwell", 0, nwell_bottom, WIDTH, nwell_top_pre)
box("psd", 0, pre_y - 0.25, WIDTH, pbl.active.top + 0.2)
height = round(nwell_top_pre + 1.85, 2)

# run bitlines down to the input pair
box("m2", 0.35, inputs[1].poly.center().y - 0.145, 0.65, height)
box("m2", 4.35, inputs[1].poly.center().y - 0.145, 4.65, height)

# ---------------------------------------------------------------------------
# Supply straps on Metal4

# join every substrate tie to VSS
LATCH_STRAP = 0.7
for rail in (row3.y(0), row1.y(0), sa_top, wb.y(0.36)):
    y = rail + 0.18
    x = LATCH_STRAP if rail < core_rail else STRAP_X
    # OUT_BLB_N drops past the row 1 tie at the strap's x, so that tie's vias sit further out.
    low_x = 0.45 if rail == row1.y(0) else x
    via(1, low_x, y)
    via(2, low_x, y)
    m2_pad(low_x, y, down=0.145, up=0.575)
    box("m3", min(low_x, x) - 0.36, y - 0.1, max(low_x, x) + 0.36, y + 0.1)
    via(3, x, y)
strap_step = core_rail + 1.0
box("m4", LATCH_STRAP - 0.1, 0, LATCH_STRAP + 0.1, strap_step)
box("m4", LATCH_STRAP - 0.1, strap_step - 0.2, STRAP_X + 0.1, strap_step)
box("m4", STRAP_X - 0.1, strap_step - 0.2, STRAP_X + 0.1, wb.y(0.36) + 0.18 + 0.145)
# join the two latch wells
# SR crosses the middle of the lower VSA rail, so the strap steps over on Metal3 in row 2.
vsa_low, vsa_high = row3.y(row3.rail) + 0.18, row1.y(row1.rail) + 0.18
vsa_step = row2.at("m")
# The upper stack's pad points down, away from the SAE drop above the rail.
for x, y, down, up in ((4.6, vsa_low, 0.145, 0.575), (2.5, vsa_high, 0.575, 0.145)):
    via(1, x, y)
    via(2, x, y)
    m2_pad(x, y, down=down, up=up)
    m3_pad(x, y)
    via(3, x, y)
box("m4", 4.5, vsa_low - 0.145, 4.7, vsa_step + 0.145)
via(3, 4.6, vsa_step)
m3h(2.5, 4.6, vsa_step)
via(3, 2.5, vsa_step)
box("m4", 2.4, vsa_step - 0.145, 2.6, vsa_high + 0.145)

# ---------------------------------------------------------------------------
# Four columns and the labels of the ports
print("slice4: columns and labels")

for index in range(4):
    top.insert(db.DCellInstArray(column.cell_index(), db.DTrans(WIDTH * index, 0)))


def label(name, metal, x, y):
    top.shapes(text_layer[metal]).insert(db.DText(name, x, y))


for index in range(4):
    x = WIDTH * index
    label(f"BL{index}", "m2", x + 0.5, height - 0.2)
    label(f"BLB{index}", "m2", x + 4.5, height - 0.2)
    label(f"D{index}", "m5", x + 3.32, 0.1)
    label(f"Q{index}", "m2", x + q_x, 0.1)
    label(f"xsa{index}_sr", "m1", x + 2.5, sr_y)
label("PRE_N", "m1", 1.0, pre_n_y)
label("SAE", "m3", 1.0, tail_gate_y)
label("WDEN", "m1", 1.0, wden_y)
label("VPRE", "m1", 1.0, pre_rail + 0.18)
label("VSA", "m1", 1.0, row1.y(row1.rail) + 0.18)
label("VWD", "m1", 1.0, wa.y(wa.rail) + 0.18)
label("VSS", "m1", 1.0, sa_top + 0.18)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/slice4.gds")
print(f"slice4: {4 * WIDTH:.2f} x {height:.2f} um written to build/gds/slice4.gds")
