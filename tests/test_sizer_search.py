"""Sense amplifier search by level."""

import pytest

from sizer.space import SEARCH, SENSEAMP_LEVELS, SIZED_CELLS, DesignSpace
from test_sizer_common import LIVE_CELLS

# Level and length flag of every listed device
LISTED = {name: (level, length) for level, devices in SENSEAMP_LEVELS.items()
          for name, length in devices.items()}


def _space(search=SEARCH):
    return DesignSpace.from_slice(LIVE_CELLS / "slice4.spice", search=search)


def test_groups_are_levels():
    print("checking: with the level tables the groups are the senseamp's levels, one cell a group without them")
    space = _space()
    print("  groups", space.groups)
    assert sorted(space.groups) == sorted(SENSEAMP_LEVELS)
    for variable in space.variables:
        assert variable.cell == "senseamp"
        assert {LISTED[name][0] for name in variable.devices} == {variable.group}, variable.name
    assert _space(None).groups == list(SIZED_CELLS)


def test_held_devices_keep_drawn_sizes():
    print("checking: unlisted senseamp devices and every precharge and write-driver device keep their drawn size")
    space = _space()
    drawn = {cell: {device.name: (device.width_um, device.length_um) for device in subckt.devices}
             for cell, subckt in space.subckts.items()}
    held = [(cell, name) for cell, devices in drawn.items() for name in devices
            if cell != "senseamp" or name not in LISTED]
    assert {("senseamp", "XQN"), ("senseamp", "XKN"), ("precharge", "XPEQ"), ("writedrv", "XENBL")} <= set(held)

    # Compare every candidate with the drawn sizes
    moved = set()
    for unit in space.latin_hypercube(8, seed=6):
        sizes = space.sizes(space.snap(unit))
        for cell, name in held:
            assert sizes[cell][name] == drawn[cell][name], (cell, name)
        moved.update(name for name, size in sizes["senseamp"].items() if size != drawn["senseamp"][name])
    print(f"  {len(held)} devices held, {len(moved)} moved")
    assert moved == set(LISTED)


def test_length_searched_where_flagged():
    print("checking: only flagged devices get a length variable, and the others keep their drawn length")
    space = _space()
    searched = {name for variable in space.variables if variable.kind == "l" for name in variable.devices}
    assert searched == {name for name, (_, length) in LISTED.items() if length}

    # Check the unflagged lengths in every candidate
    drawn = {device.name: device.length_um for device in space.subckts["senseamp"].devices}
    for unit in space.latin_hypercube(6, seed=8):
        sizes = space.sizes(space.snap(unit))["senseamp"]
        for name in LISTED.keys() - searched:
            assert sizes[name][1] == drawn[name], name


@pytest.mark.parametrize("split", ["half left out", "halves at two levels"])
def test_partly_listed_tie_raises(split):
    print(f"checking: an input pair listed only in part ({split}) is refused")
    levels = {level: dict(devices) for level, devices in SENSEAMP_LEVELS.items()}
    removed = {name: levels["input"].pop(name) for name in ("XINBLB1", "XINBLB2")}
    if split == "halves at two levels":
        levels["latch"].update(removed)
    with pytest.raises(ValueError, match="tied but only"):
        _space({"senseamp": levels})
