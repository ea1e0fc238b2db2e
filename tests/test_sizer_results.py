"""Corner reduction, result checking and the offset rule."""

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

import sizer.evaluate as evaluate
from sizer.evaluate import (CORNERS, OFFSET_SEEDS, Outcome, SimulationError, judge,
                            offset_sigma, parse_figures, worst)
from test_sizer_common import CASES, case_space, fake_kit, passing_figures


@pytest.fixture
def pdk_root(monkeypatch, tmp_path_factory):
    root = fake_kit(tmp_path_factory.mktemp("nokit"))
    monkeypatch.setenv("PDK_ROOT", str(root))
    return root


# Worst corner
@pytest.mark.parametrize("values", [[120.0, 310.0], [310.0, 120.0]])
def test_worst_of_max_constraint(values):
    print(f"checking: the larger of {values} is the worst for an upper limit")
    assert worst(values, "max") == 310.0


@pytest.mark.parametrize("values", [[0.9, 1.1], [1.1, 0.9]])
def test_worst_of_min_constraint(values):
    print(f"checking: the smaller of {values} is the worst for a lower limit")
    assert worst(values, "min") == 0.9


def _fake_decks(times, offsets=None, restore=None):
    """Stand-in for run_deck that returns figures by deck name."""
    offsets = offsets or {"ss": [1, -1, 2, -2, 3, -3, 0.5, -0.5], "ff": [1, -1] * 4}
    restore = restore or {"ss": 5.0, "fs": 5.0}

    def run_deck(folder, name, text, names, optional=()):
        kind, corner = name.split("_")[:2]
        if kind == "decide":
            return {"t_pos_ps": times[corner], "t_neg_ps": times[corner] - 10,
                    "q_pos": CORNERS[corner].vdd, "q_neg": 0.0}
        if kind == "offset":
            seed = int(name.split("_")[2])
            return {"offset_mv": offsets[corner][seed - 1], "q_high_steps": 5}
        if kind == "precharge":
            return {"restore_mv": restore[corner], "equalize_mv": 0.5}
        if kind == "write":
            return {"t_flip_ps": 300.0}
        return {"e_read_fj": 60.0, "q_read": 1.2}

    return run_deck


@pytest.mark.parametrize("slow", ["ss", "fs"])
def test_decision_takes_worst_corner(monkeypatch, tmp_path, slow, pdk_root):
    print(f"checking: the decision time is judged at the slowest corner ({slow})")
    times = {name: 200.0 for name in CORNERS}
    times[slow] = 420.0
    monkeypatch.setattr(evaluate, "run_deck", _fake_decks(times))
    figures, corners = evaluate.simulate(tmp_path, tmp_path)
    assert figures["t_decide_ps"] == 420.0
    assert judge(figures) == ["t_decide_ps"]


@pytest.mark.parametrize("order", [(30.0, 5.0), (5.0, 30.0)])
def test_restore_takes_worst_corner(monkeypatch, tmp_path, order, pdk_root):
    print(f"checking: the restore deficit {order} at ss and fs is judged at its worse corner")
    times = {name: 200.0 for name in CORNERS}
    restore = dict(zip(("ss", "fs"), order))
    monkeypatch.setattr(evaluate, "run_deck", _fake_decks(times, restore=restore))
    figures, _ = evaluate.simulate(tmp_path, tmp_path)
    assert figures["restore_mv"] == 30.0
    assert "restore_mv" in judge(figures)


# Offset rule
def _offsets_with_sigma(sigma):
    base = np.array([1.0, -2.0, 0.5, 3.0, -1.5, 2.5, -0.5, -3.0])
    base = base - base.mean()
    return list(base / np.std(base, ddof=1) * sigma)


@pytest.mark.parametrize("sigma,accepted", [(7.9, False), (6.1, False), (5.9, True)])
def test_offset_sigma_rule(monkeypatch, tmp_path, sigma, accepted, pdk_root):
    print(f"checking: offset sigma {sigma} mV from 8 seeds is {'accepted' if accepted else 'rejected'}")
    offsets = {"ss": _offsets_with_sigma(sigma), "ff": _offsets_with_sigma(2.0)}
    assert len(offsets["ss"]) == len(OFFSET_SEEDS)
    times = {name: 200.0 for name in CORNERS}
    monkeypatch.setattr(evaluate, "run_deck", _fake_decks(times, offsets))
    figures, _ = evaluate.simulate(tmp_path, tmp_path)
    assert math.isclose(figures["offset_sigma_ss_mv"], sigma)
    assert ("offset_sigma_ss_mv" not in judge(figures)) == accepted


def test_offset_sigma_needs_samples():
    print("checking: a NaN offset sample is an error")
    with pytest.raises(SimulationError):
        offset_sigma([1.0, float("nan"), 2.0])


# Broken results
@pytest.mark.parametrize("text,message", [
    ("t_pos_ps = 120.5\n", "missing t_neg_ps"),
    ("t_pos_ps = 120.5\nt_neg_ps = \n", "cannot read"),
    ("t_pos_ps = 120.5\nt_neg_ps = 1.2.3e\n", "cannot read"),
    ("t_pos_ps = nan\nt_neg_ps = 100\n", "nan"),
    ("t_pos_ps = inf\nt_neg_ps = 100\n", "inf"),
    ("", "missing"),
])
def test_garbled_figures_raise(text, message):
    print(f"checking: {text!r} raises ({message})")
    with pytest.raises(SimulationError, match=message):
        parse_figures(text, ["t_pos_ps", "t_neg_ps"])


class _FakeNgspice:
    """Replaces subprocess.run; writes a given log, or none, and returns a given exit code."""

    def __init__(self, text, code=0, keep_log=True):
        self.text, self.code, self.keep_log = text, code, keep_log

    def __call__(self, command, cwd, stdout, stderr):
        stdout.write(self.text)
        stdout.flush()
        if not self.keep_log:
            (Path(cwd) / (Path(command[-1]).stem + ".log")).unlink()
        return subprocess.CompletedProcess(command, self.code)


@pytest.mark.parametrize("fake,reason", [
    (_FakeNgspice("", keep_log=False), "no output"),
    (_FakeNgspice("q_pos = 1.08\nq_neg = garbage\n"), "cannot read"),
    (_FakeNgspice("q_pos = NaN\nq_neg = 0\n"), "nan"),
    (_FakeNgspice("q_neg = 0\n"), "missing q_pos"),
    (_FakeNgspice("q_pos = 1.08\nq_neg = 0\n", code=1), "exit 1"),
])
def test_broken_run_fails_candidate(monkeypatch, tmp_path, fake, reason, pdk_root):
    print(f"checking: a broken ngspice result fails the candidate ({reason})")
    monkeypatch.setattr(evaluate.subprocess, "run", fake)
    space = case_space()
    unit = space.snap(space.nominal_unit())
    outcome = evaluate.evaluate(Outcome(0, "initial", unit, space.widths(unit)), space, tmp_path, CASES)
    print("recorded:", outcome.error)
    assert outcome.failed and not outcome.feasible
    assert reason.lower() in outcome.error.lower()
    assert not outcome.figures


def test_judge_needs_every_figure():
    print("checking: a figure left out of a candidate's results is an error, not a pass")
    figures = passing_figures()
    del figures["t_flip_ps"]
    with pytest.raises(SimulationError):
        judge(figures)
    assert judge(passing_figures()) == []


def test_wrong_decision_is_infeasible(monkeypatch, tmp_path, pdk_root):
    print("checking: a wrong decision at one corner scores a full SAE window and breaks the limit")
    times = {name: 200.0 for name in CORNERS}
    fake = _fake_decks(times)

    def run_deck(folder, name, text, names, optional=()):
        result = fake(folder, name, text, names, optional)
        if name == "decide_ff":
            return {"q_pos": 0.0, "q_neg": 0.0}
        return result

    monkeypatch.setattr(evaluate, "run_deck", run_deck)
    figures, corners = evaluate.simulate(tmp_path, tmp_path)
    assert figures["t_decide_ps"] == evaluate.WRONG_DECISION_PS
    assert corners["wrong_decision"] == "ff"
    assert judge(figures) == ["t_decide_ps"]


def test_stuck_output_breaks_offset(monkeypatch, tmp_path, pdk_root):
    print("checking: an output that never flips during the offset search breaks the offset limit")
    times = {name: 200.0 for name in CORNERS}
    fake = _fake_decks(times)

    def run_deck(folder, name, text, names, optional=()):
        if name.startswith("offset_ff"):
            return {"offset_mv": 59.94, "q_high_steps": 0}
        return fake(folder, name, text, names, optional)

    monkeypatch.setattr(evaluate, "run_deck", run_deck)
    figures, corners = evaluate.simulate(tmp_path, tmp_path)
    assert figures["offset_sigma_ff_mv"] == evaluate.OFFSET_OUT_OF_RANGE_MV
    assert "offset_sigma_ff_mv" in judge(figures)
    assert "ff seed 1" in corners["offset_out_of_range"]
