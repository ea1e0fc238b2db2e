#!/usr/bin/env python3
"""Controller netlist to SPICE."""
import argparse
import json
import os
import re
import sys

PORTS = (["CLK", "RST_N", "CS", "WE"] + [f"A{i}" for i in range(4)]
         + [f"D{i}" for i in range(16)] + [f"A_Q{i}" for i in range(4)]
         + [f"D_Q{i}" for i in range(16)]
         + ["WLEN", "PRE_N", "SAE", "WDEN", "READY", "VDD", "VSS"])


def kit_ports(spice_path):
    """Port order of every kit cell, from its .subckt line."""
    ports = {}
    with open(spice_path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 2 and fields[0].lower() == ".subckt":
                ports[fields[1]] = fields[2:]
    return ports


def read_spef(path):
    """Total capacitance of every net in a SPEF file, in fF, by net name."""
    with open(path) as handle:
        text = handle.read()
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\w+)", text, re.MULTILINE)
    if not unit or unit.group(2).upper() not in ("PF", "FF"):
        raise ValueError(f"{path}: no capacitance unit in PF or FF")
    scale = float(unit.group(1)) * (1000.0 if unit.group(2).upper() == "PF" else 1.0)

    # Resolve the name map, dropping SPEF's escapes
    names = {}
    for key, name in re.findall(r"^(\*\d+)\s+(\S+)\s*$", text, re.MULTILINE):
        names[key] = name.replace("\\", "")
    caps = {}
    for name, total in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.MULTILINE):
        caps[names.get(name, name.replace("\\", ""))] = float(total) * scale
    if not caps:
        raise ValueError(f"{path}: no *D_NET in the file")
    return caps


def register_name(instance):
    """RTL register held by a flop instance of the flow (a_q[0]$_DFF_PN0_ is a_q0), or None."""
    found = re.match(r"^\\?(.+?)\$_DFF\w*$", instance)
    if not found:
        return None
    return re.sub(r"[^A-Za-z0-9_]", "", found.group(1)).lower()


def output_pin(design, kind, pin):
    """True when the cell's Liberty view, read into the design, makes the pin an output."""
    ports = design["modules"].get(kind, {}).get("ports", {})
    return ports.get(pin, {}).get("direction") == "output"


def spice_name(name, index, width):
    """Upper-case SPICE name of one bit of an RTL port or net."""
    base = name.upper()
    return f"{base}{index}" if width > 1 else base


def convert(design, cell_ports, top="iricol_ctrl", subckt="ctrl", wire_caps=None):
    module = design["modules"][top]
    names = {}

    # Name the port bits
    for port, info in module["ports"].items():
        for index, bit in enumerate(info["bits"]):
            if not isinstance(bit, int):
                raise ValueError(f"port {port} bit {index} is tied to a constant")
            names[bit] = spice_name(port, index, len(info["bits"]))
    missing = set(PORTS) - {"VDD", "VSS"} - set(names.values())
    if missing:
        raise ValueError(f"ports missing from the netlist: {sorted(missing)}")

    # Name the internal nets
    for net, info in sorted(module["netnames"].items()):
        if info.get("hide_name"):
            continue
        clean = re.sub(r"[^A-Za-z0-9_]", "_", net)
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, int) and bit not in names:
                names[bit] = f"n_{clean}_{index}" if len(info["bits"]) > 1 else f"n_{clean}"

    def net(bit):
        if not isinstance(bit, int):
            raise ValueError(f"constant {bit!r} left on a cell pin")
        return names.setdefault(bit, f"n{bit}")

    # Write each instance by port name
    lines = [f".subckt {subckt} " + " ".join(PORTS)]
    labels = set()
    for instance, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in cell_ports:
            raise ValueError(f"{instance}: {kind} is not a kit cell")
        nodes = []
        for pin in cell_ports[kind]:
            if pin in ("VDD", "VSS"):
                nodes.append(pin)
                continue
            bits = cell["connections"].get(pin)
            # Leave an open output on a net of its own (the clock tree's dummy loads have one)
            if bits is None and output_pin(design, kind, pin):
                nodes.append("n_open_" + re.sub(r"[^A-Za-z0-9_]", "_", instance) + "_" + pin.lower())
                continue
            if bits is None or len(bits) != 1:
                raise ValueError(f"{instance}: pin {pin} of {kind} is not connected")
            nodes.append(net(bits[0]))
        # Name the instance after its cell and its register or output net
        # Flops keep their register's name, which the standby bench's initial conditions use.
        register = register_name(instance)
        if instance.startswith("u_"):
            label = instance
        elif register:
            label = kind.replace("sg13g2_", "") + "_" + register
        else:
            label = kind.replace("sg13g2_", "") + "_" + nodes[0].lower()
        base, count = label, 1
        while label.lower() in labels:
            count += 1
            label = f"{base}_{count}"
        labels.add(label.lower())
        lines.append(f"X{label} " + " ".join(nodes) + f" {kind}")

    if wire_caps is not None:
        lines += wire_lines(module, names, wire_caps)
    lines.append(f".ends {subckt}")
    return "\n".join(lines) + "\n"


def wire_lines(module, names, wire_caps):
    """One cparasitic to VSS on each net with extracted wire capacitance."""
    found = {}
    matched = set()
    for net, info in sorted(module["netnames"].items()):
        width = len(info["bits"])
        offset = info.get("offset", 0)
        for index, bit in enumerate(info["bits"]):
            key = f"{net}[{index + offset}]" if width > 1 else net
            if key in wire_caps and isinstance(bit, int) and bit in names:
                matched.add(key)
                found.setdefault(bit, wire_caps[key])
    missing = set(wire_caps) - matched
    if missing:
        raise ValueError(f"nets of the SPEF missing from the netlist: {sorted(missing)[:8]}")

    lines = []
    for bit, cap in sorted(found.items(), key=lambda item: names[item[0]]):
        if cap > 0:
            lines.append(f"Xwire_{names[bit].lower()} {names[bit]} VSS cparasitic c={cap:.4g}f")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="Yosys JSON of the controller's netlist")
    parser.add_argument("target", help="SPICE file to write")
    parser.add_argument("--spef", help="wire capacitance of the routed netlist")
    args = parser.parse_args()
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    with open(args.source) as handle:
        design = json.load(handle)

    # Read the wire load of the routed netlist
    wire_caps = None
    if args.spef:
        if not os.path.exists(args.spef):
            sys.exit(f"ctrl_spice: {args.spef} is missing")
        wire_caps = read_spef(args.spef)
        print(f"ctrl_spice: {len(wire_caps)} nets, {sum(wire_caps.values()):.1f} fF of wire in {args.spef}")

    text = convert(design, kit_ports(kit), wire_caps=wire_caps)
    if args.spef:
        origin = ("the stock flow's routed netlist of rtl/iricol_ctrl.sv (scripts/ctrl_flow.py), "
                  "with the wire capacitance of its SPEF; fill cells are left out")
    else:
        origin = "the Yosys netlist of rtl/iricol_ctrl.sv"
    with open(args.target, "w") as handle:
        handle.write("* iricol controller\n")
        handle.write(f"* Generated by scripts/ctrl_spice.py from {origin}; do not edit.\n")
        handle.write(text)
    instances = sum(1 for line in text.splitlines() if line.startswith("X") and not line.startswith("Xwire_"))
    print(f"ctrl_spice: {instances} instances written to {args.target}")


if __name__ == "__main__":
    main()
