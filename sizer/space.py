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
    """One group (one kernel of the additive model) per cell; each tie one width and one length."""

    def __init__(self, top, library, cells=SIZED_CELLS):
        self.top = top
        known = {top.name: top, **library}
        self.subckts = {name: known[name] for name in cells}
        self.graph = CircuitGraph(top, library)
        self.ties = [tie for tie in find_ties(self.graph) if tie.cell in self.subckts]
        self.variables = []

        # Tied devices first, then the free ones, cell by cell
        for cell, subckt in self.subckts.items():
            devices = {device.name: device for device in subckt.devices}
            tied = set()
            for tie in self.ties:
                if tie.cell == cell:
                    self._add_tie(cell, tie, [devices[name] for name in tie.devices])
                    tied.update(tie.devices)
            for device in subckt.devices:
                if device.name not in tied:
                    self._add_width(cell, device.name, [device], keep_ratio=False)

        self.groups = list(self.subckts)
        self.group_index = [
            [index for index, variable in enumerate(self.variables) if variable.group == group]
            for group in self.groups
        ]

    @classmethod
    def from_slice(cls, slice_path, cells=SIZED_CELLS):
        top, library = read_column(slice_path)
        return cls(top, library, cells)

    def _add_tie(self, cell, tie, members):
        # Keep a mirror's width ratio, give every other tie one width
        label = "/".join(tie.devices)
        self._add_width(cell, label, members, keep_ratio=tie.kind in ("mirror", "cascode"))
        nominal = max(member.length_um for member in members)
        low = max(MIN_LENGTH_UM, nominal * LENGTH_LOW_FACTOR)
        high = max(low + 0.1, nominal * LENGTH_HIGH_FACTOR)
        self.variables.append(Variable(
            f"{cell}.{label}.l", cell, "l", tuple(member.name for member in members),
            (1.0,) * len(members), (1,) * len(members), low, high, nominal))

    def _add_width(self, cell, label, members, keep_ratio):
        # The narrowest device carries the variable, so a whole-number ratio stays exact on the grid
        nominal = (min if keep_ratio else max)(member.width_um for member in members)
        ratios = tuple(member.width_um / nominal if keep_ratio else 1.0 for member in members)
        fingers = tuple(member.fingers for member in members)
        floor = max(MIN_WIDTH_UM * count / ratio for count, ratio in zip(fingers, ratios))
        low = max(floor, nominal * LOW_FACTOR)
        high = max(low * 1.5, nominal * HIGH_FACTOR)
        self.variables.append(Variable(
            f"{cell}.{label}.w", cell, "w", tuple(member.name for member in members),
            ratios, fingers, low, high, nominal))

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
        """Width and length of every device of every sized cell."""
        widths = {name: {} for name in self.subckts}
        lengths = {name: {} for name in self.subckts}
        for variable, value in zip(self.variables, unit):
            if variable.kind == "l":
                lengths[variable.group].update(dict.fromkeys(variable.devices, variable.value(value)))
            else:
                widths[variable.group].update(variable.device_widths(value))
        return {cell: {device.name: (widths[cell][device.name],
                                     lengths[cell].get(device.name, device.length_um))
                       for device in subckt.devices}
                for cell, subckt in self.subckts.items()}

    def latin_hypercube(self, count, seed):
        rng = np.random.default_rng(seed)
        points = np.empty((count, self.dimension))
        for column in range(self.dimension):
            points[:, column] = (rng.permutation(count) + rng.random(count)) / count
        return points
