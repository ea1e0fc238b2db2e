"""Read-failure probability against sense-enable delay."""
import numpy as np
from scipy.special import ndtr

BITS = 256


def bit_failure(dv, sigma_offset, sigma_noise):
    """Phi(-dV / sqrt(sigma_os^2 + sigma_n^2)) for one bit."""
    sigma = np.hypot(sigma_offset, sigma_noise)
    if not sigma > 0:
        raise ValueError("the offset and noise sigmas are both zero")
    return ndtr(-np.asarray(dv, dtype=float) / sigma)


def array_failure(p_bit, bits=BITS):
    """1 - (1 - p)^bits, kept accurate where p is far below 1/bits."""
    return -np.expm1(bits * np.log1p(-np.asarray(p_bit, dtype=float)))


def delay_for(delay, probability, target):
    """Shortest delay from which the probability stays at or below target, or None."""
    above = np.nonzero(np.asarray(probability) > target)[0]
    if not len(above):
        return float(delay[0])
    last = above[-1]
    if last == len(delay) - 1:
        return None

    # Interpolate in the logarithm, in which the tail is nearly straight
    low, high = np.log(probability[last]), np.log(max(probability[last + 1], 1e-300))
    share = (low - np.log(target)) / (low - high) if low != high else 1.0
    return float(delay[last] + share * (delay[last + 1] - delay[last]))
