"""Subcircuit reader"""

import pytest

from subcircuits import NetlistError, read_subckt, read_text

CELL = """* cell
.include other.spice
.subckt inv A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=2 $ pull-down
XP Y A VDD VDD sg13_lv_pmos
+ w=0.60u l=0.13u
Cw Y VSS 1f
Xbuf Y Z VDD VSS buf
.ends inv
.subckt buf A Y VDD VSS
.ends buf
"""


def test_reads_devices_instances_and_elements():
    print("checking: devices, instances and other elements of every subcircuit, with + lines joined")
    cells = read_text(CELL)
    assert list(cells) == ["inv", "buf"]
    inv = cells["inv"]
    assert inv.ports == ["A", "Y", "VDD", "VSS"] and inv.includes == ["other.spice"]
    nmos, pmos = inv.devices
    assert (nmos.drain, nmos.gate, nmos.fingers, nmos.polarity) == ("Y", "A", 2, "n")
    assert pmos.width_um == pytest.approx(0.6) and pmos.params == {"w": "0.60u", "l": "0.13u"}
    assert [instance.cell for instance in inv.instances] == ["buf"]
    assert ["Cw", "Y", "VSS", "1f"] in inv.elements
    assert inv.calls == {"buf"}


def test_strict_reading_refuses_continuations(tmp_path):
    print("checking: the sizer's reading refuses + lines, which a rewrite could not edit")
    path = tmp_path / "inv.spice"
    path.write_text(CELL)
    with pytest.raises(NetlistError, match="continuation"):
        read_subckt(path)


def test_devices_can_be_left_unread():
    print("checking: with devices left unread, a MOS line of another form reads as an instance")
    text = ".subckt top a\nX0 a b c sg13_lv_nmos\nXs a b cell\n.ends\n"
    with pytest.raises(NetlistError):
        read_text(text)
    assert read_text(text, devices=False)["top"].calls == {"sg13_lv_nmos", "cell"}
