#!/usr/bin/env python3
"""Sense-amplifier device finder"""

import argparse
import re
import sys
from pathlib import Path

SIDES = ("bl", "blb")
COLUMNS = 4
LEAVES = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
GROUPS = ("input", "latch_n", "latch_p", "reset", "mid_load", "stage")


class NotFound(Exception):
    pass


def logical_lines(path, seen):
    """The lines of a netlist with continuations joined and its includes read in, in order."""
    if path in seen or not path.is_file():
        return
    seen.add(path)
    line = None
    for raw in path.read_text(errors="replace").split("\n"):
        if raw.startswith("+") and line is not None:
            line += " " + raw[1:]
            continue
        if line is not None:
            yield from expanded(line, path, seen)
        line = raw
    if line is not None:
        yield from expanded(line, path, seen)


def expanded(line, path, seen):
    match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
    if match:
        target = Path(match[1])
        yield from logical_lines(target if target.is_absolute() else path.parent / target, seen)
    else:
        yield line


def subcircuits(paths):
    """Each subcircuit's ports and element lines; the first definition wins, as in ngspice."""
    found, name, seen = {}, None, set()
    for path in paths:
        for line in logical_lines(Path(path).resolve(), seen):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                name = words[1].lower()
                ports = [word.lower() for word in words[2:] if "=" not in word]
                current = {"ports": ports, "elements": []}
                found.setdefault(name, current)
            elif keyword == ".ends":
                name = None
            elif name and keyword[0] == "x":
                current["elements"].append(words)
    return found


def flatten(circuits, name, path, nets):
    """Every MOS device under one instance, with its terminals as nets of the top cell."""
    devices = []
    for words in circuits[name]["elements"]:
        positional = [word.lower() for word in words if "=" not in word]
        instance, nodes, model = positional[0], positional[1:-1], positional[-1]
        mapped = [nets.get(node, f"{path}.{node}" if path else node) for node in nodes]
        where = f"{path}.{instance}" if path else instance
        if model in LEAVES:
            drain, gate, source, bulk = mapped
            size = dict(word.lower().split("=", 1) for word in words if "=" in word)
            devices.append({"path": where, "model": model, "kind": LEAVES[model],
                            "d": drain, "g": gate, "s": source, "b": bulk,
                            "size": f"{size.get('w', '?')}/{size.get('l', '?')}"})
        elif model in circuits:
            inner = dict(zip(circuits[model]["ports"], mapped))
            inner["0"] = "0"
            devices += flatten(circuits, model, where, inner)
    return devices


def channel(device):
    return {device["d"], device["s"]}


def other_end(device, net):
    return device["s"] if device["d"] == net else device["d"]


def single(values, what):
    values = set(values)
    if len(values) != 1:
        raise NotFound(f"{what} is not one net: {sorted(values) or 'none'}")
    return values.pop()


def groups_of_column(devices, column, side):
    """The devices of each pair on one side of one column, found by the nets they share."""
    nmos = [device for device in devices if device["kind"] == "nmos" and device["d"] != device["s"]]
    pmos = [device for device in devices if device["kind"] == "pmos" and device["d"] != device["s"]]
    near, far = (f"bl{column}", f"blb{column}") if side == "bl" else (f"blb{column}", f"bl{column}")

    # input pair, whose shared terminal is the tail
    inputs = [device for device in nmos if device["g"] == near]
    facing = [device for device in nmos if device["g"] == far]
    if not inputs or not facing:
        raise NotFound(f"column {column}: no NMOS on the gate {near if not inputs else far}")
    tail = single(set.union(*map(channel, inputs)) & set.union(*map(channel, facing)), f"column {column}: the tail")
    mid = single((other_end(device, tail) for device in inputs), f"column {column}: MID on {near}")

    # cross-coupled NMOS on MID, which name the two outputs
    latch_n = [device for device in nmos if mid in channel(device) and device["g"] != near]
    out = single((other_end(device, mid) for device in latch_n), f"column {column}: OUT on {near}")
    out_other = single((device["g"] for device in latch_n), f"column {column}: OUT on {far}")

    # cross-coupled PMOS and the output reset, both from the supply onto OUT
    latch_p = [device for device in pmos if out in channel(device) and device["g"] == out_other]
    supply = single((other_end(device, out) for device in latch_p), f"column {column}: the supply")
    reset = [device for device in pmos if out in channel(device) and device["g"] != out_other
             and other_end(device, out) == supply]

    # gate loads: the MID capacitor and the output stage's PMOS
    mid_load = [device for device in devices if device["kind"] == "nmos" and device["g"] == mid
                and device["d"] == device["s"] and device["d"] != mid]
    # The stage's PMOS shares its drain with an NMOS on the same OUT gate; the SR latch's set
    # device on the other node is gated by OUT too, but its drain has no such partner.
    inverted = set().union(*(channel(device) for device in nmos if device["g"] == out))
    stage = [device for device in pmos if device["g"] == out and out_other not in channel(device)
             and other_end(device, supply) in inverted]

    found = {"input": inputs, "latch_n": latch_n, "latch_p": latch_p, "reset": reset,
             "mid_load": mid_load, "stage": stage}
    return found, {"tail": tail, "mid": mid, "out": out, "out_other": out_other, "supply": supply}


def ngspice_name(instance, device):
    return f"n.{instance}.{device['path']}.n{device['model']}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="+", help="the run's deck and cells, in the order ngspice reads them")
    parser.add_argument("--cell", default="slice4")
    parser.add_argument("--instance", default="xdut")
    parser.add_argument("--side", choices=SIDES, default="bl")
    parser.add_argument("--count", action="append", default=[], metavar="GROUP=N",
                        help="a group to find and its device count in every column")
    parser.add_argument("--out", required=True, help="ngspice script that sets one list variable per group and column")
    args = parser.parse_args()

    out = Path(args.out)
    out.unlink(missing_ok=True)
    try:
        counts = {}
        for item in args.count:
            group, _, number = item.partition("=")
            if group not in GROUPS or not number.isdigit() or int(number) < 1:
                raise NotFound(f"unknown group or count {item!r}; groups are {', '.join(GROUPS)}")
            counts[group] = int(number)
        if not counts:
            raise NotFound("no group asked for")

        circuits = subcircuits(args.netlists)
        cell = args.cell.lower()
        if cell not in circuits:
            raise NotFound(f"no subcircuit {cell} in {' '.join(args.netlists)}")
        top = {port: port for port in circuits[cell]["ports"]}
        top["0"] = "0"
        devices = flatten(circuits, cell, "", top)
        print(f"sa_devices: {len(devices)} MOS devices in {cell}, {args.side} side")

        lines, taken = ["*ng_script"], set()
        for column in range(COLUMNS):
            found, nets = groups_of_column(devices, column, args.side)
            print(f"sa_devices: column {column} tail {nets['tail']}, MID {nets['mid']}, OUT {nets['out']}")
            for group, count in counts.items():
                names = [device["path"] for device in found[group]]
                shown = " ".join(f"{device['path']} ({device['size']})" for device in found[group])
                print(f"sa_devices: column {column} {group}: {shown or 'none'}")
                if len(names) != count:
                    raise NotFound(f"column {column}: {len(names)} devices in {group}, expected {count}")
                if taken & set(names):
                    raise NotFound(f"column {column}: {group} shares a device with another group")
                taken |= set(names)
                listed = " ".join(ngspice_name(args.instance, device) for device in found[group])
                lines.append(f"set {group}_{column} = ( {listed} )")
        lines.append("set sa_devices_found = 1")
        out.write_text("\n".join(lines) + "\n")
    except NotFound as error:
        print(f"error: sa_devices: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
