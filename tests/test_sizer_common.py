"""Shared pieces of the sizer tests."""

from pathlib import Path

import numpy as np

CASES = Path(__file__).parent / "cases" / "sizer"
CELLS = ("precharge", "senseamp", "writedrv")


def case_space():
    from sizer.netlist import read_subckt
    from sizer.space import DesignSpace
    return DesignSpace([read_subckt(CASES / f"{name}.spice") for name in CELLS])


def passing_figures(**changes):
    figures = {
        "t_decide_ps": 200.0, "offset_sigma_ss_mv": 4.0, "offset_sigma_ff_mv": 4.0,
        "restore_mv": 5.0, "equalize_mv": 0.5, "t_flip_ps": 300.0, "e_read_fj": 60.0,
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

    def widths(self, unit):
        return list(unit)


def fake_kit(root):
    """A made-up kit tree with the kit's .spiceinit lines, so decks render without the PDK."""
    ngspice = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    ngspice.mkdir(parents=True)
    (ngspice / ".spiceinit").write_text("osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi'\n")
    return root
