"""SPICE subcircuit reader and writer."""

import re
from dataclasses import dataclass, field
from pathlib import Path

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
GRID_UM = 0.01
MIN_WIDTH_UM = 0.15
MIN_LENGTH_UM = 0.13

_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
_VALUE = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def parse_value(text):
    match = _VALUE.match(text.strip())
    if not match:
        raise NetlistError(f"cannot read the value {text!r}")
    return float(match.group(1)) * _SCALE[match.group(2).lower()]


def format_um(size_um):
    return f"{size_um:.2f}u"


def snap_width(width_um, fingers=1):
    # Snap the finger width, not the total, so every finger stays on the layout grid.
    finger = max(MIN_WIDTH_UM, width_um / fingers)
    finger = round(finger / GRID_UM) * GRID_UM
    return round(finger * fingers, 6)


def snap_length(length_um):
    return round(max(MIN_LENGTH_UM, round(length_um / GRID_UM) * GRID_UM), 6)


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width_um: float
    length_um: float
    fingers: int
    cell: str
    line: int

    @property
    def polarity(self):
        return MODELS[self.model]


@dataclass
class Instance:
    name: str
    nets: list
    cell: str
    line: int


@dataclass
class Subckt:
    name: str
    ports: list
    path: Path
    lines: list
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    includes: list = field(default_factory=list)


def _strip_comment(line):
    for marker in (";", "$"):
        position = line.find(marker)
        if position >= 0:
            line = line[:position]
    return line.rstrip()


def read_subckt(path):
    path = Path(path)
    lines = path.read_text().splitlines()
    subckt = None
    includes = []

    for number, raw in enumerate(lines):
        text = _strip_comment(raw).strip()
        if not text or text.startswith("*"):
            continue
        words = text.split()
        keyword = words[0].lower()
        if keyword == "+":
            raise NetlistError(f"{path}:{number + 1}: continuation lines are not read")
        if keyword == ".include":
            includes.append(words[1].strip("\"'"))
        elif keyword == ".subckt":
            if subckt is not None:
                raise NetlistError(f"{path}: nested or second .subckt at line {number + 1}")
            subckt = Subckt(words[1], words[2:], path, lines, includes=includes)
        elif keyword == ".ends":
            break
        elif words[0][0] in "xX" and subckt is not None:
            device = _read_device(words, subckt.name, number, path)
            if device is not None:
                subckt.devices.append(device)
            else:
                subckt.instances.append(_read_instance(words, number))

    if subckt is None:
        raise NetlistError(f"{path}: no .subckt found")
    return subckt


def _read_instance(words, number):
    plain = [word for word in words[1:] if "=" not in word]
    return Instance(words[0], plain[:-1], plain[-1], number)


def _read_device(words, cell, number, path):
    model = next((word for word in words[1:] if word.lower() in MODELS), None)
    if model is None:
        return None
    position = words.index(model)
    if position != 5:
        raise NetlistError(f"{path}:{number + 1}: a MOS instance needs d g s b before its model")
    params = {}
    for word in words[position + 1:]:
        if "=" not in word:
            raise NetlistError(f"{path}:{number + 1}: cannot read {word!r}")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    if "w" not in params or "l" not in params:
        raise NetlistError(f"{path}:{number + 1}: {words[0]} lacks w= or l=")
    return Device(
        name=words[0], drain=words[1], gate=words[2], source=words[3], bulk=words[4],
        model=model.lower(),
        width_um=parse_value(params["w"]) * 1e6,
        length_um=parse_value(params["l"]) * 1e6,
        fingers=int(parse_value(params.get("ng", "1"))),
        cell=cell, line=number,
    )


def read_column(slice_path):
    """The slice and the cells its .include lines name, keyed by subcircuit name."""
    top = read_subckt(slice_path)
    library = {}
    for name in top.includes:
        cell = read_subckt(Path(slice_path).parent / name)
        library[cell.name] = cell
    return top, library


def rewrite(subckt, sizes):
    """Return the file text with new w and l for the devices named in sizes."""
    lines = list(subckt.lines)
    by_name = {device.name: device for device in subckt.devices}
    for name, (width_um, length_um) in sizes.items():
        device = by_name[name]
        raw = lines[device.line]
        body = _strip_comment(raw)
        comment = raw[len(body):]
        body = re.sub(r"(\bw=)\S+", lambda m: m.group(1) + format_um(width_um), body, count=1, flags=re.I)
        body = re.sub(r"(\bl=)\S+", lambda m: m.group(1) + format_um(length_um), body, count=1, flags=re.I)
        lines[device.line] = body + comment
    return "\n".join(lines) + "\n"
