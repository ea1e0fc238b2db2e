"""Additive Gaussian process."""

import numpy as np
from scipy.linalg import cho_factor, cho_solve
from scipy.optimize import minimize

LOG_BOUNDS_VARIANCE = (np.log(1e-3), np.log(10.0))
LOG_BOUNDS_LENGTH = (np.log(0.05), np.log(10.0))
LOG_BOUNDS_NOISE = (np.log(1e-6), np.log(0.3))


def _squared_distance(first, second):
    return (np.sum(first ** 2, 1)[:, None] + np.sum(second ** 2, 1)[None, :]
            - 2.0 * first @ second.T).clip(min=0.0)


class AdditiveGP:
    """Sum of one squared-exponential kernel per group of variables.

    Each group has its own variance and length scale, fitted with the noise by
    maximising the log marginal likelihood (MOSTAR, Section III.C).
    """

    def __init__(self, groups, restarts=3, seed=0):
        self.groups = [np.asarray(group, dtype=int) for group in groups]
        self.restarts = restarts
        self.seed = seed
        self.theta = None

    # Hyperparameter layout
    def _unpack(self, theta):
        count = len(self.groups)
        variance = np.exp(theta[:count])
        length = np.exp(theta[count:2 * count])
        noise = np.exp(theta[-1])
        return variance, length, noise

    def _components(self, first, second, theta):
        variance, length, _ = self._unpack(theta)
        return [variance[index] * np.exp(-0.5 * _squared_distance(first[:, group], second[:, group])
                                          / length[index] ** 2)
                for index, group in enumerate(self.groups)]

    def _negative_lml(self, theta):
        _, _, noise = self._unpack(theta)
        kernel = sum(self._components(self.x, self.x, theta)) + (noise + 1e-8) * np.eye(len(self.x))
        try:
            factor = cho_factor(kernel, lower=True)
        except np.linalg.LinAlgError:
            return 1e10
        alpha = cho_solve(factor, self.z)
        log_det = 2.0 * np.sum(np.log(np.diag(factor[0])))
        return 0.5 * self.z @ alpha + 0.5 * log_det + 0.5 * len(self.x) * np.log(2 * np.pi)

    def fit(self, x, y, theta=None):
        self.x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
        self.offset = float(np.mean(y))
        self.scale = float(np.std(y)) or 1.0
        self.z = (y - self.offset) / self.scale
        count = len(self.groups)

        if theta is None:
            bounds = [LOG_BOUNDS_VARIANCE] * count + [LOG_BOUNDS_LENGTH] * count + [LOG_BOUNDS_NOISE]
            rng = np.random.default_rng(self.seed)
            best = None

            # Restart from the usual guess, then from fixed-seed draws
            for attempt in range(self.restarts):
                if attempt == 0:
                    start = np.concatenate([
                        np.full(count, np.log(1.0 / count)),
                        [np.log(0.5 * np.sqrt(len(group))) for group in self.groups],
                        [np.log(1e-3)]])
                else:
                    start = np.array([rng.uniform(low, high) for low, high in bounds])
                start = np.clip(start, [b[0] for b in bounds], [b[1] for b in bounds])
                result = minimize(self._negative_lml, start, method="L-BFGS-B", bounds=bounds)
                if best is None or result.fun < best.fun:
                    best = result
            theta = best.x

        self.theta = np.asarray(theta, dtype=float)
        self._condition()
        return self

    def _condition(self):
        _, _, noise = self._unpack(self.theta)
        kernel = sum(self._components(self.x, self.x, self.theta)) + (noise + 1e-8) * np.eye(len(self.x))
        self.factor = cho_factor(kernel, lower=True)
        self.alpha = cho_solve(self.factor, self.z)

    def with_point(self, x, y):
        """The same hyperparameters, conditioned on one more (fantasy) point."""
        other = AdditiveGP(self.groups, self.restarts, self.seed)
        other.x = np.vstack([self.x, np.atleast_2d(x)])
        z = np.append(self.z, (y - self.offset) / self.scale)
        other.offset, other.scale, other.z = self.offset, self.scale, z
        other.theta = self.theta
        other._condition()
        return other

    def predict(self, x):
        x = np.atleast_2d(x)
        cross = sum(self._components(x, self.x, self.theta))
        mean = cross @ self.alpha
        solved = cho_solve(self.factor, cross.T)
        variance, _, _ = self._unpack(self.theta)
        prior = np.sum(variance)
        var = np.clip(prior - np.sum(cross * solved.T, 1), 1e-12, None)
        return self.offset + self.scale * mean, self.scale * np.sqrt(var)

    def component(self, x, index):
        """Posterior mean of one group's term, without the constant offset."""
        x = np.atleast_2d(x)
        cross = self._components(x, self.x, self.theta)[index]
        return self.scale * (cross @ self.alpha)
