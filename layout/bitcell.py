# 6T bitcell layout

import os
import klayout.db as db

# Mirror every other row in the array, because the NWell and the pull-up implant run to
# the top edge and the substrate tie sits at the bottom one
WIDTH = 5.0
HEIGHT = 3.645

ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
LABEL = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# Device columns and rows in um
BL_X = 0.5
BLB_X = 4.5
LEFT_X = 1.5
RIGHT_X = 3.5
PULLDOWN_Y = 0.105
PULLUP_Y = 1.595
ACCESS_Y = 0.675

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("bitcell")


def box(layer, left, bottom, right, top_edge):
    top.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top_edge))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def device(kind, length, x, y):
    # Turn the PCell so that its channel runs up, centred on x, from y
    cell = layout.create_cell(kind, "SG13_dev", {"w": "0.15u", "l": f"{length}u", "ng": "1"})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(x + 0.15, y))))


def label(layer, text, x, y):
    top.shapes(layout.layer(*LABEL[layer])).insert(db.DText(text, x, y))


# Place devices
device("nmos", 0.13, LEFT_X, PULLDOWN_Y)
device("nmos", 0.13, RIGHT_X, PULLDOWN_Y)
device("pmos", 1, LEFT_X, PULLUP_Y)
device("pmos", 1, RIGHT_X, PULLUP_Y)
device("nmos", 2, BL_X, ACCESS_Y)
device("nmos", 2, BLB_X, ACCESS_Y)

# Join each inverter's gates by a poly strip beside its column
box(POLY, 1.72, 0.475, 1.85, 2.965)
box(POLY, 1.72, 1.595, 2.04, 1.895)
square(CONT, 1.89, 1.745, 0.16)
box(POLY, 3.15, 0.475, 3.28, 2.965)
box(POLY, 2.96, 0.675, 3.28, 0.975)
square(CONT, 3.11, 0.825, 0.16)

# Contact the access gates for the wordline
for x in (0.9, 4.1):
    box(POLY, x - 0.15, 2.0, x + 0.15, 2.3)
    square(CONT, x, 2.15, 0.16)

# Cross-couple Q and QB
box(METAL1, 0.37, 0.695, 3.19, 0.955)
box(METAL1, 1.42, 0.745, 1.58, 1.825)
box(METAL1, 1.81, 1.615, 3.63, 1.875)
box(METAL1, 3.37, 0.695, 4.63, 0.955)
box(METAL1, 3.42, 0.745, 3.58, 1.825)

# Tie the substrate and the NWell
box(ACTIV, 2.05, 0.105, 2.95, 0.405)
box(PSD, 2.0, 0.0, 3.0, 0.435)
box(ACTIV, 2.05, 3.035, 2.95, 3.335)
for x in (2.2, 2.8):
    square(CONT, x, 0.255, 0.16)
    square(CONT, x, 3.185, 0.16)
box(NWELL, 1.04, 1.285, 3.96, HEIGHT)

# Carry the pull-up implant to the top edge, where the mirrored row merges it
for x in (LEFT_X, RIGHT_X):
    box(PSD, x - 0.375, PULLUP_Y - 0.18, x + 0.375, HEIGHT)

# Gather the sources on Metal1
box(METAL1, 1.42, 0.125, 3.58, 0.385)
box(METAL1, 1.42, 3.055, 3.58, 3.315)

# Drop the bitlines onto the access devices
box(METAL2, BL_X - 0.15, 0.0, BL_X + 0.15, HEIGHT)
box(METAL2, BLB_X - 0.15, 0.0, BLB_X + 0.15, HEIGHT)
for x in (BL_X, BLB_X):
    box(METAL1, x - 0.15, 3.11, x + 0.15, 3.42)
    square(VIA1, x, 3.265, 0.19)

# Stack vias to the wordline and rails on Metal3
box(METAL1, 0.75, 2.0, 1.15, 2.3)
box(METAL1, 3.85, 2.0, 4.25, 2.3)
for x in (1.01, 3.99):
    box(METAL2, x - 0.15, 1.9, x + 0.15, 2.4)
    square(VIA1, x, 2.15, 0.19)
    square(VIA2, x, 2.15, 0.19)
for y in (0.255, 3.185):
    box(METAL2, 2.2, y - 0.145, 2.8, y + 0.145)
    square(VIA1, 2.5, y, 0.19)
    square(VIA2, 2.5, y, 0.19)
box(METAL3, 0.0, 0.105, WIDTH, 0.405)
box(METAL3, 0.0, 2.0, WIDTH, 2.3)
box(METAL3, 0.0, 3.035, WIDTH, 3.335)

# Label ports and storage nodes
label(METAL2, "BL", BL_X, 1.6)
label(METAL2, "BLB", BLB_X, 1.6)
label(METAL3, "WL", 2.5, 2.15)
label(METAL3, "VDD", 2.5, 3.185)
label(METAL3, "VSS", 2.5, 0.255)
label(METAL1, "Q", 2.5, 0.825)
label(METAL1, "QB", 2.5, 1.745)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/bitcell.gds")
print(f"bitcell: {WIDTH:g} x {HEIGHT:g} um written to build/gds/bitcell.gds")
