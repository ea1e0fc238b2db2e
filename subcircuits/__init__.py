"""SPICE subcircuit reader"""

import re
from dataclasses import dataclass, field
from pathlib import Path

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}

_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
_VALUE = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)$", re.IGNORECASE)

# An inline comment starts at a ; or $ that follows a blank, as in ngspice
_INLINE_COMMENT = re.compile(r"\s[;$]")


class NetlistError(ValueError):
    pass


def parse_value(text):
    match = _VALUE.match(text.strip())
    if not match:
        raise NetlistError(f"cannot read the value {text!r}")
    return float(match.group(1)) * _SCALE[match.group(2).lower()]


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
    params: dict = field(default_factory=dict)

    @property
    def polarity(self):
        return MODELS[self.model]

    @property
    def terminals(self):
        return {"d": self.drain, "g": self.gate, "s": self.source, "b": self.bulk}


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
    elements: list = field(default_factory=list)

    @property
    def calls(self):
        return {instance.cell for instance in self.instances}


def strip_comment(line):
    match = _INLINE_COMMENT.search(line)
    return (line[:match.start()] if match else line).rstrip()


def logical_lines(lines, continuations=True, where="netlist"):
    """Yield (first line index, words) for every statement, with + lines joined."""
    pending = None
    for number, raw in enumerate(lines):
        text = strip_comment(raw).strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not continuations:
                raise NetlistError(f"{where}:{number + 1}: continuation lines are not read")
            if pending is not None:
                pending[1].extend(text[1:].split())
            continue
        if pending is not None:
            yield pending
        pending = (number, text.split())
    if pending is not None:
        yield pending


def read_text(text, path=None, strict=False, devices=True):
    """Every subcircuit of a netlist, keyed by name in the order written.

    Strict reading refuses continuation lines and nested subcircuits, so that every
    statement stays on the line that a rewrite edits. With devices False, every X line is read as an instance whose cell is its last plain
    word, so that netlists with other device forms (extractions, kit cells) still read.
    """
    lines = text.splitlines()
    where = path or "netlist"
    found = {}
    current = None
    includes = []
    for number, words in logical_lines(lines, not strict, where):
        keyword = words[0].lower()
        if keyword == ".include" and len(words) > 1:
            includes.append(words[1].strip("\"'"))
        elif keyword == ".subckt" and len(words) > 1:
            if current is not None and strict:
                raise NetlistError(f"{where}: nested .subckt at line {number + 1}")
            current = Subckt(words[1], words[2:], Path(path) if path else None, lines, includes=list(includes))
            found[current.name] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            current.elements.append(words)
            if keyword[0] != "x":
                continue
            device = _read_device(words, current.name, number, where) if devices else None
            if device is not None:
                current.devices.append(device)
            else:
                current.instances.append(_read_instance(words, number))
    return found


def read_subckt(path):
    """The first subcircuit of a file, one line a statement, so that its lines can be rewritten."""
    path = Path(path)
    found = read_text(path.read_text(), path, strict=True)
    if not found:
        raise NetlistError(f"{path}: no .subckt found")
    return next(iter(found.values()))


def read_column(slice_path):
    """The slice and the cells its .include lines name, keyed by subcircuit name."""
    top = read_subckt(slice_path)
    library = {}
    for name in top.includes:
        cell = read_subckt(Path(slice_path).parent / name)
        library[cell.name] = cell
    return top, library


def _read_instance(words, number):
    plain = [word for word in words[1:] if "=" not in word]
    return Instance(words[0], plain[:-1], plain[-1] if plain else "", number)


def _read_device(words, cell, number, where):
    model = next((word for word in words[1:] if word.lower() in MODELS), None)
    if model is None:
        return None
    position = words.index(model)
    if position != 5:
        raise NetlistError(f"{where}:{number + 1}: a MOS instance needs d g s b before its model")
    params = {}
    for word in words[position + 1:]:
        if "=" not in word:
            raise NetlistError(f"{where}:{number + 1}: cannot read {word!r}")
        key, value = word.split("=", 1)
        params[key] = value
    lower = {key.lower(): value for key, value in params.items()}
    if "w" not in lower or "l" not in lower:
        raise NetlistError(f"{where}:{number + 1}: {words[0]} lacks w= or l=")
    return Device(
        name=words[0], drain=words[1], gate=words[2], source=words[3], bulk=words[4],
        model=model.lower(),
        width_um=parse_value(lower["w"]) * 1e6,
        length_um=parse_value(lower["l"]) * 1e6,
        fingers=int(parse_value(lower.get("ng", "1"))),
        cell=cell, line=number, params=params,
    )
