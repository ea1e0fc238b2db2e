"""Additive model and acquisition on a known function."""

import numpy as np

from sizer.acquire import Acquisition, probability_feasible
from sizer.evaluate import judge
from sizer.gp import AdditiveGP
from sizer.optimise import run
from test_sizer_common import UnitSpace, passing_figures

GROUPS = [[0, 1], [2, 3], [4, 5]]
CENTRES = np.array([0.3, 0.7, 0.6, 0.2, 0.5, 0.8])
WEIGHTS = [1.0, 2.0, 0.5]


def component(x, index):
    group = GROUPS[index]
    return WEIGHTS[index] * np.sum((np.atleast_2d(x)[:, group] - CENTRES[group]) ** 2, 1)


def known(x):
    return sum(component(x, index) for index in range(len(GROUPS)))


def test_components_recovered():
    print("checking: each fitted additive term matches the true one on held-back points")
    rng = np.random.default_rng(11)
    train, held = rng.random((60, 6)), rng.random((40, 6))
    model = AdditiveGP(GROUPS, seed=2).fit(train, known(train))

    mean, _ = model.predict(held)
    total_error = np.sqrt(np.mean((mean - known(held)) ** 2)) / np.std(known(held))
    print(f"total: relative RMS error {total_error:.3f}")
    assert total_error < 0.1

    # Terms are known up to a constant, so compare them after centring
    for index in range(len(GROUPS)):
        fitted = model.component(held, index)
        true = component(held, index)
        error = np.sqrt(np.mean(((fitted - fitted.mean()) - (true - true.mean())) ** 2)) / np.std(true)
        print(f"group {index}: relative RMS error {error:.3f}")
        assert error < 0.2


def test_feasibility_product():
    print("checking: the feasibility product is high inside and low outside a known constraint")
    rng = np.random.default_rng(4)
    x = rng.random((50, 6))
    model = AdditiveGP(GROUPS, seed=2).fit(x, x[:, 0])
    acquisition = Acquisition(None, [(model, 0.5)])
    inside, outside = np.full((1, 6), 0.5), np.full((1, 6), 0.5)
    inside[0, 0], outside[0, 0] = 0.1, 0.9
    assert acquisition(inside)[0] > 0.9 and acquisition(outside)[0] < 0.1
    assert np.allclose(probability_feasible([(model, 0.5)], inside), acquisition(inside))


def test_loop_finds_known_optimum():
    print("checking: 20 initial and 15 guided points get within 0.05 of the known minimum 0")
    space = UnitSpace(GROUPS)

    def evaluator(outcome):
        # Energy is the known function, with one constraint that holds around the optimum
        value = float(known(outcome.unit)[0])
        decide = 200.0 + 200.0 * abs(outcome.unit[4] - 0.5)
        outcome.figures = passing_figures(e_read_fj=value, t_decide_ps=decide)
        outcome.broken = judge(outcome.figures)
        return outcome

    outcomes = run(space, evaluator, initial=20, guided=15, workers=3, seed=1, report=lambda o: None)
    assert len(outcomes) == 35
    initial = min(o.figures["e_read_fj"] for o in outcomes[:20] if o.feasible)
    best = min(o.figures["e_read_fj"] for o in outcomes if o.feasible)
    print(f"best of the initial design {initial:.3f}, best found {best:.3f}")
    assert best < 0.05
    assert best < initial
