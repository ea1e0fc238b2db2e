"""Design variables and their groups."""

from dataclasses import dataclass

import numpy as np

from .graph import CircuitGraph, find_halves, find_ties
from .netlist import MIN_WIDTH_UM, snap_width

LOW_FACTOR = 0.4
HIGH_FACTOR = 2.5


@dataclass
class Variable:
    name: str
    group: str
    devices: tuple
    low_um: float
    high_um: float
    nominal_um: float
    length_um: float
    fingers: int

    def width(self, unit):
        logs = np.log(self.low_um) + unit * (np.log(self.high_um) - np.log(self.low_um))
        return snap_width(float(np.exp(logs)), self.fingers)

    def unit(self, width_um):
        span = np.log(self.high_um) - np.log(self.low_um)
        return float(np.clip((np.log(width_um) - np.log(self.low_um)) / span, 0.0, 1.0))


class DesignSpace:
    """One group per subcircuit file, each tie one width and one length."""

    def __init__(self, subckts):
        self.subckts = {subckt.name: subckt for subckt in subckts}
        devices = [device for subckt in subckts for device in subckt.devices]
        self.graph = CircuitGraph(devices)
        patterns = find_ties(self.graph)
        self.ties = patterns + find_halves(self.graph, patterns)
        self.variables = []

        # Tied pairs first, then the free devices, cell by cell
        tied = {(tie.cell, name) for tie in self.ties for name in tie.devices}
        for subckt in subckts:
            for tie in self.ties:
                if tie.cell == subckt.name:
                    members = [self.graph.devices[tie.cell, name] for name in tie.devices]
                    self._add(subckt.name, members, f"{'/'.join(tie.devices)}")
            for device in subckt.devices:
                if (subckt.name, device.name) not in tied:
                    self._add(subckt.name, [device], device.name)

        self.groups = [subckt.name for subckt in subckts]
        self.group_index = [
            [index for index, variable in enumerate(self.variables) if variable.group == group]
            for group in self.groups
        ]

    def _add(self, group, members, name):
        nominal = max(member.width_um for member in members)
        length = max(member.length_um for member in members)
        fingers = max(member.fingers for member in members)
        low = max(MIN_WIDTH_UM * fingers, nominal * LOW_FACTOR)
        high = max(low * 1.5, nominal * HIGH_FACTOR)
        self.variables.append(Variable(
            f"{group}.{name}", group, tuple(member.name for member in members),
            low, high, nominal, length, fingers))

    @property
    def dimension(self):
        return len(self.variables)

    def nominal_unit(self):
        return np.array([variable.unit(variable.nominal_um) for variable in self.variables])

    def widths(self, unit):
        return [variable.width(value) for variable, value in zip(self.variables, unit)]

    def snap(self, unit):
        """Round a point to the width grid and back, so the model sees what is simulated."""
        return np.array([variable.unit(variable.width(value))
                         for variable, value in zip(self.variables, unit)])

    def sizes(self, unit):
        """Width and length for each device of each cell."""
        per_cell = {name: {} for name in self.subckts}
        for variable, value in zip(self.variables, unit):
            width = variable.width(value)
            for device in variable.devices:
                per_cell[variable.group][device] = (width, variable.length_um)
        return per_cell

    def latin_hypercube(self, count, seed):
        rng = np.random.default_rng(seed)
        points = np.empty((count, self.dimension))
        for column in range(self.dimension):
            points[:, column] = (rng.permutation(count) + rng.random(count)) / count
        return points
