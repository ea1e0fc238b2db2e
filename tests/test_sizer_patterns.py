"""Pattern finder and symmetry ties."""

import shutil

import numpy as np
import pytest

from sizer.evaluate import write_cells
from sizer.graph import CircuitGraph, find_ties
from subcircuits import read_column, read_subckt
from sizer.space import DesignSpace
from test_sizer_common import CASES, CELLS, COLUMN, PROJECT, Scramble, case_space, tie_set

LIVE_SLICE = CASES.parents[2] / "cells" / "slice4.spice"

COLUMN_TIES = {
    ("precharge", "mirror-image", ("XPBL", "XPBLB")),
    ("senseamp", "differential", ("XINBL", "XINBLB")),
    ("senseamp", "cross-coupled", ("XLNBL", "XLNBLB")),
    ("senseamp", "cross-coupled", ("XLPBL", "XLPBLB")),
    ("senseamp", "cross-coupled", ("XSRBP2", "XSRP2")),
    ("senseamp", "mirror-image", ("XRSOBL", "XRSOBLB")),
    ("senseamp", "mirror-image", ("XRSMBL", "XRSMBLB")),
    ("senseamp", "mirror-image", ("XB1BN", "XB1N")),
    ("senseamp", "mirror-image", ("XB1BP", "XB1P")),
    ("senseamp", "mirror-image", ("XB2BN", "XB2N")),
    ("senseamp", "mirror-image", ("XB2BP", "XB2P")),
    ("senseamp", "mirror-image", ("XSRBN1", "XSRN1")),
    ("senseamp", "mirror-image", ("XSRBN2", "XSRN2")),
    ("senseamp", "mirror-image", ("XSRBP1", "XSRP1")),
    ("writedrv", "cross-coupled", ("XKPBL", "XKPBLB")),
    ("writedrv", "mirror-image", ("XENBL", "XENBLB")),
    ("writedrv", "mirror-image", ("XDABL", "XDABLB")),
}

# Series stacks and the net each pair shares
STACKS = (
    ("senseamp", "XTAIL", "XINBL", "TAIL"),
    ("senseamp", "XINBL", "XLNBL", "MID_BL"),
    ("senseamp", "XINBLB", "XLNBLB", "MID_BLB"),
    ("writedrv", "XENBL", "XDABL", "FOOT_BL"),
    ("writedrv", "XENBLB", "XDABLB", "FOOT_BLB"),
    ("senseamp", "XSRN1", "XSRN2", "SRSTACK"),
    ("senseamp", "XSRBN1", "XSRBN2", "SRBSTACK"),
)


def _column_ties(slice_path=COLUMN):
    top, library = read_column(slice_path)
    return find_ties(CircuitGraph(top, library))


def _live_copy(tmp_path):
    source = tmp_path / "live"
    source.mkdir()
    for name in CELLS + ("slice4",):
        shutil.copy(LIVE_SLICE.parent / f"{name}.spice", source)
    return source


def _as_expected(ties):
    return {(tie.cell, tie.kind, tie.devices) for tie in ties}


def test_column_ties():
    print("checking: the column's ties are found through slice4, precharge pair included")
    found = _as_expected(_column_ties())
    for tie in sorted(found):
        print("  found", tie)
    assert found == COLUMN_TIES


def test_device_in_one_tie_only():
    print("checking: no device belongs to two ties")
    names = [(tie.cell, name) for tie in _column_ties() for name in tie.devices]
    assert len(names) == len(set(names))


# Renamed, reordered and drain-source-swapped copies
@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("swap", ["all", 0.5])
def test_scrambled_cell_in_column(tmp_path, cell, swap):
    print(f"checking: a scrambled {cell} (swap {swap}) gives the same ties in the column")
    scramble = Scramble(seed=7, swap=swap)
    slice_path = scramble.column(COLUMN.parent, tmp_path, cells=(cell,))
    found = tie_set(_column_ties(slice_path))
    expected = tie_set(_column_ties(), scramble.devices)
    print(f"  {len(found)} ties, {len(expected)} expected")
    assert found == expected


@pytest.mark.parametrize("cell", CELLS)
def test_scrambled_cell_alone(tmp_path, cell):
    print(f"checking: {cell} on its own gives the same ties after scrambling")
    original = read_subckt(COLUMN.parent / f"{cell}.spice")
    scramble = Scramble(seed=3, swap=0.5)
    path = tmp_path / f"{cell}.spice"
    path.write_text(scramble.text(original.path.read_text(), cell))
    found = tie_set(find_ties(CircuitGraph(read_subckt(path))))
    expected = tie_set(find_ties(CircuitGraph(original)), scramble.devices)
    print(f"  {len(found)} ties")
    assert found == expected


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_scrambled_column(tmp_path, seed):
    print(f"checking: slice4 and its three cells scrambled together (seed {seed}) give the same ties")
    scramble = Scramble(seed=seed, swap=0.5)
    slice_path = scramble.column(COLUMN.parent, tmp_path)
    found = tie_set(_column_ties(slice_path))
    assert found == tie_set(_column_ties(), scramble.devices)
    assert len(found) == len(COLUMN_TIES)


def test_scrambled_standin_column(tmp_path):
    print("checking: the older stand-in column, scrambled, gives its own ties again")
    scramble = Scramble(seed=5, swap="all")
    slice_path = scramble.column(CASES / "standin", tmp_path)
    original = _column_ties(CASES / "standin" / "slice4.spice")
    assert len(original) == 13
    assert tie_set(_column_ties(slice_path)) == tie_set(original, scramble.devices)


def test_scrambled_live_column(tmp_path):
    print("checking: a scrambled copy of the live cells gives the same ties as the live cells")
    source = _live_copy(tmp_path)
    scramble = Scramble(seed=11, swap=0.5)
    slice_path = scramble.column(source, tmp_path / "scrambled")
    original = _column_ties(source / "slice4.spice")
    print(f"  {len(original)} ties on the live cells")
    assert tie_set(_column_ties(slice_path)) == tie_set(original, scramble.devices)


# Series stacks
@pytest.mark.parametrize("cell,first,second,shared", STACKS)
def test_series_stack_untied(tmp_path, cell, first, second, shared):
    print(f"checking: {first} and {second} in series at {shared} stay apart, with {shared} written as both sources")
    scramble = Scramble(seed=0, swap="none", source_first={first: shared, second: shared})
    slice_path = scramble.column(COLUMN.parent, tmp_path, cells=(cell,))
    ties = _column_ties(slice_path)
    renamed = {scramble.devices[cell, first], scramble.devices[cell, second]}
    assert not any(renamed <= set(tie.devices) for tie in ties)
    assert tie_set(ties) == tie_set(_column_ties(), scramble.devices)


def test_precharge_and_keeper_untied(tmp_path):
    print("checking: precharge and keeper on BL stay apart, with BL written as both sources")
    source = CASES / "bitline.spice"
    for shared in ("BL", "BLB"):
        first, second = ("XPBL", "XKPBL") if shared == "BL" else ("XPBLB", "XKPBLB")
        scramble = Scramble(seed=0, swap="none", source_first={first: shared, second: shared})
        path = tmp_path / f"bitline_{shared}.spice"
        path.write_text(scramble.text(source.read_text(), "bitline", rename=False))
        found = {tie.devices for tie in find_ties(CircuitGraph(read_subckt(path)))}
        print(f"  {shared}: {sorted(found)}")
        assert found == {("XPBL", "XPBLB"), ("XKPBL", "XKPBLB")}


@pytest.mark.parametrize("scrambled", [False, True])
def test_common_rail_is_no_differential_pair(tmp_path, scrambled):
    print(f"checking: two inverters on common rails are in no tie ({'renamed and swapped' if scrambled else 'as written'})")
    path = CASES / "inverters.spice"
    if scrambled:
        copy = tmp_path / "inverters.spice"
        copy.write_text(Scramble(seed=9, swap="all").text(path.read_text(), "inverters"))
        path = copy
    assert find_ties(CircuitGraph(read_subckt(path))) == []


def test_equally_far_device_is_no_candidate():
    print("checking: the equalizer, both ends one step from its bulk, is in no tie and has no source")
    top, library = read_column(COLUMN)
    graph = CircuitGraph(top, library)
    equalizers = [index for index, channel in enumerate(graph.channels) if channel.name == "XPEQ"]
    assert len(equalizers) == 4
    assert not any(index in graph.source for index in equalizers)
    assert not any("XPEQ" in tie.devices for tie in _column_ties())


def test_rails_from_bulk_terminals():
    print("checking: the rails are exactly the slice's four supply ports, found from the bulk terminals")
    top, library = read_column(COLUMN)
    graph = CircuitGraph(top, library)
    assert {net for path, net in graph.rails} == {"VPRE", "VSA", "VWD", "VSS"}
    assert all(path == "" for path, _ in graph.rails)


# Gate capacitors
@pytest.mark.parametrize("scrambled", [False, True])
def test_mid_capacitors_are_halves(tmp_path, scrambled):
    print(f"checking: the MID gate capacitors XCMBL and XCMBLB are mirror-image halves "
          f"({'renamed and reordered' if scrambled else 'as written'})")
    source = _live_copy(tmp_path)
    slice_path, names = source / "slice4.spice", {}
    if scrambled:
        scramble = Scramble(seed=13, swap=0.5)
        slice_path, names = scramble.column(source, tmp_path / "scrambled"), scramble.devices
    found = tie_set(_column_ties(slice_path))
    expected = frozenset(names.get(("senseamp", name), name) for name in ("XCMBL", "XCMBLB"))
    print("  expected", sorted(expected))
    assert ("senseamp", "mirror-image", expected) in found


# Mirrors
def test_mirror_keeps_ratio(tmp_path):
    print("checking: a 2:1 mirror is one tie and stays 2:1 in every written candidate")
    subckt = read_subckt(CASES / "mirror.spice")
    ties = {tie.devices: tie.kind for tie in find_ties(CircuitGraph(subckt))}
    print("  found", ties)
    assert ties == {("XIN1", "XIN2"): "differential", ("XBIAS", "XTAIL"): "mirror",
                    ("XLD1", "XLD2"): "mirror"}

    space = DesignSpace(subckt, {}, cells=("ota",))
    for unit in space.latin_hypercube(12, seed=4):
        sizes = space.sizes(space.snap(unit))["ota"]
        assert np.isclose(sizes["XTAIL"][0], 2 * sizes["XBIAS"][0]), sizes
        assert sizes["XTAIL"][1] == sizes["XBIAS"][1]
        assert sizes["XLD1"] == sizes["XLD2"]


def test_cascode_mirror_found():
    print("checking: a wide-swing cascode mirror is found with its cascodes, both 1:2")
    subckt = read_subckt(CASES / "cascode.spice")
    ties = {tie.devices: tie.kind for tie in find_ties(CircuitGraph(subckt))}
    print("  found", ties)
    assert ties[("XBOUT", "XBREF")] == "mirror"
    assert ties[("XCOUT", "XCREF")] == "cascode"
    assert ties[("XIN1", "XIN2")] == "differential"

    space = DesignSpace(subckt, {}, cells=("cascode",))
    for unit in space.latin_hypercube(6, seed=2):
        sizes = space.sizes(space.snap(unit))["cascode"]
        assert np.isclose(sizes["XCOUT"][0], 2 * sizes["XCREF"][0])
        assert np.isclose(sizes["XBOUT"][0], 2 * sizes["XBREF"][0])


# Written sizes
@pytest.mark.parametrize("case", ["project", "unequal"])
def test_tied_sizes_equal_in_written_cells(tmp_path, case):
    print(f"checking: tied devices get one width and one length in every written candidate ({case})")
    slice_path = COLUMN if case == "project" else CASES / "unequal" / "slice4.spice"
    space = case_space(slice_path)
    root = tmp_path / "root"
    shutil.copytree(PROJECT, root)
    for name in CELLS:
        shutil.copy(slice_path.parent / f"{name}.spice", root / "cells")
    original = {device.name: device for device in space.subckts["senseamp"].devices}
    if case == "unequal":
        assert original["XINBL"].length_um != original["XINBLB"].length_um

    lengths = set()
    for index, unit in enumerate(space.latin_hypercube(8, seed=3)):
        cells = write_cells(tmp_path / f"cand_{index}", space, space.snap(unit), root)
        written = {}
        for name in CELLS:
            for device in read_subckt(cells / f"{name}.spice").devices:
                written[device.cell, device.name] = device
        for tie in space.ties:
            first, *others = (written[tie.cell, name] for name in tie.devices)
            for other in others:
                assert np.isclose(first.width_um, other.width_um), tie
                assert np.isclose(first.length_um, other.length_um), tie
        lengths.add(written["senseamp", "XINBL"].length_um)
    print(f"  {len(space.ties)} ties equal in 8 candidates, input pair lengths {sorted(lengths)}")
    assert len(lengths) > 1


def test_widths_and_lengths_on_grid():
    print("checking: every width and length is on the 10 nm grid and within the kit minimum")
    space = case_space()
    for unit in space.latin_hypercube(10, seed=5):
        for cell in space.sizes(unit).values():
            for width, length in cell.values():
                assert abs(width * 100 - round(width * 100)) < 1e-6 and width >= 0.15
                assert abs(length * 100 - round(length * 100)) < 1e-6 and length >= 0.13


def test_comments_are_ignored():
    print("checking: trailing ; and $ comments do not reach the device values")
    devices = {device.name: device for device in read_subckt(CASES / "standin" / "senseamp.spice").devices}
    assert devices["XM4"].width_um == 0.5 and devices["XM6"].length_um == 0.13


# Fingers drawn as parallel instances
def test_split_fingers_tied_whole():
    print("checking: the live senseamp's two-finger pairs are each one tie over all four fingers")
    found = {tie.devices: tie.kind for tie in _column_ties(LIVE_SLICE) if tie.cell == "senseamp"}
    for devices, kind in sorted(found.items()):
        print("  found", kind, devices)
    assert found[("XINBL1", "XINBL2", "XINBLB1", "XINBLB2")] == "differential"
    assert found[("XLNBL1", "XLNBL2", "XLNBLB1", "XLNBLB2")] == "cross-coupled"
    assert found[("XLPBL1", "XLPBL2", "XLPBLB1", "XLPBLB2")] == "cross-coupled"


def test_lone_fingers_keep_one_size(tmp_path):
    print("checking: a MID equalizer split in two fingers is one parallel tie, as are the tail's two, and fingers stay equal")
    source = _live_copy(tmp_path)
    senseamp = source / "senseamp.spice"
    text = senseamp.read_text()
    equalizer = next(line for line in text.splitlines() if line.startswith("XEQM "))
    halves = [equalizer.replace("XEQM ", f"XEQM{index} ").replace("w=0.30u", "w=0.15u") for index in (1, 2)]
    senseamp.write_text(text.replace(equalizer, "\n".join(halves)))
    ties = {tie.devices: tie.kind for tie in _column_ties(source / "slice4.spice") if tie.cell == "senseamp"}
    assert ties[("XEQM1", "XEQM2")] == "parallel"
    assert ties[("XTAIL1", "XTAIL2")] == "parallel"

    space = DesignSpace.from_slice(source / "slice4.spice")
    for unit in space.latin_hypercube(6, seed=2):
        sizes = space.sizes(space.snap(unit))["senseamp"]
        assert sizes["XEQM1"] == sizes["XEQM2"]
        assert sizes["XTAIL1"] == sizes["XTAIL2"]
        assert sizes["XINBL1"] == sizes["XINBLB2"]
