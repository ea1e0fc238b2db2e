#!/usr/bin/env python3
"""Column load generator"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from subcircuits import read_text

COLUMNS = 16
SLICE_COLUMNS = 4
ROWS = 16
CONTROL_LINES = ("PRE_N", "SAE", "WDEN")

# Bench nets of the slice's ports
BENCH_NETS = {"PRE_N": "pre_n", "SAE": "sae", "WDEN": "wden",
              "VPRE": "vpre", "VSA": "vsa", "VWD": "vwd", "VSS": "0"}

# Control wire of one slice in fF, for the slices that the column benches leave out; the
# wire capacitance of each line in the extracted slice4 (signoff extract, layout of 2026-12-26)
SLICE_WIRE_FF = {"PRE_N": 4.3, "SAE": 17.3, "WDEN": 11.7}

# Cells on column 1 of the bench: one real bitcell, the rest as its access junctions
REAL_CELL_COLUMN = 1


def device_line(name, drain, gate, source, bulk, device, copies):
    params = {key: value for key, value in device.params.items() if key.lower() != "m"}
    sizes = " ".join(f"{key}={value}" for key, value in params.items())
    return f"{name} {drain} {gate} {source} {bulk} {device.model} {sizes} m={copies}"


def slice_ports(slice_cell, cell_name):
    """Slice port on each port of the first instance of a cell."""
    for instance in slice_cell.instances:
        if instance.cell == cell_name:
            return instance.nets
    raise SystemExit(f"gen_column_load: slice4 has no instance of {cell_name}")


def control_gates(cells, slice_cell, copies):
    """Copies of every device gated by a control line, channel shorted to its bulk."""
    lines = []
    for cell_name in ("precharge", "senseamp", "writedrv"):
        cell = cells[cell_name]
        outer = dict(zip(cell.ports, slice_ports(slice_cell, cell_name)))
        for device in cell.devices:
            line = outer.get(device.gate)
            if line not in CONTROL_LINES:
                continue
            bulk = BENCH_NETS.get(outer.get(device.bulk, ""))
            if bulk is None:
                raise SystemExit(f"gen_column_load: {cell_name} {device.name} has no rail on its bulk")
            lines.append(device_line(f"Xload_{cell_name}_{device.name[1:]}", bulk,
                                     BENCH_NETS[line], bulk, bulk, device, copies))
    return lines


def control_wires(top_text, slices):
    """Wire of the other slices and the top-level routing on each control line."""
    lines = []
    routing = {}
    for words in read_text(top_text)["iricol"].elements:
        if words[-1].startswith("c=") and words[1] in CONTROL_LINES:
            routing[words[1]] = words[-1]
    for net in CONTROL_LINES:
        lines.append(f"Xload_wire_{net.lower()} {BENCH_NETS[net]} 0 cparasitic c={SLICE_WIRE_FF[net] * slices:g}f")
        if net in routing:
            lines.append(f"Xload_route_{net.lower()} {BENCH_NETS[net]} 0 cparasitic {routing[net]}")
    return lines


def bitline_loads(bitcell, array_text):
    """Wire and the unselected cells' access junctions on every bench bitline."""
    access = [device for device in bitcell.devices if device.gate == "WL" and "BL" in (device.drain, device.source)]
    if len(access) != 1:
        raise SystemExit("gen_column_load: expected one access device on BL in the bitcell")
    device = access[0]

    wire = None
    for words in read_text(array_text)["array"].elements:
        if words[1] == "BL0" and words[3] == "cparasitic":
            wire = words[4]
    if wire is None:
        raise SystemExit("gen_column_load: no bitline wire in the array")

    lines = []
    for column in range(SLICE_COLUMNS):
        others = ROWS - 1 if column == REAL_CELL_COLUMN else ROWS
        for side in ("bl", "blb"):
            net = f"{side}{column}"
            # Half the cells hold a 0 on this side, so their access source sits at VSS
            low = (others + 1) // 2
            lines.append(device_line(f"Xjunction_{net}_low", net, "0", "0", "0", device, low))
            lines.append(device_line(f"Xjunction_{net}_high", net, "0", "varray", "0", device, others - low))
            lines.append(f"Xwire_{net} {net} 0 cparasitic {wire}")
    return lines, device


def wordline_load(bitcell, array_text, device):
    """Gates of the other 15 cells on the real cell's wordline, with its wire."""
    wire = None
    for words in read_text(array_text)["array"].elements:
        if words[1] == "WL0" and words[3] == "cparasitic":
            wire = words[4]
    copies = COLUMNS - 1
    return [
        device_line("Xwordline_low", "0", "wl", "0", "0", device, copies),
        device_line("Xwordline_high", "varray", "wl", "varray", "0", device, copies),
        f"Xwire_wl wl 0 cparasitic {wire}",
    ]


def column_load_text(cells_dir):
    cells_dir = Path(cells_dir)
    cells = {}
    for name in ("precharge", "senseamp", "writedrv", "bitcell", "slice4"):
        path = cells_dir / f"{name}.spice"
        cells.update(read_text(path.read_text(), path))
    array_text = (ROOT / "cells" / "array.spice").read_text()
    top_text = (ROOT / "cells" / "iricol.spice").read_text()
    slice_cell = cells["slice4"]
    other_columns = COLUMNS - SLICE_COLUMNS

    bitlines, access = bitline_loads(cells["bitcell"], array_text)
    lines = [
        "* Column bench load",
        "* generated by scripts/gen_column_load.py from the cells, do not edit by hand",
        "",
        f"* control gates of the other {other_columns} columns",
        *control_gates(cells, slice_cell, other_columns),
        "",
        "* control wire of the other slices and the top-level routing",
        *control_wires(top_text, COLUMNS // SLICE_COLUMNS - 1),
        "",
        "* bitline wire and unselected cells",
        *bitlines,
        "",
        "* wordline of the real cell",
        *wordline_load(cells["bitcell"], array_text, access),
        "",
    ]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", default=ROOT / "cells", type=Path)
    parser.add_argument("--out", default=ROOT / "benches" / "column_load.inc", type=Path)
    args = parser.parse_args()
    print(f"writing the column bench load from {args.cells} to {args.out}")
    args.out.write_text(column_load_text(args.cells))
    print("done")


if __name__ == "__main__":
    main()
