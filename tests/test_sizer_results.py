"""Corner reduction, result checking and the offset rule."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import sizer.evaluate as evaluate
from sizer.evaluate import (ALL_CORNERS, OFFSET_SEEDS, Outcome, SimulationError, judge, load_corners,
                            parse_figures, simulate, solver_options, with_wire, write_cells)
from subcircuits import read_subckt
from sizer.space import SEARCH, DesignSpace
from test_sizer_common import CELLS, LIVE_CELLS, PROJECT, case_space, fake_kit, passing_figures

CORNERS = load_corners(PROJECT)
OPTIONS = solver_options(PROJECT)
DECKS = {"sa_decide": "* decide\n", "sa_offset": "* offset\n"}
SPREAD = [9.0, -9.0, 6.0, -6.0, 3.0, -3.0, 0.0, 0.0]


@pytest.fixture
def pdk_root(monkeypatch, tmp_path_factory):
    root = fake_kit(tmp_path_factory.mktemp("nokit"))
    monkeypatch.setenv("PDK_ROOT", str(root))
    return root


def _offsets(sigma):
    return [value * sigma / 6.0 for value in SPREAD]


def fake_decks(decide=None, offsets=None, bracket=None):
    """Stand-in for run_deck, answering by deck name from per-corner tables."""
    decide = decide or {}
    offsets = offsets or {}
    bracket = bracket or {}

    def run_deck(folder, stem, text, names):
        words = stem.split("_")
        corner = words[2]
        if words[1] == "decide":
            figures = {"t_decide_ps": 200.0, "t_decide_pos_ps": 190.0, "t_decide_neg_ps": 200.0,
                       "v_bl_min_v": 0.9, "v_bl_max_v": CORNERS[corner].vdd, "e_column_fj": 60.0,
                       "restore_mv": 5.0, "equalize_mv": 0.5, "t_flip_ps": 300.0}
            figures.update(decide.get(corner, {}))
            return figures
        seed = int(words[3])
        position = OFFSET_SEEDS.index(seed)
        if seed in bracket.get(corner, ()):
            return {"offset_mv": 999.0, "bracket_ok": 0.0}
        return {"offset_mv": offsets.get(corner, _offsets(3.0))[position], "bracket_ok": 1.0}

    return run_deck


def _simulate(monkeypatch, **tables):
    monkeypatch.setattr(evaluate, "run_deck", fake_decks(**tables))
    return simulate(Path("."), DECKS, CORNERS, OPTIONS)


# Worst corner
@pytest.mark.parametrize("order", [("ss", "fs"), ("fs", "ss")])
def test_decision_takes_worst_corner(monkeypatch, order):
    slow, other = order
    print(f"checking: the decision time is judged at {slow}, slower than {other}")
    figures, per_corner, worst, _ = _simulate(
        monkeypatch, decide={slow: {"t_decide_ps": 420.0}, other: {"t_decide_ps": 380.0}})
    assert figures["t_decide_ps"] == 420.0 and worst["t_decide_ps"] == slow
    assert per_corner[f"t_decide_ps@{other}"] == 380.0
    assert judge(figures) == ["t_decide_ps"]


@pytest.mark.parametrize("order", [(30.0, 5.0), (5.0, 30.0)])
def test_restore_takes_worst_corner(monkeypatch, order):
    print(f"checking: the restore deficits {order} at ss and fs are judged at the worse corner")
    decide = {corner: {"restore_mv": value} for corner, value in zip(("ss", "fs"), order)}
    decide["tt"] = {"restore_mv": 50.0}
    figures, _, worst, _ = _simulate(monkeypatch, decide=decide)
    assert figures["restore_mv"] == 30.0
    assert worst["restore_mv"] == ("ss" if order[0] > order[1] else "fs")
    assert judge(figures) == ["restore_mv"]


@pytest.mark.parametrize("corner", ALL_CORNERS)
@pytest.mark.parametrize("decide,accepted", [(370.0, False), (360.0, True)])
def test_decision_limit_at_every_corner(monkeypatch, corner, decide, accepted):
    print(f"checking: a decision of {decide:g} ps at {corner} alone is {'accepted' if accepted else 'rejected'}")
    figures, _, worst, _ = _simulate(monkeypatch, decide={corner: {"t_decide_ps": decide}})
    assert figures["t_decide_ps"] == decide and worst["t_decide_ps"] == corner
    assert judge(figures) == ([] if accepted else ["t_decide_ps"])


@pytest.mark.parametrize("corner", ALL_CORNERS)
@pytest.mark.parametrize("over,accepted", [(0.15, True), (0.25, False)])
def test_bitline_over_vdd_at_every_corner(monkeypatch, corner, over, accepted):
    print(f"checking: a bitline {over:g} V above VDD at {corner} is {'accepted' if accepted else 'rejected'}")
    vdd = CORNERS[corner].vdd
    figures, _, worst, _ = _simulate(monkeypatch, decide={corner: {"v_bl_max_v": vdd + over}})
    assert np.isclose(figures["v_bl_over_v"], over) and worst["v_bl_over_v"] == corner
    assert judge(figures) == ([] if accepted else ["v_bl_over_v"])


def test_flip_is_read_but_not_judged(monkeypatch):
    print("checking: t_flip is still read at every corner, and a 900 ps flip at sf breaks nothing")
    figures, per_corner, _, _ = _simulate(monkeypatch, decide={"sf": {"t_flip_ps": 900.0}})
    assert per_corner["t_flip_ps@sf"] == 900.0 and per_corner["t_flip_ps@tt"] == 300.0
    assert "t_flip_ps" not in figures
    assert judge(figures) == []


def test_objective_at_typical(monkeypatch):
    print("checking: the objective is the column energy at tt")
    figures, _, _, _ = _simulate(monkeypatch, decide={"tt": {"e_column_fj": 41.0}, "ff": {"e_column_fj": 80.0}})
    assert figures["e_column_fj"] == 41.0


def test_wrong_decision_is_infeasible(monkeypatch):
    print("checking: a wrong decision (9999 ps) at one corner breaks the decision limit")
    figures, _, worst, _ = _simulate(monkeypatch, decide={"ff": {"t_decide_ps": 9999.0}})
    assert worst["t_decide_ps"] == "ff" and judge(figures) == ["t_decide_ps"]


# Offset rule
@pytest.mark.parametrize("corner", ["ff", "fs"])
@pytest.mark.parametrize("sigma,accepted", [(7.9, False), (6.0, True)])
def test_offset_sigma_rule(monkeypatch, corner, sigma, accepted):
    print(f"checking: offset sigma {sigma} mV from 8 seeds at {corner} is {'accepted' if accepted else 'rejected'}")
    other = "fs" if corner == "ff" else "ff"
    figures, _, _, _ = _simulate(monkeypatch, offsets={corner: _offsets(sigma), other: _offsets(2.0)})
    name = f"offset_sigma_{corner}_mv"
    assert np.isclose(figures[name], sigma)
    assert np.isclose(figures[f"offset_sigma_{other}_mv"], 2.0)
    assert judge(figures) == ([] if accepted else [name])


@pytest.mark.parametrize("corner", ["ff", "fs"])
def test_unbracketed_sample_marks_its_corner_only(monkeypatch, corner):
    other = "fs" if corner == "ff" else "ff"
    print(f"checking: an unbracketed seed at {corner} fails the {corner} offset and leaves {other} alone")
    figures, _, _, unbracketed = _simulate(monkeypatch, bracket={corner: (103,)},
                                           offsets={corner: _offsets(1.0), other: _offsets(2.0)})
    assert unbracketed == {corner: [103]}
    assert f"offset_sigma_{corner}_mv" not in figures
    assert np.isclose(figures[f"offset_sigma_{other}_mv"], 2.0)
    assert judge(figures, unbracketed) == [f"offset_sigma_{corner}_mv"]


def test_offset_seeds_are_fixed_and_apart_from_the_rows():
    print("checking: 8 offset seeds, 101 to 108")
    assert OFFSET_SEEDS == tuple(range(101, 109))


# Broken results
@pytest.mark.parametrize("text,message", [
    ("offset_mv = 1.5\n", "missing bracket_ok"),
    ("offset_mv = 1.5\nbracket_ok = \n", "cannot read"),
    ("offset_mv = 1.2.3e\nbracket_ok = 1\n", "cannot read"),
    ("offset_mv = nan\nbracket_ok = 1\n", "nan"),
    ("offset_mv = inf\nbracket_ok = 1\n", "inf"),
    ("offset_mv = 1.5\nbracket_ok = 1\noffset_mv = 1.5\n", "twice"),
    ("", "missing"),
])
def test_garbled_figures_raise(text, message):
    print(f"checking: {text!r} raises ({message})")
    with pytest.raises(SimulationError, match=message):
        parse_figures(text, ["offset_mv", "bracket_ok"])


def test_plot_prefixed_figures_read():
    print("checking: figures printed with their plot's prefix (tran1., const.) are read, and repeats still raise")
    text = "t_sae = 1.5e-08\ntran1.offset_mv = -2.5\nconst.bracket_ok = 1.0000000000e+00\n"
    assert parse_figures(text, ["offset_mv", "bracket_ok"]) == {"offset_mv": -2.5, "bracket_ok": 1.0}
    with pytest.raises(SimulationError, match="twice"):
        parse_figures(text + "tran2.offset_mv = 3\n", ["offset_mv", "bracket_ok"])


def test_judge_needs_every_figure():
    print("checking: a figure left out of a candidate's results is an error, not a pass")
    assert judge(passing_figures()) == []
    for name in passing_figures():
        figures = passing_figures()
        del figures[name]
        with pytest.raises(SimulationError):
            judge(figures)


class FakeNgspice:
    """Replaces subprocess.run; writes a given log, or none, and returns a given exit code."""

    def __init__(self, text, code=0, keep_log=True, hang=False):
        self.text, self.code, self.keep_log, self.hang = text, code, keep_log, hang
        self.decks = []

    def __call__(self, command, cwd, stdout, stderr, timeout):
        self.decks.append(Path(cwd) / command[-1])
        if self.hang:
            raise subprocess.TimeoutExpired(command, timeout)
        stdout.write(self.text)
        stdout.flush()
        if not self.keep_log:
            (Path(cwd) / (Path(command[-1]).stem + ".log")).unlink()
        return subprocess.CompletedProcess(command, self.code)


GOOD_DECIDE = ("t_decide_ps = 200\nt_decide_pos_ps = 190\nt_decide_neg_ps = 200\nv_bl_min_v = 0.9\n"
               "v_bl_max_v = 1.1\ne_column_fj = 50\nrestore_mv = 4\nequalize_mv = 0.3\nt_flip_ps = 300\n")


def _project(tmp_path):
    root = tmp_path / "root"
    shutil.copytree(PROJECT, root)
    return root


@pytest.mark.parametrize("fake,reason", [
    (FakeNgspice("", keep_log=False), "no output"),
    (FakeNgspice(GOOD_DECIDE.replace("= 200\nt_decide_pos", "= garbage\nt_decide_pos")), "cannot read"),
    (FakeNgspice(GOOD_DECIDE.replace("e_column_fj = 50", "e_column_fj = NaN")), "nan"),
    (FakeNgspice(GOOD_DECIDE.replace("t_flip_ps = 300\n", "")), "missing t_flip_ps"),
    (FakeNgspice(GOOD_DECIDE + "t_flip_ps = 300\n"), "twice"),
    (FakeNgspice(GOOD_DECIDE, code=1), "exit 1"),
    (FakeNgspice(GOOD_DECIDE, hang=True), "timed out"),
])
def test_broken_run_fails_candidate(monkeypatch, tmp_path, fake, reason, pdk_root):
    print(f"checking: a broken ngspice result fails the candidate ({reason})")
    monkeypatch.setattr(evaluate.subprocess, "run", fake)
    space = case_space()
    unit = space.snap(space.nominal_unit())
    outcome = evaluate.evaluate(Outcome(0, "initial", unit, space.values(unit)), space, tmp_path / "run",
                                _project(tmp_path))
    print("  recorded:", outcome.error)
    assert outcome.failed and not outcome.feasible
    assert reason.lower() in outcome.error.lower()
    assert not outcome.figures


def test_unbracketed_run_is_no_number(monkeypatch, tmp_path, pdk_root):
    print("checking: offset_mv = 999 with bracket_ok = 0 from ngspice becomes no offset, never a sample")

    def fake(command, cwd, stdout, stderr, timeout):
        if "sa_offset_ff_105" in command[-1]:
            stdout.write("offset_mv = 999\nbracket_ok = 0\n")
        elif "sa_offset" in command[-1]:
            stdout.write(f"offset_mv = {SPREAD[int(command[-1][-6:-3]) - 101] / 3}\nbracket_ok = 1\n")
        else:
            stdout.write(GOOD_DECIDE)
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(evaluate.subprocess, "run", fake)
    space = case_space()
    unit = space.snap(space.nominal_unit())
    outcome = evaluate.evaluate(Outcome(0, "initial", unit, space.values(unit)), space, tmp_path / "run",
                                _project(tmp_path))
    print("  broken:", outcome.broken, "unbracketed:", outcome.unbracketed)
    assert not outcome.failed and not outcome.feasible
    assert outcome.broken == ["offset_sigma_ff_mv"] and outcome.unbracketed == {"ff": [105]}
    assert np.isclose(outcome.figures["offset_sigma_fs_mv"], 2.0)


# Rendered decks
def test_header_form(monkeypatch):
    print("checking: the header at ss and a mismatch sample's header take signoff's form")
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    models = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
    expected = "\n".join([
        "* run at ss, 1.08 V, -40 C, res wcs, cap wcs, hbt wcs",
        f".lib {models}/cornerMOSlv.lib mos_ss",
        f".lib {models}/cornerMOShv.lib mos_ss",
        f".lib {models}/cornerRES.lib res_wcs",
        f".lib {models}/cornerCAP.lib cap_wcs",
        f".lib {models}/cornerHBT.lib hbt_wcs",
        f".lib {models}/cornerDIO.lib dio_ss",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1 method=gear reltol=1e-4 klu",
        ".temp -40",
        ".param vdd=1.08",
        ""])
    assert evaluate.header(CORNERS["ss"], OPTIONS) == expected
    sample = evaluate.header(CORNERS["ff"], OPTIONS, seed=104)
    print(sample)
    for line in ("mos_ff_mismatch", "res_bcs_mismatch", "cap_bcs_mismatch", "hbt_bcs_mismatch",
                 "cornerDIO.lib dio_ff\n", ".option seed=104 method=gear", ".temp 125", ".param vdd=1.32"):
        assert line in sample
    assert "dio_tt" in evaluate.header(CORNERS["sf"], OPTIONS)
    assert evaluate.header(CORNERS["tt"], OPTIONS).startswith("* run at tt, 1.2 V, 27 C\n")


def test_candidate_folder_points_at_its_copies(monkeypatch, tmp_path, pdk_root):
    print("checking: each rendered deck includes the candidate's own cells, column.inc and regenerated load")
    fake = FakeNgspice(GOOD_DECIDE + "offset_mv = 1\nbracket_ok = 1\n")
    monkeypatch.setattr(evaluate.subprocess, "run", fake)
    space = case_space()
    unit = space.snap(np.full(space.dimension, 0.9))
    outcome = evaluate.evaluate(Outcome(3, "initial", unit, space.values(unit)), space, tmp_path / "run",
                                _project(tmp_path))
    folder = tmp_path / "run" / "cand_003"
    assert len(fake.decks) == len(ALL_CORNERS) + 2 * len(OFFSET_SEEDS)
    width = space.sizes(unit)["senseamp"]["XINBL"][0]
    load = (folder / "benches" / "column_load.inc").read_text()
    assert f"XINBL MID_BL BL TAIL VSS sg13_lv_nmos w={width:.2f}u" in load

    assert not (folder / "benches" / "sa_offset_ss_101.sp").exists()
    deck = (folder / "benches" / "sa_offset_fs_101.sp").read_text()
    includes = [line.split()[1] for line in deck.splitlines() if line.startswith(".include")]
    print("  includes:", includes)
    assert str(folder / "cells" / "slice4.spice") in includes
    assert str(folder / "cells" / "bitcell.spice") in includes
    assert str(folder / "benches" / "column.inc") in includes
    assert str(folder / "benches" / "column_load.inc") in includes
    assert any(path.endswith("sg13g2_stdcell.spice") for path in includes)
    assert "mos_fs_mismatch" in deck and ".option seed=101 " in deck
    assert (folder / "benches" / "sa_decide_tt.log").exists()
    assert "osdi" in (folder / "benches" / ".spiceinit").read_text()
    assert outcome.feasible, outcome.error or outcome.broken


# Estimated wire
def test_wire_written_inside_the_senseamp(tmp_path):
    print("checking: a candidate's senseamp carries every wire line inside its subcircuit, on the cell's own nets")

    # Give the stand-in project the live cells and the wire estimate
    root = _project(tmp_path)
    (root / "sizer").mkdir()
    shutil.copy(evaluate.PROJECT / "sizer" / "senseamp_wire.spice", root / "sizer")
    for name in CELLS:
        shutil.copy(LIVE_CELLS / f"{name}.spice", root / "cells")
    space = DesignSpace.from_slice(root / "cells" / "slice4.spice", search=SEARCH)
    cells = write_cells(tmp_path / "cand", space, space.snap(space.nominal_unit()), root)

    # Read the wire back as instances of the written cell
    wire = [line.split() for line in (root / "sizer" / "senseamp_wire.spice").read_text().splitlines()
            if line.strip() and not line.startswith("*")]
    written = read_subckt(cells / "senseamp.spice")
    nets = {net for device in written.devices for net in (device.drain, device.gate, device.source)}
    print(f"  {len(wire)} wire lines, {len(written.instances)} read back inside the subcircuit")
    assert [(instance.name, instance.nets) for instance in written.instances] == [
        (words[0], words[1:3]) for words in wire]
    assert all(instance.nets[0] in nets for instance in written.instances)
    assert len(written.devices) == len(space.subckts["senseamp"].devices)
    assert not read_subckt(cells / "precharge.spice").instances


def test_wire_refuses_two_ends():
    print("checking: a cell text with two .ends gets no wire and fails")
    text = (LIVE_CELLS / "senseamp.spice").read_text()
    with pytest.raises(SimulationError, match="found 2"):
        with_wire(text + ".subckt spare A\n.ends spare\n", "senseamp")
