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


def via1(x, y, flat=True):
    box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if flat:
        box("m1", x - 0.145, y - 0.105, x + 0.145, y + 0.105)
    else:
        box("m1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    box("m2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def via2(x, y):
    box("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("m2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)
    box("m3", x - 0.145, y - 0.1, x + 0.145, y + 0.1)


def via3(x, y):
    box("via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("m3", x - 0.145, y - 0.1, x + 0.145, y + 0.1)
    box("m4", x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def via4(x, y):
    # D crosses the sense amplifier on Metal5, which nothing else in the slice uses
    box("via4", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("m4", x - 0.1, y - 0.36, x + 0.1, y + 0.36)
    box("m5", x - 0.1, y - 0.145, x + 0.1, y + 0.145)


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
        via1(reach, gate_y)
    return gate_y


def bar(device, which, reach):
    # run a source or drain bar to a track
    strip = device.strips[0 if which == "bottom" else -1]
    y = strip.center().y
    box("m1", min(strip.left, reach - 0.145), strip.bottom, max(strip.right, reach + 0.145), strip.top)
    via1(reach, y)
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

    def contact(self, x, level, via=False):
        y = self.at(level)
        low, high = {"n": (-0.27, 0.15), "m": (-0.15, 0.15), "p": (-0.15, 0.27)}[level]
        box("poly", x - 0.15, self.y(self.level[level] + low), x + 0.15, self.y(self.level[level] + high))
        box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        if via:
            box("m1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)
            via1(x, y)
        else:
            box("m1", x - 0.08, y - 0.13, x + 0.08, y + 0.13)
        return y

    def gate(self, device, gate_x, level, via=False):
        self.neck(device, level)
        return self.contact(gate_x, level, via)

    def to_rail(self, device, strip_index, rail):
        strip = device.strips[strip_index]
        rail_y = self.y(0.18) if rail == "n" else self.y(self.rail + 0.18)
        box("m1", strip.left, strip.center().y, strip.right, rail_y)

    def joined(self, n_device, p_device, strip_index):
        low, high = sorted((n_device.strips[strip_index], p_device.strips[strip_index]), key=lambda strip: strip.bottom)
        box("m1", low.left, low.bottom, low.right, high.top)

def strip_via(device, index):
    strip = device.strips[index]
    via1(strip.center().x, strip.center().y, flat=False)
    return strip.center().x


# ---------------------------------------------------------------------------
# Sense amplifier
print("slice4: sense amplifier")

SLOT = [0.83, 1.92, 3.08, 4.17]
row3 = Row(0.05, False)
row2 = Row(row3.y(row3.rail), True)
row1 = Row(row2.base + row2.rail, False)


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
b1b = inverter(row1, SLOT[0], "right", "p", gate_via=True)
b2b = inverter(row1, SLOT[1], "right", "m")
sr_pair = split(row1, SLOT[2], "left", "n", "p", joined=False)
b1 = inverter(row1, SLOT[3], "left", "p", gate_via=True)
m1h(b1b[0].strips[-1].left, b2b[2] + 0.08, row1.at("m"))
m1h(b2b[0].strips[-1].left, sr_pair[2] + 0.08, row1.at("p"))
m1h(sr_pair[2] - 0.08, b1[0].strips[0].right, row1.at("n"))
sr_x = sr_pair[0].strips[0].center().x

# place row 2: SRB pair, keepers, IN_R buffer
srb_pair = split(row2, SLOT[0], "left", "n", "p")
keeper = inverter(row2, SLOT[1], "right", "m", n_w="0.15u", p_w="0.15u", joined=False)
keeper_b = inverter(row2, SLOT[2], "right", "n", n_w="0.15u", p_w="0.15u", joined=False)
b2 = inverter(row2, SLOT[3], "right", "n")
keeper_x = keeper[0].strips[-1].center().x
keeper_b_x = keeper_b[0].strips[-1].center().x
# wire SRB
m1h(srb_pair[0].strips[0].left, keeper_b_x + 0.145, row2.at("m"))
via1(keeper_b_x, row2.at("m"))
# wire SR
sr_y = row2.at("n")
m1h(keeper_x - 0.145, keeper_b[2] + 0.08, sr_y)
via1(keeper_x, sr_y)
via1(sr_x, sr_y)
# wire IN_R
m1h(srb_pair[2] - 0.08, b2[0].strips[-1].right, row2.at("p"))

# bring OUT_BLB_N and OUT_BL_N to row 2
for x, upper, lower_end in ((1.4, row1.at("m"), srb_pair[2] - 0.08), (b1[0].strips[0].center().x, row1.at("n"), b2[2] + 0.08)):
    via1(x, upper)
    m2v(x, upper, row2.at("n"))
    via1(x, row2.at("n"))
    m1h(min(x - 0.145, lower_end), max(x + 0.145, lower_end), row2.at("n"))

# place the output inverter, run Q to the bottom edge
q_inverter = inverter(row3, SLOT[1], "left", "p")
m2v(sr_x, sr_pair[0].active.center().y, row3.at("p"))
via1(sr_x, row3.at("p"))
m1h(q_inverter[2] - 0.08, sr_x + 0.145, row3.at("p"))
q_x = q_inverter[0].strips[0].center().x
via1(q_x, row3.at("n"))
m2v(q_x, 0.145, row3.at("n"))

# place cross-coupled PMOS, ABBA
OUT_BLB_X, OUT_BL_X = 1.90, 3.10
VSA_LEFT, VSA_RIGHT = 1.22, 3.78
MID_BLB_X, MID_BL_X = 1.28, 3.72
STRAP_X = 1.08
BLOB_LEFT, BLOB_RIGHT = 0.935, 4.065

lp_base = row1.y(row1.total) + 0.41
lp = []
for index, role in enumerate("DABBAD"):
    device = mos("pmos", "0.15u", "0.13u", 2.35, lp_base + 1.1 * index, turned=True)
    lp.append(device)
    if role == "D":
        turned_gate(device, "left", None)
        dummy_blob(device, VSA_LEFT - 0.145, VSA_RIGHT + 0.145)
        via1(VSA_LEFT, device.poly.center().y)
        via1(VSA_RIGHT, device.poly.center().y)
    elif role == "A":
        turned_gate(device, "left", OUT_BLB_X)
        bar(device, "top", OUT_BL_X)
        bar(device, "bottom", VSA_RIGHT)
    else:
        turned_gate(device, "right", OUT_BL_X)
        bar(device, "top", OUT_BLB_X)
        bar(device, "bottom", VSA_LEFT)
lp_top = lp[-1].active.top

# place output reset and MID equalizer
rso_y = lp_top + 0.33
rso_blb = mos("pmos", "0.6u", "0.3u", VSA_LEFT - 0.15, rso_y)
rso_bl = mos("pmos", "0.6u", "0.3u", OUT_BL_X - 0.15, rso_y)
for device, x_left, x_right in ((rso_blb, VSA_LEFT, OUT_BLB_X), (rso_bl, OUT_BL_X, VSA_RIGHT)):
    via1(x_left, device.active.center().y, flat=False)
    via1(x_right, device.active.center().y, flat=False)
sae_y = rso_bl.active.top + 0.24 + 0.08
for device in (rso_blb, rso_bl):
    gate_x = device.poly.center().x
    box("poly", device.poly.left, device.active.top, device.poly.right, sae_y + 0.15)
    box("cont", gate_x - 0.08, sae_y - 0.08, gate_x + 0.08, sae_y + 0.08)
box("m1", 0, sae_y - 0.13, WIDTH, sae_y + 0.13)
eqm = mos("pmos", "0.3u", "0.13u", 2.5 - gate_offset("pmos", "0.3u"), sae_y + 0.32)
box("poly", eqm.poly.left, sae_y, eqm.poly.right, eqm.active.bottom)
box("poly", 2.35, sae_y - 0.15, 2.65, sae_y + 0.15)
box("cont", 2.42, sae_y - 0.08, 2.58, sae_y + 0.08)
eqm_y = eqm.active.center().y
box("m1", MID_BLB_X - 0.145, eqm_y - 0.105, eqm.strips[0].right, eqm_y + 0.105)
box("m1", eqm.strips[-1].left, eqm_y - 0.105, MID_BL_X + 0.145, eqm_y + 0.105)
via1(MID_BLB_X, eqm_y)
via1(MID_BL_X, eqm_y)
# drop SAE from the tail row
via1(2.5, sae_y)
via2(2.5, sae_y)
m2_pad(2.5, sae_y)
m3_pad(2.5, sae_y)
via3(2.5, sae_y)
nwell_top = eqm.active.top + 0.31
box("nwell", 0, row1.y(row1.p0) - 0.31, WIDTH, nwell_top)
box("psd", 0, row1.y(row1.p0) - 0.25, WIDTH, row1.y(row1.p1) + 0.2)
box("psd", 0, lp_base - 0.25, WIDTH, eqm.active.top + 0.25)

# tie PMOS sources to the VSA rail
rail_y = row1.y(row1.rail + 0.18)
for x in (VSA_LEFT, VSA_RIGHT):
    via1(x, rail_y)
    m2v(x, rail_y, rso_blb.active.center().y)

# draw the middle substrate tie
strip_y = nwell_top + 0.45
ptap(strip_y)

# place cross-coupled NMOS, ABBA
ln_base = strip_y + 0.36 + 0.3
ln = []
for index, role in enumerate("DABBAD"):
    device = mos("nmos", "0.5u", "0.3u", 2.25, ln_base + 1.2 * index, turned=True)
    ln.append(device)
    if role == "D":
        turned_gate(device, "left", None)
        dummy_blob(device, BLOB_LEFT, BLOB_RIGHT)
    elif role == "A":
        turned_gate(device, "left", OUT_BLB_X)
        bar(device, "bottom", OUT_BL_X)
        bar(device, "top", MID_BL_X)
    else:
        turned_gate(device, "right", OUT_BL_X)
        bar(device, "bottom", OUT_BLB_X)
        bar(device, "top", MID_BLB_X)

# place the input pair, ABBA
in_base = ln[-1].active.top + 0.3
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

# tie the NMOS dummies
# Their ties run on Metal1 at the column's edge, away from the MID and OUT tracks.
box("m1", BLOB_LEFT, strip_y + 0.2, BLOB_RIGHT, ln[0].strips[-1].top)
box("m1", 0.1, ln[-1].strips[0].bottom, BLOB_RIGHT, inputs[0].strips[-1].top)
box("m1", 0.1, strip_y + 0.2, 0.4, ln[-1].strips[0].bottom + 0.3)

# run OUT and MID tracks
# MID_BLB runs as far as MID_BL, so that both carry the same wire.
out_low = row1.y(row1.total) + 0.21
for x in (OUT_BLB_X, OUT_BL_X):
    m2v(x, out_low, ln[4].poly.center().y)
mid_high = inputs[4].strips[0].center().y
for x in (MID_BLB_X, MID_BL_X):
    m2v(x, eqm_y, mid_high)

# step OUT over to the first buffers
for x, gate_x in ((OUT_BLB_X, b1b[2]), (OUT_BL_X, b1[2])):
    via2(x, out_low)
    m3h(x, gate_x, out_low)
    via2(gate_x, out_low)
    m2v(gate_x, row1.at("p"), out_low)

# place the tail
tail = mos("nmos", "1.5u", TAIL_LENGTH, 1.75, inputs[-1].active.top + 0.3, turned=True)
tail_gate_y = turned_gate(tail, "left", 1.4)
via2(1.4, tail_gate_y)
m2_pad(1.4, tail_gate_y)
box("m3", 0, tail_gate_y - 0.1, WIDTH, tail_gate_y + 0.1)
via3(2.5, tail_gate_y)
box("m4", 2.4, sae_y, 2.6, tail_gate_y + 0.145)
tail_y = bar(tail, "bottom", 2.5)
m2v(2.5, inputs[1].strips[-1].center().y, tail_y)
sa_top = max(tail.active.top, tail.poly.top) + 0.3
ptap(sa_top)
box("m1", 3.6, inputs[-1].strips[0].bottom, 3.9, sa_top + 0.2)
top_strip = tail.strips[-1]
box("m1", tail.active.left, top_strip.bottom, tail.active.right, sa_top + 0.2)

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
    via1(0.5, middle, flat=False)
for device in (enblb, kpblb):
    middle = device.active.center().y
    box("m1", device.strips[-1].left, min(device.strips[-1].bottom, middle - 0.145), 4.605, max(device.strips[-1].top, middle + 0.3))
    via1(4.5, middle, flat=False)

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
    via1(x, keep_y + 0.05, flat=False)
    via2(x, keep_y + 0.05)
    m2_pad(x, keep_y + 0.05, down=0.145, up=0.575)
m3h(1.45, kpblb.strips[0].center().x, keep_y + 0.05)

# run WDEN across the slice
wden_y = wa.at("n")
wa.gate(enbl, WD_SLOT[0] + 0.155, "n")
wa.gate(enblb, WD_SLOT[3] - 0.155, "n")
box("m1", 0, wden_y - 0.13, WIDTH, wden_y + 0.13)

# connect DB and D to the pull-downs
db_x = 2.105
wa.gate(dabl, db_x, "m", via=True)
d_x = 3.205
wa.gate(dablb, d_x, "m", via=True)
via2(d_x, wa.at("m"))
m2_pad(d_x, wa.at("m"), down=0.575, up=0.145)
m3h(3.0, 3.58, wa.at("m"))
via3(3.32, wa.at("m"))
via4(3.32, wa.at("m"))

# cross the keeper gates
wa.gate(kpbl, WD_SLOT[0] + 0.155, "p", via=True)
m2v(WD_SLOT[0] + 0.155, wa.at("n"), wa.at("p"))
via2(WD_SLOT[0] + 0.155, wa.at("n"))
m3h(WD_SLOT[0] + 0.155, 4.5, wa.at("n"))
via2(4.5, wa.at("n"))
kpblb_gate = WD_SLOT[3] - 0.155
wa.gate(kpblb, kpblb_gate, "p", via=True)
via2(kpblb_gate, wa.at("p"))
m2_pad(kpblb_gate, wa.at("p"), down=0.575, up=0.145)
m3h(0.5, kpblb_gate, wa.at("p"))
via2(0.5, wa.at("p"))

# contact the header gate
hdr_gate = WD_SLOT[2] + 0.155
wa.gate(hdr, hdr_gate, "p", via=True)

# place data and enable inverters
db_inverter = inverter(wb, WD_SLOT[1], "right", "m", n_w="0.3u", p_w="0.6u")
en_inverter = inverter(wb, WD_SLOT[2], "right", "n", n_w="0.15u", p_w="0.3u")
# wire DB
m2v(db_x, wa.at("m"), wb.at("p"))
via1(db_x, wb.at("p"))
m1h(db_x - 0.145, db_inverter[0].strips[-1].right, wb.at("p"))
# wire WDEN_B
m2v(hdr_gate, wa.at("p"), wb.at("p"))
via1(hdr_gate, wb.at("p"))
m1h(hdr_gate - 0.145, en_inverter[0].strips[-1].right, wb.at("p"))
# wire WDEN to its inverter
wden_x = 2.65
via1(wden_x, wden_y)
m2v(wden_x, wden_y, wb.at("n"))
via1(wden_x, wb.at("n"))
m1h(wden_x - 0.145, en_inverter[2] + 0.08, wb.at("n"))
# wire D to its inverter
d_gate = db_inverter[2]
box("m1", d_gate - 0.145, wb.at("m") - 0.16, d_gate + 0.145, wb.at("m") + 0.16)
via1(d_gate, wb.at("m"))
via2(d_gate, wb.at("m"))
m2_pad(d_gate, wb.at("m"), down=0.145, up=0.575)
m3h(d_gate, 3.32, wb.at("m"))
via3(3.32, wb.at("m"))
via4(3.32, wb.at("m"))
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
via1(0.5, pre_mid, flat=False)
box("m1", pblb.strips[-1].left, pre_mid - 0.3, 4.605, pre_mid + 0.145)
via1(4.5, pre_mid, flat=False)
for strip, x_end in ((peq.strips[0], 0.5), (peq.strips[-1], 4.5)):
    x = strip.center().x
    box("m1", x - 0.105, pre_mid - 0.3, x + 0.105, pre_mid + 0.145)
    via1(x, pre_mid, flat=False)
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
for rail in (row3.y(0), row1.y(0), strip_y, sa_top, wb.y(0.36)):
    y = rail + 0.18
    x = LATCH_STRAP if rail < lp_base else STRAP_X
    # MID_BLB passes the middle tie at the strap's x, so that tie's vias sit further out.
    low_x = 0.7 if rail == strip_y else x
    via1(low_x, y)
    via2(low_x, y)
    m2_pad(low_x, y, down=0.145, up=0.575)
    box("m3", min(low_x, x) - 0.36, y - 0.1, max(low_x, x) + 0.36, y + 0.1)
    via3(x, y)
strap_step = lp_base + 1.0
box("m4", LATCH_STRAP - 0.1, 0, LATCH_STRAP + 0.1, strap_step)
box("m4", LATCH_STRAP - 0.1, strap_step - 0.2, STRAP_X + 0.1, strap_step)
box("m4", STRAP_X - 0.1, strap_step - 0.2, STRAP_X + 0.1, wb.y(0.36) + 0.18 + 0.145)
# join the two latch wells
# SR crosses the middle of the lower VSA rail, so the strap steps over on Metal3 in row 2.
vsa_low, vsa_high = row3.y(row3.rail) + 0.18, row1.y(row1.rail) + 0.18
vsa_step = row2.at("m")
for x, y in ((4.6, vsa_low), (2.5, vsa_high)):
    via1(x, y)
    via2(x, y)
    m2_pad(x, y, down=0.145, up=0.575)
    m3_pad(x, y)
    via3(x, y)
box("m4", 4.5, vsa_low - 0.145, 4.7, vsa_step + 0.145)
via3(4.6, vsa_step)
m3h(2.5, 4.6, vsa_step)
via3(2.5, vsa_step)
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
