"""Shared pieces of the sizer tests."""

from pathlib import Path

import numpy as np

CASES = Path(__file__).parent / "cases" / "sizer"
PROJECT = CASES / "project"
COLUMN = PROJECT / "cells" / "slice4.spice"
LIVE_CELLS = CASES.parents[2] / "cells"
CELLS = ("precharge", "senseamp", "writedrv")
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def case_space(slice_path=COLUMN):
    from sizer.space import DesignSpace
    return DesignSpace.from_slice(slice_path)


def tie_set(ties, names=None):
    """Ties as comparable sets, with device names mapped through names when given."""
    names = names or {}
    return {(tie.cell, tie.kind, frozenset(names.get((tie.cell, device), device) for device in tie.devices))
            for tie in ties}


class Scramble:
    """Renames every net and device, reorders the lines and swaps drain and source.

    swap: 'all', 'none' or a fraction drawn per device from the seed. source_first maps
    a device name to the net that must be written in its source slot.
    """

    def __init__(self, seed, swap="all", source_first=None):
        self.rng = np.random.default_rng(seed)
        self.swap = swap
        self.source_first = source_first or {}
        self.devices = {}

    def _swapped(self, name, drain, source):
        if name in self.source_first:
            return self.source_first[name] == drain
        if self.swap == "all":
            return True
        if self.swap == "none":
            return False
        return bool(self.rng.random() < self.swap)

    def text(self, text, cell=None, rename=True):
        lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
        header = [line for line in lines if line.lower().startswith(".include")]
        start = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt"))
        end = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
        words = lines[start].split()
        name = words[1]
        nets = {}

        # Fresh names for every net, rails and ports too
        def net(old):
            if not rename:
                return old
            if old not in nets:
                nets[old] = f"n{len(nets) + 100 + int(self.rng.integers(0, 1000)) * 1000}"
            return nets[old]

        body = []
        for line in lines[start + 1:end]:
            parts = line.split()
            model = next((word for word in parts if word in MODELS), None)
            if model:
                drain, gate, source, bulk = parts[1:5]
                if self._swapped(parts[0], drain, source):
                    drain, source = source, drain
                device = parts[0]
                if rename:
                    device = f"X{int(self.rng.integers(0, 10 ** 6))}_{len(self.devices)}"
                self.devices[(cell or name, parts[0])] = device
                body.append(" ".join([device, net(drain), net(gate), net(source), net(bulk)] + parts[5:]))
            else:
                plain = [word for word in parts[1:] if "=" not in word]
                values = [word for word in parts[1:] if "=" in word]
                instance = f"X{int(self.rng.integers(0, 10 ** 6))}" if rename else parts[0]
                body.append(" ".join([instance] + [net(word) for word in plain[:-1]] + [plain[-1]] + values))

        order = self.rng.permutation(len(body))
        ports = [net(port) for port in words[2:]]
        return "\n".join(header + [" ".join([".subckt", name] + ports)]
                         + [body[index] for index in order] + [".ends", ""])

    def column(self, source_dir, target_dir, cells=CELLS + ("slice4",)):
        """A scrambled copy of the slice and its cells; the others are copied as they are."""
        target_dir = Path(target_dir)
        target_dir.mkdir(parents=True, exist_ok=True)
        for name in CELLS + ("slice4",):
            text = (Path(source_dir) / f"{name}.spice").read_text()
            if name in cells:
                text = self.text(text, name)
            (target_dir / f"{name}.spice").write_text(text)
        return target_dir / "slice4.spice"


def passing_figures(**changes):
    figures = {
        "t_decide_ps": 200.0, "offset_sigma_ff_mv": 4.0, "offset_sigma_fs_mv": 4.0,
        "restore_mv": 5.0, "equalize_mv": 0.5, "v_bl_over_v": 0.0, "e_column_fj": 60.0,
    }
    figures.update(changes)
    return figures


class UnitSpace:
    """A bare unit-cube space with fixed groups, for the optimiser tests."""

    def __init__(self, group_index):
        self.group_index = group_index
        self.dimension = sum(len(group) for group in group_index)

    def latin_hypercube(self, count, seed):
        rng = np.random.default_rng(seed)
        points = np.empty((count, self.dimension))
        for column in range(self.dimension):
            points[:, column] = (rng.permutation(count) + rng.random(count)) / count
        return points

    def snap(self, unit):
        return np.asarray(unit, dtype=float)

    def values(self, unit):
        return list(unit)


def fake_kit(root):
    """A made-up kit tree with the kit's .spiceinit lines, so decks render without the PDK."""
    ngspice = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    ngspice.mkdir(parents=True)
    (ngspice / ".spiceinit").write_text("osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi'\n")
    return root
