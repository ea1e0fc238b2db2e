"""Sizing loop."""

import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from .acquire import Acquisition, optimise
from .evaluate import CONSTRAINTS, OBJECTIVE, Outcome
from .gp import AdditiveGP


def _transform(value, limit):
    return math.log(max(value, 0.01 * limit))


def violation(outcome):
    """How far a candidate is from feasible, in summed log ratios; a failed one is infinitely far."""
    if outcome.failed:
        return math.inf
    return sum(max(0.0, math.log(max(outcome.figures[c.name], 1e-12) / c.limit)) for c in CONSTRAINTS)


def incumbent(outcomes):
    feasible = [o for o in outcomes if o.feasible]
    if feasible:
        return min(feasible, key=lambda o: o.figures[OBJECTIVE])
    return min(outcomes, key=violation)


def fit_models(space, outcomes, seed):
    """One additive GP per constraint and one for the objective."""
    x = np.array([o.unit for o in outcomes])
    succeeded = [o for o in outcomes if not o.failed]
    constraints = []

    # Constraints, with failed candidates set to the worst value seen
    for constraint in CONSTRAINTS:
        values = [_transform(o.figures[constraint.name], constraint.limit) for o in succeeded]
        worst = max(values) if values else math.log(10 * constraint.limit)
        y = [worst if o.failed else _transform(o.figures[constraint.name], constraint.limit)
             for o in outcomes]
        model = AdditiveGP(space.group_index, seed=seed).fit(x, y)
        constraints.append((model, math.log(constraint.limit)))

    # Objective, from the candidates that simulated
    objective, best = None, None
    if len(succeeded) >= 3:
        objective = AdditiveGP(space.group_index, seed=seed).fit(
            np.array([o.unit for o in succeeded]), [o.figures[OBJECTIVE] for o in succeeded])
        feasible = [o.figures[OBJECTIVE] for o in outcomes if o.feasible]
        best = min(feasible) if feasible else None
    return objective, constraints, best


def propose(space, outcomes, count, rng, seed):
    """A batch of points, each next one chosen against the model's own prediction of the last."""
    objective, constraints, best = fit_models(space, outcomes, seed)
    start = incumbent(outcomes).unit
    seen = [o.unit for o in outcomes]
    batch = []

    for _ in range(count):
        acquisition = Acquisition(objective, constraints, best if objective else None)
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
        jobs = [Outcome(start + offset, phase, point, space.widths(point))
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
