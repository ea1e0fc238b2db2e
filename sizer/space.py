"""Design variables and their groups."""

from dataclasses import dataclass

import numpy as np

from subcircuits import read_column

from .graph import CircuitGraph, find_ties
from .netlist import MIN_LENGTH_UM, MIN_WIDTH_UM, snap_length, snap_width

LOW_FACTOR = 0.4
HIGH_FACTOR = 2.5
LENGTH_LOW_FACTOR = 0.5
LENGTH_HIGH_FACTOR = 2.0
SIZED_CELLS = ("precharge", "senseamp", "writedrv")

# Searched devices of the sense amplifier, each with its level (one kernel of the additive
# model) and whether its length is searched too. A tie is searched when its devices are
# listed. The precharge and write driver meet their budgets and are held.
SENSEAMP_LEVELS = {
    "input": {"XTAIL1": False, "XTAIL2": False, "XINBL1": True, "XINBL2": True,
              "XINBLB1": True, "XINBLB2": True, "XCMBL": True, "XCMBLB": True},
    "latch": {"XLNBL1": True, "XLNBL2": True, "XLNBLB1": True, "XLNBLB2": True,
              "XLPBL1": True, "XLPBL2": True, "XLPBLB1": True, "XLPBLB2": True,
              "XRSOBL": True, "XRSOBLB": True, "XEQM": False},
    "output": {"XOBLP": False, "XOBLBP": False, "XRSTN": False, "XSETN": False,
               "XRSTP": False, "XSETP": False},
}
SEARCH = {"senseamp": SENSEAMP_LEVELS}


@dataclass
class Variable:
    name: str
    group: str
    kind: str
    devices: tuple
    ratios: tuple
    fingers: tuple
    low_um: float
    high_um: float
    nominal_um: float
    cell: str = ""

    def __post_init__(self):
        self.cell = self.cell or self.group

    def value(self, unit):
        """Width of the reference device, or the shared length, searched on a log scale."""
        logs = np.log(self.low_um) + unit * (np.log(self.high_um) - np.log(self.low_um))
        if self.kind == "l":
            return snap_length(float(np.exp(logs)))
        return snap_width(float(np.exp(logs)), self.fingers[self.ratios.index(1.0)])

    def unit(self, size_um):
        span = np.log(self.high_um) - np.log(self.low_um)
        return float(np.clip((np.log(size_um) - np.log(self.low_um)) / span, 0.0, 1.0))

    def device_widths(self, unit):
        reference = self.value(unit)
        return {device: snap_width(reference * ratio, fingers)
                for device, ratio, fingers in zip(self.devices, self.ratios, self.fingers)}


class DesignSpace:
    """One group (one kernel of the additive model) per cell, or per level where a cell's
    searched devices are listed by level; each tie one width, and one length where searched."""

    def __init__(self, top, library, cells=SIZED_CELLS, search=None):
        self.top = top
        known = {top.name: top, **library}
        self.subckts = {name: known[name] for name in cells}
        self.graph = CircuitGraph(top, library)
        self.ties = [tie for tie in find_ties(self.graph) if tie.cell in self.subckts]
        self.variables = []
        self.search = search

        # Tied devices first, then the free ones, cell by cell
        for cell, subckt in self.subckts.items():
            devices = {device.name: device for device in subckt.devices}
            tied = set()
            for tie in self.ties:
                if tie.cell == cell:
                    level, lengths = self._level(cell, tie.devices)
                    if level is not None:
                        self._add_tie(level, cell, tie, [devices[name] for name in tie.devices], lengths)
                    tied.update(tie.devices)
            for device in subckt.devices:
                if device.name not in tied:
                    level, _ = self._level(cell, [device.name])
                    if level is not None:
                        self._add_width(level, cell, device.name, [device], keep_ratio=False)

        self.groups = list(dict.fromkeys(variable.group for variable in self.variables))
        self.group_index = [
            [index for index, variable in enumerate(self.variables) if variable.group == group]
            for group in self.groups
        ]

    @classmethod
    def from_slice(cls, slice_path, cells=SIZED_CELLS, search=None):
        top, library = read_column(slice_path)
        return cls(top, library, cells, search)

    def _level(self, cell, names):
        """The level of a group of devices and whether its length is searched, or None when held."""
        if self.search is None:
            return cell, True
        if cell not in self.search:
            return (None, False) if self.search else (cell, True)
        for level, devices in self.search[cell].items():
            listed = [name for name in names if name in devices]
            if listed:
                if len(listed) != len(names):
                    raise ValueError(f"{cell}: {', '.join(names)} are tied but only {', '.join(listed)} "
                                     f"are listed at level {level}")
                return level, any(devices[name] for name in names)
        return None, False

    def _add_tie(self, level, cell, tie, members, lengths=True):
        # Keep a mirror's width ratio, give every other tie one width
        label = "/".join(tie.devices)
        self._add_width(level, cell, label, members, keep_ratio=tie.kind in ("mirror", "cascode"))
        if not lengths:
            return
        nominal = max(member.length_um for member in members)
        low = max(MIN_LENGTH_UM, nominal * LENGTH_LOW_FACTOR)
        high = max(low + 0.1, nominal * LENGTH_HIGH_FACTOR)
        self.variables.append(Variable(
            f"{cell}.{label}.l", level, "l", tuple(member.name for member in members),
            (1.0,) * len(members), (1,) * len(members), low, high, nominal, cell))

    def _add_width(self, level, cell, label, members, keep_ratio):
        # The narrowest device carries the variable, so a whole-number ratio stays exact on the grid
        nominal = (min if keep_ratio else max)(member.width_um for member in members)
        ratios = tuple(member.width_um / nominal if keep_ratio else 1.0 for member in members)
        fingers = tuple(member.fingers for member in members)
        floor = max(MIN_WIDTH_UM * count / ratio for count, ratio in zip(fingers, ratios))
        low = max(floor, nominal * LOW_FACTOR)
        high = max(low * 1.5, nominal * HIGH_FACTOR)
        self.variables.append(Variable(
            f"{cell}.{label}.w", level, "w", tuple(member.name for member in members),
            ratios, fingers, low, high, nominal, cell))

    @property
    def dimension(self):
        return len(self.variables)

    def nominal_unit(self):
        return np.array([variable.unit(variable.nominal_um) for variable in self.variables])

    def values(self, unit):
        return [variable.value(value) for variable, value in zip(self.variables, unit)]

    def snap(self, unit):
        """Round a point to the layout grid and back, so the model sees what is simulated."""
        return np.array([variable.unit(variable.value(value))
                         for variable, value in zip(self.variables, unit)])

    def sizes(self, unit):
        """Width and length of every device of every sized cell; a held device keeps its own."""
        widths = {name: {} for name in self.subckts}
        lengths = {name: {} for name in self.subckts}
        for variable, value in zip(self.variables, unit):
            if variable.kind == "l":
                lengths[variable.cell].update(dict.fromkeys(variable.devices, variable.value(value)))
            else:
                widths[variable.cell].update(variable.device_widths(value))
        return {cell: {device.name: (widths[cell].get(device.name, device.width_um),
                                     lengths[cell].get(device.name, device.length_um))
                       for device in subckt.devices}
                for cell, subckt in self.subckts.items()}

    def latin_hypercube(self, count, seed):
        rng = np.random.default_rng(seed)
        points = np.empty((count, self.dimension))
        for column in range(self.dimension):
            points[:, column] = (rng.permutation(count) + rng.random(count)) / count
        return points
