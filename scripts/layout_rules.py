#!/usr/bin/env python3
"""Latch-up and wide-metal margins"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# GDS layer and datatype of each drawing layer
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "IND": (27, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "DigiSub": (60, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
LATCHUP_LAYERS = ["Activ", "pSD", "NWell"]

LU_B_REACH_UM = 20.0
DISTANCE_STEP_UM = 0.005
CIRCLE_POINTS = 512


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: str
    width_um: float
    run_um: float
    space_um: float
    exempt: str = ""


SPACING_RULES = [
    SpacingRule("M1.e", "Metal1", 0.3, 1.0, 0.22),
    SpacingRule("M1.f", "Metal1", 10.0, 10.0, 0.6),
]
for number in range(2, 6):
    SPACING_RULES += [
        SpacingRule(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
        SpacingRule(f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6),
    ]
SPACING_RULES.append(SpacingRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0, exempt="IND"))


class LayoutError(Exception):
    pass


@dataclass
class Target:
    path: Path
    name: str
    layout: db.Layout = None
    cell: db.Cell = None
    layers: dict = None

    def units(self, microns):
        return round(microns / self.layout.dbu)

    def microns(self, units):
        return units * self.layout.dbu

    def place(self, box):
        center = box.center()
        return f"({self.microns(center.x):.3f}, {self.microns(center.y):.3f}) um"


def progress(text):
    print(text, flush=True)


def figure(target, rule, margin):
    print(f"{target.name}_{rule.replace('.', '_')}_margin_um = {round(margin, 4) + 0.0:.4f}", flush=True)


def parse_source(text):
    path, _, name = text.partition(":")
    return Target(Path(path), name or Path(path).stem)


def load(target):
    progress(f"reading {target.path}")
    if not target.path.is_file():
        raise LayoutError(f"{target.path}: no such file")
    target.layout = db.Layout()
    try:
        target.layout.read(str(target.path))
    except RuntimeError as error:
        raise LayoutError(f"{target.path}: can't be read as a layout ({str(error).splitlines()[0]})")
    tops = [cell.name for cell in target.layout.top_cells()]
    if target.name not in tops:
        raise LayoutError(f"{target.path}: no top cell {target.name} (top cells: {', '.join(tops) or 'none'})")
    target.cell = target.layout.cell(target.name)

    # Flatten every layer under the top cell
    target.layers = {}
    for name, (layer, datatype) in LAYERS.items():
        index = target.layout.find_layer(layer, datatype)
        shapes = db.Region() if index is None else db.Region(target.cell.begin_shapes_rec(index))
        target.layers[name] = shapes.merged()

    # Refuse a cell that lacks a layer the rules read
    used = [index for index, name in enumerate(METALS) if not target.layers[name].is_empty()]
    needed = LATCHUP_LAYERS + METALS[:max(used, default=0) + 1]
    missing = [name for name in needed if target.layers[name].is_empty()]
    if missing:
        found = ", ".join(f"{name} {LAYERS[name][0]}/{LAYERS[name][1]}" for name in missing)
        raise LayoutError(f"{target.path}: cell {target.name} has no shapes on {found}. LU.b reads Activ, pSD"
                          f" and NWell, and the spacing rules read every metal from Metal1 to the highest one used")


def farthest_distance(targets, sources, step):
    """Greatest distance from a point of targets to the nearest point of sources, in database units.

    Sources are grown by a polygon of CIRCLE_POINTS corners inscribed in a circle one unit inside
    the radius, and the radius is bisected down to step. The figure is never short, and long by
    at most step plus 3 units of rounding and chord error (8 nm near 20 um on a 1 nm grid).
    """
    pieces = sources.decompose_convex_to_region()
    bounds = targets.bbox() + sources.bbox()
    low, high = 0, math.ceil(math.hypot(bounds.width(), bounds.height())) + 1

    def uncovered(radius):
        if radius <= 1:
            return targets - sources
        corners = [db.Point(round((radius - 1) * math.cos(2 * math.pi * index / CIRCLE_POINTS)),
                            round((radius - 1) * math.sin(2 * math.pi * index / CIRCLE_POINTS)))
                   for index in range(CIRCLE_POINTS)]
        return targets - pieces.minkowski_sum(db.Polygon(corners))

    farthest = targets
    while high - low > step:
        middle = (low + high) // 2
        beyond = uncovered(middle)
        if beyond.is_empty():
            high = middle
        else:
            low, farthest = middle, beyond
    return high, farthest


def latchup(target):
    layers = target.layers
    progress(f"{target.name}: LU.b, distance from N+ Activ outside NWell to the nearest substrate tie")

    # Derive wells and diffusions as the kit's deck does
    chip = db.Region(target.cell.bbox())
    digisub_gap = layers["DigiSub"] - layers["DigiSub"].sized(-1)
    pwell = chip - layers["PWell.block"] - layers["NWell"] - digisub_gap
    nactiv = layers["Activ"] - (layers["pSD"] + layers["nSD.block"])
    pactiv = layers["Activ"] & layers["pSD"]
    nplus = nactiv & pwell
    ties = pactiv & pwell

    if nplus.is_empty():
        progress(f"{target.name}: LU.b not judged, the cell has no N+ Activ outside NWell")
        return
    if ties.is_empty():
        progress(f"{target.name}: LU.b FAILS, the cell has N+ Activ outside NWell and no substrate tie, so no margin exists")
        return

    reach, farthest = farthest_distance(nplus, ties, target.units(DISTANCE_STEP_UM))
    distance = target.microns(reach)
    progress(f"{target.name}: LU.b farthest N+ lies {distance:.3f} um from a tie, near {target.place(farthest.bbox())}")
    figure(target, "LU.b", LU_B_REACH_UM - distance)


def spacing(target, rule):
    metal = target.layers[rule.layer]
    candidates = metal - target.layers[rule.exempt] if rule.exempt else metal

    # Keep the parts wider than the rule's width, as the kit's deck does
    half = target.units(rule.width_um / 2)
    wide = candidates.sized(-half).sized(half)
    if wide.is_empty():
        progress(f"{target.name}: {rule.name} not judged, no {rule.layer} line is wider than {rule.width_um:g} um")
        return

    # Widen the search until a facing pair runs parallel for longer than the rule's run
    # Shielding stays off because a wide neighbour's own edges would hide the space between two wide lines.
    bounds = metal.bbox()
    reach = max(bounds.width(), bounds.height()) + 1
    window = 2 * target.units(rule.space_um)
    while True:
        pairs = metal.separation_check(wide, min(window, reach), metrics=db.Metrics.Projection,
                                       min_projection=target.units(rule.run_um) + 1, shielded=False)
        if not pairs.is_empty() or window >= reach:
            break
        window *= 2
    if pairs.is_empty():
        progress(f"{target.name}: {rule.name} not judged, no {rule.layer} space beside a line wider than"
                 f" {rule.width_um:g} um runs longer than {rule.run_um:g} um")
        return

    closest = min(pairs.each(), key=lambda pair: pair.distance())
    space = target.microns(closest.distance())
    progress(f"{target.name}: {rule.name} smallest space {space:.3f} um beside a {rule.layer} line wider than"
             f" {rule.width_um:g} um, at {target.place(closest.bbox())}")
    figure(target, rule.name, space - rule.space_um)


def main():
    parser = argparse.ArgumentParser(description="Print the margins of LU.b and the wide-metal spacing rules "
                                                 "of IHP SG13G2 for each top cell.")
    parser.add_argument("layouts", nargs="+", metavar="GDS[:CELL]",
                        help="layout file, with its top cell when that is not the file's name")
    arguments = parser.parse_args()

    targets = [parse_source(text) for text in arguments.layouts]
    names = [target.name for target in targets]
    try:
        for name in names:
            if names.count(name) > 1:
                raise LayoutError(f"cell {name} is named twice, so its figures would clash")
        for target in targets:
            load(target)
    except LayoutError as error:
        print(f"layout_rules: error: {error}", file=sys.stderr, flush=True)
        return 1

    for target in targets:
        latchup(target)
        for rule in SPACING_RULES:
            spacing(target, rule)
    progress(f"measured {', '.join(names)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
