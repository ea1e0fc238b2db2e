"""Device and net graph with symmetry ties."""

from collections import Counter, defaultdict, deque
from dataclasses import dataclass
from itertools import combinations


@dataclass(frozen=True)
class Channel:
    instance: str
    cell: str
    name: str
    model: str
    ends: tuple
    gate: tuple
    bulk: tuple


@dataclass(frozen=True)
class Tie:
    kind: str
    cell: str
    devices: tuple


class CircuitGraph:
    """Bipartite graph of MOS devices and nets, flattened through the instance lines.

    A net is told apart by its place in the hierarchy, and a name identifies it only
    inside its own subcircuit. The rails are the nets on bulk terminals, and each
    channel is oriented from them.
    """

    def __init__(self, top, library=None):
        self.channels = []
        self._flatten(top, library or {}, "", None)
        self.rails = {channel.bulk for channel in self.channels}
        self.source, self.drain = {}, {}
        self._orient()

    def _flatten(self, subckt, library, path, port_nets):
        def net(name):
            if port_nets is not None and name in port_nets:
                return port_nets[name]
            return (path, name)

        # Devices of this level
        for device in subckt.devices:
            self.channels.append(Channel(
                path, subckt.name, device.name, device.model,
                (net(device.drain), net(device.source)), net(device.gate), net(device.bulk)))

        # Join the cells below by port position (kit cells and wire loads are skipped)
        for instance in subckt.instances:
            cell = library.get(instance.cell)
            if cell is None:
                continue
            if len(cell.ports) != len(instance.nets):
                raise ValueError(f"{instance.name}: {len(instance.nets)} nets for the "
                                 f"{len(cell.ports)} ports of {cell.name}")
            inner = {port: net(name) for port, name in zip(cell.ports, instance.nets)}
            self._flatten(cell, library, f"{path}/{instance.name}", inner)

    def _orient(self):
        # Build same-type channel adjacency
        adjacency = defaultdict(lambda: defaultdict(set))
        for channel in self.channels:
            first, second = channel.ends
            adjacency[channel.model][first].add(second)
            adjacency[channel.model][second].add(first)

        # Orient each channel by the distance of its ends from its own bulk net
        distances = {}
        for index, channel in enumerate(self.channels):
            key = (channel.model, channel.bulk)
            if key not in distances:
                distances[key] = _breadth_first(adjacency[channel.model], channel.bulk)
            distance = distances[key]
            first, second = (distance.get(end, float("inf")) for end in channel.ends)

            # A gate capacitor has both ends on one net, so either end is its source
            if channel.ends[0] == channel.ends[1]:
                self.source[index] = self.drain[index] = channel.ends[0]
                continue
            if first == second:
                continue
            source, drain = channel.ends if first < second else channel.ends[::-1]
            self.source[index], self.drain[index] = source, drain

    def oriented(self):
        return sorted(self.source)

    def terminals(self, index):
        channel = self.channels[index]
        return (self.drain[index], channel.gate, self.source[index], channel.bulk)

    def is_diode(self, index):
        """Gate on its own drain, or on the drain of a cascode that sits on its drain."""
        drain, gate = self.drain[index], self.channels[index].gate
        if gate == drain:
            return True
        model = self.channels[index].model
        return any(self.source.get(other) == drain and self.drain[other] == gate
                   and self.channels[other].model == model
                   for other in self.source if other != index)

    def signature(self, net):
        """Device types and terminal roles on a net, to tell alike nets from unlike ones."""
        if not hasattr(self, "_signatures"):
            self._signatures = self._roles()
        return self._signatures.get(net, ())

    def _roles(self):
        roles = defaultdict(list)
        for index, channel in enumerate(self.channels):
            roles[channel.gate].append((channel.model, "g"))
            roles[channel.bulk].append((channel.model, "b"))
            if index in self.source:
                roles[self.drain[index]].append((channel.model, "d"))
                roles[self.source[index]].append((channel.model, "s"))
            else:
                for end in channel.ends:
                    roles[end].append((channel.model, "c"))
        return {net: tuple(sorted(found)) for net, found in roles.items()}


def _breadth_first(adjacency, start):
    distance = {start: 0}
    queue = deque([start])
    while queue:
        net = queue.popleft()
        for other in adjacency.get(net, ()):
            if other not in distance:
                distance[other] = distance[net] + 1
                queue.append(other)
    return distance


def _unambiguous(groups):
    """The groups none of whose devices is claimed by another group."""
    groups = list(dict.fromkeys(frozenset(group) for group in groups))
    claims = Counter(index for group in groups for index in group)
    return [group for group in groups if all(claims[index] == 1 for index in group)]


def _pairs(graph, taken):
    """Candidate pairs: oriented, untaken, same instance and device type."""
    by_kind = defaultdict(list)
    for index in graph.oriented():
        if index not in taken:
            channel = graph.channels[index]
            by_kind[channel.instance, channel.model].append(index)
    for members in by_kind.values():
        yield from combinations(members, 2)


def _cross_coupled(graph, taken):
    found = []
    for first, second in _pairs(graph, taken):
        one, two = graph.terminals(first), graph.terminals(second)
        if one[0] != two[0] and one[1] == two[0] and two[1] == one[0]:
            found.append((first, second))
    return _unambiguous(found)


def _differential(graph, taken):
    found = []
    for first, second in _pairs(graph, taken):
        one, two = graph.terminals(first), graph.terminals(second)
        if (one[2] == two[2] and one[2] not in graph.rails
                and one[1] != two[1] and one[0] != two[0]):
            found.append((first, second))
    return _unambiguous(found)


def _mirrors(graph, taken):
    """Every device on a common gate and source with at least one diode among them."""
    banks = defaultdict(list)
    for index in graph.oriented():
        if index not in taken:
            channel = graph.channels[index]
            banks[channel.instance, channel.model, channel.gate, graph.source[index]].append(index)
    found = [members for members in banks.values()
             if len(members) > 1 and any(graph.is_diode(index) for index in members)]
    return _unambiguous(found)


def _cascodes(graph, taken, mirrors):
    """Devices stacked one on each drain of a mirror, on a common gate."""
    found = []
    for mirror in mirrors:
        stacked = []
        for member in mirror:
            channel = graph.channels[member]
            above = [index for index in graph.oriented() if index not in taken
                     and graph.source[index] == graph.drain[member]
                     and graph.channels[index].model == channel.model
                     and graph.channels[index].instance == channel.instance]
            if len(above) != 1:
                break
            stacked.append(above[0])
        else:
            if len({graph.channels[index].gate for index in stacked}) == 1:
                found.append(stacked)
    return _unambiguous([group for group in found if len(set(group)) == len(group)])


def _seed_map(graph, pairs):
    """Net pairs given by the differential and cross-coupled ties, drain with drain and gate with gate."""
    proposed = []
    for first, second in pairs:
        one, two = graph.terminals(first), graph.terminals(second)
        proposed += [(one[0], two[0]), (one[1], two[1])]
    return _consistent(proposed, {}, graph.rails)


def _consistent(proposed, mapping, rails):
    """The map with every proposed net pair added that conflicts with nothing."""
    partners = defaultdict(set)
    for one, two in proposed:
        if one != two:
            partners[one].add(two)
            partners[two].add(one)
    mapping = dict(mapping)
    for net, others in partners.items():
        if len(others) != 1 or net in rails or net in mapping:
            continue
        other = next(iter(others))
        if len(partners[other]) == 1 and other not in rails and other not in mapping:
            mapping[net], mapping[other] = other, net
    return mapping


def _image_match(graph, mapping, first, second):
    """New net pairs if second is the mirror image of first, or None.

    Each terminal's net must map onto the other's, a net outside the map onto
    itself. A pair of nets that are both outside the map can join it, provided the
    devices already have a terminal on a mapped pair of different nets.
    """
    anchored = False
    new = []
    for one, two in zip(graph.terminals(first), graph.terminals(second)):
        if one in mapping or two in mapping:
            if mapping.get(one, one) != two:
                return None
            anchored = anchored or one != two
        elif one != two:
            if one in graph.rails or two in graph.rails:
                return None
            new.append((one, two))
    return new if anchored else None


def _halves(graph, taken, mapping):
    """Mirror-image devices of a differential circuit, grown from the pattern ties' nets.

    Every round takes the matches that no other match contests. Matches whose new nets
    look alike go first, so a stack node is not paired with an output while the
    stack's true image is still open.
    """
    taken = set(taken)
    found = []
    while True:
        candidates = []
        for first, second in _pairs(graph, taken):
            new = _image_match(graph, mapping, first, second)
            if new is not None:
                alike = all(graph.signature(one) == graph.signature(two) for one, two in new)
                candidates.append(((first, second), new, alike))

        accepted = []
        for strong in (True, False):
            pool = [candidate for candidate in candidates if candidate[2] or not strong]
            accepted = _uncontested(pool, mapping, graph.rails)
            if accepted:
                break
        if not accepted:
            return found

        # Extend the map and take the devices
        for pair, new, _ in accepted:
            mapping = _consistent(new, mapping, graph.rails)
            taken.update(pair)
            found.append(pair)


def _uncontested(pool, mapping, rails):
    claims = Counter(index for pair, _, _ in pool for index in pair)
    partners = defaultdict(set)
    for _, new, _ in pool:
        for one, two in new:
            partners[one].add(two)
            partners[two].add(one)
    return [(pair, new, alike) for pair, new, alike in pool
            if all(claims[index] == 1 for index in pair)
            and all(len(partners[one]) == 1 and len(partners[two]) == 1 for one, two in new)]


def _fingers(graph):
    """Parallel channels (same instance, type, gate, ends and bulk), keyed by the first of each."""
    banks = defaultdict(list)
    for index, channel in enumerate(graph.channels):
        key = (channel.instance, channel.model, channel.gate, frozenset(channel.ends), channel.bulk)
        banks[key].append(index)
    return {members[0]: members for members in banks.values()}


def find_instance_ties(graph):
    """Ties found on the flat graph, each a kind and a set of channel indices.

    The fingers of one device are drawn as parallel instances, so the patterns are
    sought on the first finger of each and every tie then takes all of its fingers.
    """
    fingers = _fingers(graph)
    ties = _pattern_ties(graph, {index for members in fingers.values() for index in members[1:]})
    grown = [(kind, frozenset(finger for index in group for finger in fingers[index]))
             for kind, group in ties]
    tied = {index for _, group in ties for index in group}
    grown += [("parallel", frozenset(members)) for first, members in fingers.items()
              if len(members) > 1 and first not in tied]
    return grown


def _pattern_ties(graph, hidden):
    taken = set(hidden)
    ties = []

    # Patterns, in a fixed order of precedence
    for kind, finder in (("cross-coupled", _cross_coupled), ("differential", _differential)):
        for group in finder(graph, taken):
            ties.append((kind, group))
            taken.update(group)
    mirrors = _mirrors(graph, taken)
    for group in mirrors:
        ties.append(("mirror", group))
        taken.update(group)
    ordered = [sorted(group, key=lambda index: not graph.is_diode(index)) for group in mirrors]
    for group in _cascodes(graph, taken, ordered):
        ties.append(("cascode", group))
        taken.update(group)

    # Mirror-image halves
    seeds = [tuple(group) for kind, group in ties if kind in ("cross-coupled", "differential")]
    for pair in _halves(graph, taken, _seed_map(graph, seeds)):
        ties.append(("mirror-image", frozenset(pair)))
    return ties


def find_ties(graph):
    """Ties by cell: those found alike in every instance of the cell."""
    per_instance = defaultdict(set)
    cells = {}
    for channel in graph.channels:
        cells[channel.instance] = channel.cell
        per_instance.setdefault(channel.instance, set())
    for kind, group in find_instance_ties(graph):
        instance = graph.channels[next(iter(group))].instance
        names = tuple(sorted(graph.channels[index].name for index in group))
        per_instance[instance].add(Tie(kind, cells[instance], names))

    by_cell = {}
    for instance, ties in per_instance.items():
        cell = cells[instance]
        by_cell[cell] = ties if cell not in by_cell else by_cell[cell] & ties
    return sorted((tie for ties in by_cell.values() for tie in ties),
                  key=lambda tie: (tie.cell, KINDS.index(tie.kind), tie.devices))


KINDS = ("cross-coupled", "differential", "mirror", "cascode", "mirror-image", "parallel")
