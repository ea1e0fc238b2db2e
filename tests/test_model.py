"""Bitline model against known answers."""
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import bitline, failure
from model.decks import ModelError, fill, flat_cells
from model.results import read_grid, read_offsets

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
VDD = 1.2
C_BL = 30e-15
LEVELS = np.linspace(0.0, VDD, 25)


def uniform_current(function):
    """CellCurrent on a grid over both levels, from I(V_WL, V_BL)."""
    wordline, bit = np.meshgrid(LEVELS, LEVELS, indexing="ij")
    return bitline.CellCurrent(LEVELS, LEVELS, function(wordline, bit))


def raised_wordline(stop=2e-9, step=1e-12):
    """Wordline that steps to VDD at the first point and stays there."""
    time = np.arange(0.0, stop, step)
    wordline = np.full_like(time, VDD)
    wordline[0] = 0.0
    return time, wordline


def test_constant_current_gives_a_ramp():
    print("model: 10 uA into 30 fF gives dV = I t / C")
    time, wordline = raised_wordline()
    current = uniform_current(lambda wl, bl: np.where(wl > 0.5, 10e-6, 0.0))
    dv = bitline.develop(time, wordline, current, C_BL, VDD)
    for moment in (0.2e-9, 0.5e-9, 1e-9):
        expected = 10e-6 * moment / C_BL
        found = np.interp(moment, time, dv)
        print(f"  {moment * 1e9:.1f} ns: {found * 1e3:.2f} mV, expected {expected * 1e3:.2f} mV")
        assert found == pytest.approx(expected, rel=0.01)


def test_current_linear_in_bitline_gives_an_exponential():
    print("model: I = g V_BL discharges the bitline as VDD exp(-g t / C)")
    time, wordline = raised_wordline()
    conductance = 20e-6
    current = uniform_current(lambda wl, bl: np.where(wl > 0.5, conductance * bl, 0.0))
    dv = bitline.develop(time, wordline, current, C_BL, VDD)
    tau = C_BL / conductance
    for moment in (0.5e-9, 1e-9, 1.9e-9):
        expected = VDD * (1 - math.exp(-moment / tau))
        found = np.interp(moment, time, dv)
        print(f"  {moment * 1e9:.1f} ns: {found * 1e3:.1f} mV, expected {expected * 1e3:.1f} mV")
        assert found == pytest.approx(expected, rel=0.01)


def test_wordline_coupling_lifts_the_read_bitline():
    print("model: 0.6 fC of coupling onto BL and none onto BLB take 20 mV off the differential")
    time, wordline = raised_wordline(stop=0.5e-9)
    current = uniform_current(lambda wl, bl: 0.0 * wl)
    coupling = (np.array([0.0, VDD]), np.array([0.0, -0.6e-15]), np.array([0.0, 0.0]))
    dv = bitline.develop(time, wordline, current, C_BL, VDD, coupling)
    print(f"  {dv[-1] * 1e3:.2f} mV, expected -20 mV")
    assert dv[-1] == pytest.approx(-0.6e-15 / C_BL, rel=0.001)


def test_floating_blb_follows_bl():
    print("model: a floating BLB on 1.5 fF of coupling matches the two-node charge balance")
    time, wordline = raised_wordline(stop=1e-9)
    current = uniform_current(lambda wl, bl: np.where(wl > 0.5, 10e-6, 0.0))
    coupling = (np.array([0.0, VDD]), np.array([0.0, -0.6e-15]), np.array([0.0, -0.4e-15]))

    # Maxwell matrix of BL and BLB, each held while the other is measured
    c_held, c_blb, c_coupling = 31e-15, 29e-15, 1.5e-15
    matrix = np.array([[c_held, -c_coupling], [-c_coupling, c_blb]])
    follow = c_coupling / c_blb
    c_floating = c_held - follow * c_coupling

    dv = bitline.develop(time, wordline, current, c_floating, VDD, coupling, c_blb, follow)
    for moment in (0.4e-9, 0.6e-9, 0.9e-9):
        taken = np.array([10e-6 * moment - 0.6e-15, -0.4e-15])
        drop = np.linalg.solve(matrix, taken)
        expected = drop[0] - drop[1]
        found = np.interp(moment, time, dv)
        print(f"  {moment * 1e9:.1f} ns: {found * 1e3:.3f} mV, expected {expected * 1e3:.3f} mV")
        assert found == pytest.approx(expected, rel=0.002)


def test_floating_load_from_charge():
    print("model: BL ramped with BLB floating gives C_BL - k C_c and k = C_c / C_BLB")
    time = np.linspace(0.0, 5e-9, 2001)
    level = np.interp(time, [0, 0.5e-9, 4.5e-9, 5e-9], [VDD, VDD, 0, 0])
    c_held, c_blb, c_coupling = 31e-15, 29e-15, 1.5e-15
    follow = c_coupling / c_blb
    other = VDD - follow * (VDD - level)
    taken = (c_held * -np.gradient(level, time)) - c_coupling * -np.gradient(other, time)
    found, found_follow = bitline.floating_load(time, level, other, taken, VDD, VDD - 0.3)
    print(f"  {found * 1e15:.3f} fF, follows by {found_follow * 100:.3f} %")
    assert found == pytest.approx(c_held - follow * c_coupling, rel=0.001)
    assert found_follow == pytest.approx(follow, rel=0.001)
    given = c_coupling * -np.gradient(level, time)
    assert bitline.coupling_capacitance(time, level, -given, VDD, VDD - 0.3) == pytest.approx(c_coupling, rel=0.001)


def test_capacitance_from_charge():
    print("model: a 30 fF bitline ramped from VDD to ground gives 30 fF")
    time = np.linspace(0.0, 5e-9, 2001)
    level = np.interp(time, [0, 0.5e-9, 4.5e-9, 5e-9], [VDD, VDD, 0, 0])
    taken = C_BL * -np.gradient(level, time)
    found = bitline.bitline_capacitance(time, level, taken, VDD, VDD - 0.3)
    print(f"  {found * 1e15:.2f} fF")
    assert found == pytest.approx(C_BL, rel=0.01)
    with pytest.raises(ModelError):
        bitline.bitline_capacitance(time, level, -taken, VDD, VDD - 0.3)


def test_failure_probability_at_three_sigma():
    print("model: dV of 3 sigma fails a bit with Phi(-3) and 256 bits with 1 - (1 - p)^256")
    p_bit = failure.bit_failure(15e-3, 3e-3, 4e-3)
    assert p_bit == pytest.approx(1.3499e-3, rel=1e-3)
    p_array = failure.array_failure(p_bit)
    print(f"  bit {p_bit:.4e}, array {p_array:.4f}")
    assert p_array == pytest.approx(1 - (1 - 1.3499e-3) ** 256, rel=1e-3)
    assert failure.array_failure(1e-15) == pytest.approx(256e-15, rel=1e-6)


def test_delay_for_target():
    print("model: the delay for 1e-9 is where the falling curve passes it")
    delay = np.linspace(0.0, 1e-9, 11)
    probability = 10.0 ** -np.linspace(0, 20, 11)
    assert failure.delay_for(delay, probability, 1e-9) == pytest.approx(0.45e-9, rel=1e-6)
    assert failure.delay_for(delay, np.full(11, 0.5), 1e-9) is None


@pytest.mark.parametrize("case, message", [("cell_current_garbled.txt", "garbled"),
                                           ("cell_current_flipped.txt", "flipped"),
                                           ("cell_current_short.txt", "grid"),
                                           ("cell_current_absent.txt", "cannot read")])
def test_bad_cell_table_raises(case, message):
    print(f"model: {case} is refused")
    with pytest.raises(ModelError, match=message):
        read_grid(CASES / case, VDD)


@pytest.mark.parametrize("case", ["offset_three_columns.log", "offset_garbled.log"])
def test_bad_offset_log_raises(case):
    print(f"model: {case} is refused")
    with pytest.raises(ModelError):
        read_offsets((CASES / case).read_text())


def test_deck_placeholders_and_flat_paths():
    print("model: a deck gets its files, and inner paths follow an extracted cell")
    netlist = ".subckt slice4 a b\nX0 a b c sg13_lv_nmos\n.ends\n.subckt top a\nXs a b slice4\n.ends\n"
    assert flat_cells(netlist) == {"slice4"}
    deck = "* t\n.include $SIGNOFF_NETLIST\nXdut a b slice4\n.nodeset v(xdut.xsa1.out)=0.5\n"
    text = fill(deck, {"SIGNOFF_NETLIST": CASES / "offset_garbled.log"}, netlist)
    assert "v(xdut.xsa1_out)" in text
    with pytest.raises(ModelError, match="SEED"):
        fill(deck + ".option seed=$SEED\n", {"SIGNOFF_NETLIST": CASES / "offset_garbled.log"}, netlist)


FAKE_RUNS = {
    "garbled": f"cp {CASES / 'cell_current_garbled.txt'} cell_current.txt",
    "missing": "true",
    "error": "echo 'Error: no such vector v(xcell.q)'",
}


@pytest.mark.parametrize("kind", sorted(FAKE_RUNS))
def test_command_fails_on_bad_simulation(tmp_path, kind):
    print(f"model: the bench exits non-zero when ngspice's result is {kind}")
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(f"#!/bin/bash\n{FAKE_RUNS[kind]}\n")
    fake.chmod(0o755)
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "header.spice").write_text("* tt\n.option seed=1\n")
    (folder / "cells.spice").write_text(".subckt bitcell BL BLB WL VDD VSS\n.ends\n")
    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", SIGNOFF_DIR=str(folder),
                       SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                       SIGNOFF_VDD=str(VDD), SIGNOFF_CORNER="tt")
    done = subprocess.run([sys.executable, "-m", "model"], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=60)
    print(done.stdout + done.stderr)
    assert done.returncode != 0
    assert "bl_dv_error_pct" not in done.stdout
