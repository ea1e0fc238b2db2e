"""Constrained acquisition, optimised group by group."""

import numpy as np
from scipy.stats import norm

RANDOM_PER_GROUP = 256
LOCAL_PER_GROUP = 256
LOCAL_STEP = 0.08
SWEEPS = 2


def probability_feasible(constraints, x):
    """Product over the (model, limit) pairs of P(value <= limit)."""
    product = np.ones(len(np.atleast_2d(x)))
    for model, limit in constraints:
        mean, sd = model.predict(x)
        product *= norm.cdf((limit - mean) / sd)
    return product


def expected_improvement(mean, sd, best):
    gap = best - mean
    score = gap / sd
    return gap * norm.cdf(score) + sd * norm.pdf(score)


class Acquisition:
    """Feasibility first, then constrained expected improvement (MOSTAR, Section III.D)."""

    def __init__(self, objective, constraints, best=None):
        self.objective = objective
        self.constraints = constraints
        self.best = best

    def __call__(self, x):
        feasible = probability_feasible(self.constraints, x)
        if self.best is None:
            return feasible
        mean, sd = self.objective.predict(x)
        return expected_improvement(mean, sd, self.best) * feasible


def optimise(acquisition, groups, incumbent, rng, sweeps=SWEEPS):
    """Block coordinate search: each group's block is searched with the rest held fixed.

    The additive model makes each block search a low-dimensional one (MOSTAR, Section III.C).
    """
    point = np.array(incumbent, dtype=float)
    score = float(acquisition(point[None, :])[0])

    for _ in range(sweeps):
        for group in groups:
            # Random block values plus local steps around the current block
            size = len(group)
            block = np.vstack([
                rng.random((RANDOM_PER_GROUP, size)),
                np.clip(point[group] + LOCAL_STEP * rng.standard_normal((LOCAL_PER_GROUP, size)), 0, 1),
            ])
            trial = np.repeat(point[None, :], len(block), 0)
            trial[:, group] = block
            values = acquisition(trial)
            best = int(np.argmax(values))
            if values[best] > score:
                point, score = trial[best], float(values[best])
    return point, score
