"""Sizing loop."""

import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from .acquire import Acquisition, optimise
from .evaluate import CONSTRAINTS, OBJECTIVE, Outcome
from .gp import AdditiveGP


def _transform(constraint, value):
    if constraint.scale == "linear":
        return value
    return math.log(max(value, 0.01 * constraint.limit))


def _limit(constraint):
    return constraint.limit if constraint.scale == "linear" else math.log(constraint.limit)


def violation(outcome):
    """How far a candidate is from feasible, in limits. A failed one is infinitely far."""
    if outcome.failed:
        return math.inf
    total = 0.0
    for constraint in CONSTRAINTS:
        value = outcome.figures.get(constraint.name)
        if value is None:
            total += 1.0
        else:
            total += max(0.0, (value - constraint.limit) / abs(constraint.limit))
    return total


def incumbent(outcomes):
    """The feasible candidate of least energy, or else the one closest to feasible."""
    feasible = [outcome for outcome in outcomes if outcome.feasible]
    if feasible:
        return min(feasible, key=lambda outcome: outcome.figures[OBJECTIVE])
    return min(outcomes, key=violation)


def fit_models(space, outcomes, seed):
    """One additive model per constraint and one for the objective."""
    x = np.array([outcome.unit for outcome in outcomes])
    succeeded = [outcome for outcome in outcomes if not outcome.failed]
    constraints = []

    # A candidate without the figure is modelled as infeasible and worse than any seen.
    for constraint in CONSTRAINTS:
        seen = [_transform(constraint, outcome.figures[constraint.name]) for outcome in succeeded
                if constraint.name in outcome.figures]
        span = max(seen) - min(seen) if len(seen) > 1 else 0.0
        worst = max(seen + [_limit(constraint)]) + max(span, 1.0) * 0.1
        y = [_transform(constraint, outcome.figures[constraint.name])
             if constraint.name in outcome.figures else worst for outcome in outcomes]
        model = AdditiveGP(space.group_index, seed=seed).fit(x, y)
        constraints.append((model, _limit(constraint)))

    # Objective, from the candidates that simulated
    objective, best = None, None
    if len(succeeded) >= 3:
        objective = AdditiveGP(space.group_index, seed=seed).fit(
            np.array([outcome.unit for outcome in succeeded]),
            [outcome.figures[OBJECTIVE] for outcome in succeeded])
        feasible = [outcome.figures[OBJECTIVE] for outcome in outcomes if outcome.feasible]
        best = min(feasible) if feasible else None
    return objective, constraints, best


def propose(space, outcomes, count, rng, seed):
    """A batch of points, each next one chosen against the model's own prediction of the last."""
    objective, constraints, best = fit_models(space, outcomes, seed)
    start = incumbent(outcomes).unit
    seen = [outcome.unit for outcome in outcomes]
    batch = []

    for _ in range(count):
        acquisition = Acquisition(objective, constraints, best)
        point, _ = optimise(acquisition, space.group_index, start, rng)
        point = space.snap(point)
        while any(np.allclose(point, other) for other in seen + batch):
            point = space.snap(np.clip(point + 0.05 * rng.standard_normal(len(point)), 0, 1))
        batch.append(point)

        # Believe the model at the new point so the next one goes elsewhere
        constraints = [(model.with_point(point, model.predict(point)[0][0]), limit)
                       for model, limit in constraints]
        if objective is not None:
            objective = objective.with_point(point, objective.predict(point)[0][0])
    return batch


def run(space, evaluator, initial=20, guided=40, workers=3, seed=1, report=print, after_batch=None):
    """Latin hypercube start, then guided batches of one candidate per worker."""
    rng = np.random.default_rng(seed)
    outcomes = []

    def launch(points, phase):
        start = len(outcomes)
        jobs = [Outcome(start + offset, phase, point, space.values(point))
                for offset, point in enumerate(points)]
        with ThreadPoolExecutor(max_workers=workers) as pool:
            for outcome in pool.map(evaluator, jobs):
                outcomes.append(outcome)
                report(outcome)
        if after_batch is not None:
            after_batch(outcomes)

    # Initial design
    launch([space.snap(point) for point in space.latin_hypercube(initial, seed)], "initial")

    # Guided batches
    remaining = guided
    while remaining > 0:
        count = min(workers, remaining)
        launch(propose(space, outcomes, count, rng, seed), "guided")
        remaining -= count
    return outcomes
