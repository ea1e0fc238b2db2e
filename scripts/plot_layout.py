#!/usr/bin/env python3
"""Layout plots: this script generated the doc/*_layout.png pictures"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 900
HEIGHT_PX = 700
MAX_BYTES = 150_000

# Layers left out: markers and pins that hide the drawing
HIDDEN = {(40, 0), (51, 0), (63, 0)}


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: scripts/plot_layout.py build/gds/CELL.gds doc/CELL_layout.png")
    gds, png = Path(sys.argv[1]), Path(sys.argv[2])
    properties = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not gds.is_file() or not properties.is_file():
        sys.exit(f"plot_layout: {gds if not gds.is_file() else properties} is missing")
    print(f"plot_layout: reading {gds}")

    # Open the top cell in a standalone view
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "2")
    view.set_config("default-text-size", "0.2")
    index = view.load_layout(str(gds), False)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    box = top.dbbox()
    view.load_layer_props(str(properties))
    view.max_hier()

    # Hide layers that the cell does not use
    used = {(info.layer, info.datatype) for info in (layout.get_info(i) for i in layout.layer_indexes())
            if not top.bbox_per_layer(layout.find_layer(info)).empty()}
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        key = (node.source_layer, node.source_datatype)
        if key not in used or key in HIDDEN:
            node.visible = False
        iterator.next()

    # Mark the cell's width and height in um
    margin = 0.08 * max(box.width(), box.height())
    for start, end in ((db.DPoint(box.left, box.bottom - margin), db.DPoint(box.right, box.bottom - margin)),
                       (db.DPoint(box.left - margin, box.bottom), db.DPoint(box.left - margin, box.top))):
        ruler = lay.Annotation()
        ruler.p1, ruler.p2 = start, end
        ruler.style = lay.Annotation.StyleArrowBoth
        ruler.fmt = "$D um"
        view.insert_annotation(ruler)
    caption = lay.Annotation()
    caption.p1 = caption.p2 = db.DPoint(box.left, box.top + margin)
    caption.style = lay.Annotation.StyleLine
    caption.outline = lay.Annotation.OutlineDiag
    caption.fmt = f"{top.name}: {box.width():g} x {box.height():g} um"
    view.insert_annotation(caption)
    view.zoom_box(box.enlarged(4 * margin, 2 * margin))

    # Save and keep the picture small
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH_PX, HEIGHT_PX)
    size = png.stat().st_size
    print(f"plot_layout: {top.name} {box.width():g} x {box.height():g} um, {png} {size} bytes")
    if size >= MAX_BYTES:
        sys.exit(f"plot_layout: {png} is {size} bytes, over {MAX_BYTES}")


if __name__ == "__main__":
    main()
