"""Device and net graph with symmetry patterns."""

from dataclasses import dataclass
from itertools import combinations

RAILS = {"vdd", "vss", "0", "gnd", "vpre", "vsa", "vwd"}


class CircuitGraph:
    """Bipartite graph: device nodes on one side, net nodes on the other.

    Each edge carries the terminal (d, g, s or b) that joins a device to a net,
    after MOSTAR, Section II.C.
    """

    def __init__(self, devices):
        self.devices = {device.name: device for device in devices}
        self.nets = {}
        for device in devices:
            for terminal, net in device.terminals().items():
                self.nets.setdefault(net, []).append((device.name, terminal))

    def net_of(self, name, terminal):
        return self.devices[name].terminals()[terminal]

    def on_net(self, net, terminal=None):
        return [name for name, pin in self.nets.get(net, []) if terminal in (None, pin)]

    def degree(self, net):
        return len(self.nets.get(net, []))


@dataclass(frozen=True)
class Tie:
    kind: str
    cell: str
    devices: tuple


def _same_kind(first, second):
    return first.model == second.model and first.cell == second.cell


def is_cross_coupled(first, second):
    return (_same_kind(first, second) and first.drain != second.drain
            and first.gate == second.drain and second.gate == first.drain)


def is_differential(first, second):
    return (_same_kind(first, second) and first.source == second.source
            and first.source.lower() not in RAILS
            and first.gate != second.gate and first.drain != second.drain)


def is_mirror(first, second):
    diode = (first.drain == first.gate) != (second.drain == second.gate)
    return (_same_kind(first, second) and first.gate == second.gate
            and first.source == second.source and diode)


PATTERNS = (
    ("cross-coupled", is_cross_coupled),
    ("differential", is_differential),
    ("mirror", is_mirror),
)


def find_ties(graph):
    """Symmetry ties, MOSTAR Section III.B.3; a device joins one tie at most."""
    taken = set()
    ties = []

    # Search by pattern in a fixed order
    for kind, matches in PATTERNS:
        for first, second in combinations(sorted(graph.devices.values(), key=_order), 2):
            if first.name in taken or second.name in taken:
                continue
            if matches(first, second):
                ties.append(Tie(kind, first.cell, (first.name, second.name)))
                taken.update((first.name, second.name))
    return ties


def _order(device):
    return (device.cell, device.line)
