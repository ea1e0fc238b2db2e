"""Additive model and acquisition on a known function."""

import numpy as np

from sizer.acquire import Acquisition, probability_feasible
from sizer.evaluate import CONSTRAINTS, Outcome, judge
from sizer.gp import AdditiveGP
from sizer.optimise import fit_models, incumbent, run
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


# The energy's own minimum has x0 = 0.3, and the decision limit needs x0 >= 0.85, so the
# constrained minimum is 0.3025 and the initial design holds infeasible points below it.
EDGE = 0.85
DECISION_LIMIT = next(constraint.limit for constraint in CONSTRAINTS if constraint.name == "t_decide_ps")
CONSTRAINED_BEST = WEIGHTS[0] * (EDGE - CENTRES[0]) ** 2


def _binding_evaluator(outcome):
    value = float(known(outcome.unit)[0])
    decide = DECISION_LIMIT * (1.0 + EDGE - outcome.unit[0])
    outcome.figures = passing_figures(e_column_fj=value, t_decide_ps=decide)
    outcome.broken = judge(outcome.figures)
    return outcome


def test_loop_respects_binding_constraint():
    print(f"checking: with the energy's minimum infeasible, the loop ends near the constrained minimum "
          f"{CONSTRAINED_BEST:.4f} on a feasible point")
    space = UnitSpace(GROUPS)
    outcomes = run(space, _binding_evaluator, initial=20, guided=15, workers=3, seed=1,
                   report=lambda outcome: None)
    assert len(outcomes) == 35
    guided = outcomes[20:]
    feasible_guided = sum(outcome.feasible for outcome in guided)
    initial = min(o.figures["e_column_fj"] for o in outcomes[:20] if o.feasible)
    overall = min(o.figures["e_column_fj"] for o in outcomes)
    chosen = incumbent(outcomes)
    print(f"best feasible of the initial design {initial:.4f}, chosen {chosen.figures['e_column_fj']:.4f} "
          f"({'feasible' if chosen.feasible else 'infeasible'}), best of all points {overall:.4f}, "
          f"{feasible_guided} of {len(guided)} guided points feasible")

    optimum = _binding_evaluator(Outcome(-1, "check", CENTRES.copy(), list(CENTRES)))
    assert optimum.figures["e_column_fj"] == 0.0 and not optimum.feasible, "the constraint must bind"
    assert overall < CONSTRAINED_BEST, "infeasible points of lower energy must be among the candidates"
    assert chosen.feasible
    assert chosen.figures["e_column_fj"] < CONSTRAINED_BEST + 0.03
    assert chosen.figures["e_column_fj"] < initial
    assert feasible_guided >= 10


def test_acquisition_keeps_feasibility_factor():
    print("checking: with a feasible point known, an infeasible point of lower predicted energy scores lower")
    rng = np.random.default_rng(8)
    x = rng.random((60, 6))
    objective = AdditiveGP(GROUPS, seed=2).fit(x, known(x))
    decide = AdditiveGP(GROUPS, seed=2).fit(x, np.log(DECISION_LIMIT * (1.0 + EDGE - x[:, 0])))
    best = float(known(x[x[:, 0] >= EDGE]).min())
    acquisition = Acquisition(objective, [(decide, np.log(DECISION_LIMIT))], best=best)
    infeasible, feasible = CENTRES.copy()[None, :], CENTRES.copy()[None, :]
    feasible[0, 0] = 0.95
    print(f"  infeasible {acquisition(infeasible)[0]:.3g}, feasible {acquisition(feasible)[0]:.3g}")
    assert acquisition(feasible)[0] > acquisition(infeasible)[0]


def test_improvement_measured_from_best_feasible():
    print("checking: the improvement is measured from the best feasible energy, not the best of all points")
    space = UnitSpace(GROUPS)
    outcomes = [_binding_evaluator(Outcome(index, "initial", point, list(point)))
                for index, point in enumerate(space.latin_hypercube(20, seed=1))]
    feasible = min(o.figures["e_column_fj"] for o in outcomes if o.feasible)
    overall = min(o.figures["e_column_fj"] for o in outcomes)
    _, _, best = fit_models(space, outcomes, seed=1)
    print(f"  reference {best:.4f}, best feasible {feasible:.4f}, best of all {overall:.4f}")
    assert overall < feasible and best == feasible
