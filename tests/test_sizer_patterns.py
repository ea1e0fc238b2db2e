"""Pattern finder and symmetry ties."""

import numpy as np

from sizer.evaluate import write_cells
from sizer.graph import CircuitGraph, find_halves, find_ties
from sizer.netlist import read_subckt
from test_sizer_common import CASES, case_space


def _ties(path):
    subckt = read_subckt(path)
    return {tie.devices: tie.kind for tie in find_ties(CircuitGraph(subckt.devices))}


def test_strongarm_pairs_found():
    print("checking: StrongARM input pair and both cross-coupled pairs are found")
    ties = _ties(CASES / "senseamp.spice")
    print("found:", ties)
    assert ties[("XM1", "XM2")] == "differential"
    assert ties[("XM3", "XM4")] == "cross-coupled"
    assert ties[("XM5", "XM6")] == "cross-coupled"


def test_device_in_one_tie_only():
    print("checking: no device belongs to two ties")
    names = [name for pair in _ties(CASES / "senseamp.spice") for name in pair]
    assert len(names) == len(set(names))


def test_reset_and_rail_devices_not_tied():
    print("checking: reset devices on a common gate and rail sources are left free")
    names = {name for pair in _ties(CASES / "senseamp.spice") for name in pair}
    assert not names & {"XM0", "XM7", "XM8", "XM9", "XM10", "XM19", "XM20"}


def test_mirror_and_pair_in_ota():
    print("checking: a diode-connected mirror and a differential pair are found")
    ties = _ties(CASES / "mirror.spice")
    print("found:", ties)
    assert ties[("XIN1", "XIN2")] == "differential"
    assert ties[("XLD1", "XLD2")] == "mirror"
    assert ties[("XTAIL", "XBIAS")] == "mirror"


def test_comments_are_ignored():
    print("checking: trailing ; and $ comments do not reach the device values")
    devices = {device.name: device for device in read_subckt(CASES / "senseamp.spice").devices}
    assert devices["XM4"].width_um == 0.5 and devices["XM6"].length_um == 0.13


def test_tied_sizes_equal_in_written_cells(tmp_path):
    print("checking: tied devices get one width and length in every written candidate")
    space = case_space()
    assert len(space.ties) >= 4
    for index, unit in enumerate(space.latin_hypercube(8, seed=3)):
        cells = write_cells(tmp_path / f"cand_{index}", space, space.snap(unit), CASES)
        written = {}
        for name in ("precharge", "senseamp", "writedrv"):
            for device in read_subckt(cells / f"{name}.spice").devices:
                written[device.name, device.cell] = device
        for tie in space.ties:
            first, second = (written[name, tie.cell] for name in tie.devices)
            assert np.isclose(first.width_um, second.width_um), tie
            assert np.isclose(first.length_um, second.length_um), tie
    print(f"{len(space.ties)} ties equal in 8 candidates")


def test_widths_on_grid():
    print("checking: every written width is on the 10 nm grid and within bounds")
    space = case_space()
    for unit in space.latin_hypercube(10, seed=5):
        for variable, width in zip(space.variables, space.widths(unit)):
            assert abs(width * 100 - round(width * 100)) < 1e-6
            assert width >= 0.15


def _halves(paths):
    subckts = [read_subckt(path) for path in paths]
    graph = CircuitGraph([device for subckt in subckts for device in subckt.devices])
    patterns = find_ties(graph)
    return {(tie.cell, tie.devices) for tie in find_halves(graph, patterns)}


def test_mirror_halves_tied():
    print("checking: reset devices, SR latch halves and the bitline precharge pair are tied as mirror images")
    halves = _halves([CASES / f"{name}.spice" for name in ("precharge", "senseamp", "writedrv")])
    print("found:", sorted(halves))
    for pair in (("XM7", "XM8"), ("XM9", "XM10"), ("XM11", "XM15"), ("XM13", "XM17"), ("XM14", "XM18")):
        assert ("senseamp", pair) in halves
    assert ("precharge", ("XP1", "XP2")) in halves
    assert ("writedrv", ("XN1", "XN3")) in halves and ("writedrv", ("XN2", "XN4")) in halves


def test_mirror_halves_leave_single_devices_free():
    print("checking: the tail, the output inverter and the equalizer have no mirror image")
    halves = _halves([CASES / f"{name}.spice" for name in ("precharge", "senseamp", "writedrv")])
    names = {(cell, name) for cell, pair in halves for name in pair}
    for single in (("senseamp", "XM0"), ("senseamp", "XM19"), ("senseamp", "XM20"), ("precharge", "XP3")):
        assert single not in names
    # a reset device on OUTN must not pair with the one on the other side's internal node
    assert ("senseamp", ("XM7", "XM10")) not in halves


def test_mirror_halves_need_an_anchor(tmp_path):
    print("checking: two unrelated inverters with no mapped net are not tied")
    path = tmp_path / "two.spice"
    path.write_text(".subckt two A B Y Z VDD VSS\n"
                    "XN1 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u\n"
                    "XN2 Z B VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n.ends\n")
    assert _halves([path]) == set()
