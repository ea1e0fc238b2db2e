"""Sense-amplifier device finder"""

import random
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FINDER = ROOT / "scripts" / "sa_devices.py"
SLICE = ROOT / "cells" / "slice4.spice"
COUNTS = {"input": 2, "latch_n": 2, "latch_p": 2, "reset": 1, "mid_load": 1, "stage": 1}
EXPECTED = {"input": ["xinbl1", "xinbl2"], "latch_n": ["xlnbl1", "xlnbl2"], "latch_p": ["xlpbl1", "xlpbl2"],
            "reset": ["xrsobl"], "mid_load": ["xcmbl"], "stage": ["xoblp"]}

sys.path.insert(0, str(ROOT / "scripts"))
import sa_devices  # noqa: E402


def find(netlist, out, counts=COUNTS, side="bl"):
    command = [sys.executable, str(FINDER), str(netlist), "--out", str(out), "--side", side]
    command += [f"--count={group}={count}" for group, count in counts.items()]
    done = subprocess.run(command, capture_output=True, text=True)
    print(done.stdout.strip())
    return done


def found_lists(out):
    """{(group, column): [device path]} from the script that the finder wrote."""
    lists = {}
    for group, column, names in re.findall(r"(?m)^set (\w+)_(\d) = \( (.*) \)$", out.read_text()):
        lists[group, int(column)] = [re.fullmatch(r"n\.xdut\.(.*)\.nsg13_lv_[np]mos", name)[1] for name in names.split()]
    return lists


def flattened_like_extraction(folder):
    """slice4 as one flat subcircuit with numbered devices in random order and unlabelled inner
    nets, and shorted dummies beside the latch and on the supply as the drawn slice has them."""
    circuits = sa_devices.subcircuits([SLICE])
    ports = circuits["slice4"]["ports"]
    devices = sa_devices.flatten(circuits, "slice4", "", {port: port for port in ports} | {"0": "0"})
    for column in range(4):
        mid = f"xsa{column}.mid_bl"
        devices.append({"path": f"dummy{column}", "model": "sg13_lv_nmos", "d": mid, "g": mid, "s": mid,
                        "b": "vss", "size": "0.5u/0.3u"})
        devices.append({"path": f"dummy_supply{column}", "model": "sg13_lv_pmos", "d": "vsa", "g": "vsa",
                        "s": "vsa", "b": "vsa", "size": "0.15u/0.13u"})
    random.Random(7).shuffle(devices)
    renamed, lines, truth = {}, [], {}
    for number, device in enumerate(devices):
        nets = []
        for terminal in ("d", "g", "s", "b"):
            net = device[terminal]
            if net not in ports:
                net = renamed.setdefault(net, f"net_{len(renamed)}")
            nets.append(net)
        size = device["size"].split("/")
        lines.append(f"X{number} {' '.join(nets)} {device['model']} w={size[0]} l={size[1]}")
        truth[device["path"]] = f"x{number}"
    path = folder / "flat.spice"
    path.write_text(f".subckt slice4 {' '.join(ports)}\n" + "\n".join(lines) + "\n.ends slice4\n")
    return path, truth


def test_schematic_pairs_by_name(tmp_path):
    print("checking: the BL-side devices found by their nets are the schematic's own")
    out = tmp_path / "devices.ngs"
    assert find(SLICE, out).returncode == 0
    lists = found_lists(out)
    for column in range(4):
        for group, names in EXPECTED.items():
            assert lists[group, column] == [f"xsa{column}.{name}" for name in names]


def test_blb_side_mirrors_bl_side(tmp_path):
    print("checking: the BLB side gives the mirror devices")
    out = tmp_path / "devices.ngs"
    assert find(SLICE, out, side="blb").returncode == 0
    lists = found_lists(out)
    assert lists["input", 1] == ["xsa1.xinblb1", "xsa1.xinblb2"]
    assert lists["latch_p", 1] == ["xsa1.xlpblb1", "xsa1.xlpblb2"]
    assert lists["stage", 1] == ["xsa1.xoblbp"]


def test_renumbered_flat_slice(tmp_path):
    print("checking: renumbered devices on unlabelled nets are found as in the schematic")
    flat, truth = flattened_like_extraction(tmp_path)
    out = tmp_path / "devices.ngs"
    assert find(flat, out).returncode == 0
    lists = found_lists(out)
    for column in range(4):
        for group, names in EXPECTED.items():
            assert sorted(lists[group, column]) == sorted(truth[f"xsa{column}.{name}"] for name in names)


def test_missing_pair_fails(tmp_path):
    print("checking: a pair with another device count stops the finder and writes no script")
    out = tmp_path / "devices.ngs"
    done = find(SLICE, out, counts=COUNTS | {"stage": 2})
    assert done.returncode == 1
    assert "error: sa_devices:" in done.stdout
    assert not out.exists()
