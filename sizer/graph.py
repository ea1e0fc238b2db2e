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
        # Devices are keyed by cell and name, and nets by name: the cells share their
        # port names (BL, BLB) as slice4 joins them, and internal nets are kept apart
        # by the cell prefix that net_key adds.
        self.devices = {(device.cell, device.name): device for device in devices}
        self.nets = {}
        for device in devices:
            for terminal, net in device.terminals().items():
                self.nets.setdefault(net_key(device, net), []).append((device.name, terminal))

    def net_of(self, cell, name, terminal):
        return net_key(self.devices[cell, name], self.devices[cell, name].terminals()[terminal])

    def on_net(self, net, terminal=None):
        return [name for name, pin in self.nets.get(net, []) if terminal in (None, pin)]

    def degree(self, net):
        return len(self.nets.get(net, []))


PORT_NETS = {"bl", "blb"}


def net_key(device, net):
    """Shared column nets and rails by name, every other net inside its own cell."""
    if net.lower() in RAILS or net.lower() in PORT_NETS:
        return net.lower()
    return f"{device.cell}:{net}"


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
            if (first.cell, first.name) in taken or (second.cell, second.name) in taken:
                continue
            if matches(first, second):
                ties.append(Tie(kind, first.cell, (first.name, second.name)))
                taken.update({(first.cell, first.name), (second.cell, second.name)})
    return ties


def _order(device):
    return (device.cell, device.line)


TERMINALS = ("d", "g", "s", "b")


def _seed_map(graph, ties):
    """Net pairs given by the differential and cross-coupled ties (drain with drain, gate with gate)."""
    mapping = {}
    for tie in ties:
        if tie.kind not in ("differential", "cross-coupled"):
            continue
        first, second = (graph.devices[tie.cell, name] for name in tie.devices)
        for terminal in ("d", "g"):
            _pair(mapping, net_key(first, first.terminals()[terminal]),
                  net_key(second, second.terminals()[terminal]))
    return mapping


def _pair(mapping, first, second):
    if first == second or first in mapping or second in mapping:
        return False
    mapping[first] = second
    mapping[second] = first
    return True


def _mirror_match(mapping, first, second):
    """New net pairs if second is the mirror image of first, or None.

    Each terminal's net must map onto the other's, a net outside the map onto
    itself; a pair of nets that are both outside the map joins it, provided the
    pair already has a terminal anchored on a mapped pair of different nets.
    """
    anchored = False
    new = []
    for terminal in TERMINALS:
        one = net_key(first, first.terminals()[terminal])
        two = net_key(second, second.terminals()[terminal])
        if one in mapping or two in mapping:
            if mapping.get(one, one) != two:
                return None
            anchored = anchored or one != two
        elif one != two:
            new.append((one, two))
    return new if anchored else None


def find_halves(graph, ties):
    """Mirror-image devices of a differential circuit, tied to one width and length.

    Starting from the net pairs of the pattern ties, a device and its mirror image
    (each terminal on the mirrored net) are tied, and the nets that only they pair
    (a reset drain, a buffer output, a stack node) extend the map until nothing changes.
    """
    mapping = _seed_map(graph, ties)
    taken = {(tie.cell, name) for tie in ties for name in tie.devices}
    halves = []
    changed = True
    while changed:
        changed = False
        for first, second in combinations(sorted(graph.devices.values(), key=_order), 2):
            if (first.cell, first.name) in taken or (second.cell, second.name) in taken:
                continue
            if not _same_kind(first, second):
                continue
            new = _mirror_match(mapping, first, second)
            if new is None:
                continue
            if any(one in mapping or two in mapping for one, two in new):
                continue
            for one, two in new:
                _pair(mapping, one, two)
            halves.append(Tie("mirror-image", first.cell, (first.name, second.name)))
            taken.update({(first.cell, first.name), (second.cell, second.name)})
            changed = True
    return halves
