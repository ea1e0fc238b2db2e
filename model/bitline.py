"""Bitline development of a read."""
import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import RegularGridInterpolator

from model.decks import ModelError


class CellCurrent:
    """I_cell(V_WL, V_BL), interpolated in the table of the cell's DC sweep."""

    def __init__(self, wordline, bitline, current):
        self.wordline = np.asarray(wordline, dtype=float)
        self.bitline = np.asarray(bitline, dtype=float)
        self.table = RegularGridInterpolator((self.wordline, self.bitline), np.asarray(current, dtype=float))

    def __call__(self, v_wordline, v_bitline):
        # Hold levels outside the sweep at its edge
        v_wordline = np.clip(v_wordline, self.wordline[0], self.wordline[-1])
        v_bitline = np.clip(v_bitline, self.bitline[0], self.bitline[-1])
        return self.table(np.column_stack(np.broadcast_arrays(v_wordline, v_bitline)))


def cumulative(time, values):
    """Running trapezoid integral from the first point."""
    steps = 0.5 * (values[1:] + values[:-1]) * np.diff(time)
    return np.concatenate([[0.0], np.cumsum(steps)])


def falling_ramp(time, v_bitline, high, low, *others):
    """The falling ramp of a driven bitline, checked to cross both levels, with other records cut alike."""
    falling = np.nonzero(np.diff(v_bitline) < 0)[0]
    if not len(falling):
        raise ModelError("the bitline never falls in the capacitance run")
    start, stop = falling[0], falling[-1] + 1
    ramp = [np.asarray(values, dtype=float)[start:stop + 1] for values in (time, v_bitline, *others)]

    # Allow a microvolt for the leakage drop across the switch on BLB's source
    if ramp[1][0] < high - 1e-6 or ramp[1][-1] > low:
        raise ModelError(f"the bitline ramp runs from {ramp[1][0]:.3f} to {ramp[1][-1]:.3f} V, "
                         f"not across {high:.3f} to {low:.3f} V")
    return ramp


def between(v_bitline, values, high, low):
    """Change of values while the falling bitline goes from high to low."""
    # The ramp falls, so reverse it for interpolation by voltage
    at_low, at_high = np.interp([low, high], v_bitline[::-1], values[::-1])
    return at_low - at_high


def bitline_capacitance(time, v_bitline, i_bitline, high, low):
    """C_BL as the charge taken from the bitline between two levels of its falling ramp, over the swing."""
    time, v_bitline, i_bitline = falling_ramp(time, v_bitline, high, low, i_bitline)
    capacitance = between(v_bitline, cumulative(time, i_bitline), high, low) / (high - low)
    if not capacitance > 0:
        raise ModelError(f"the bitline gave back charge as it fell ({capacitance * 1e15:.3g} fF)")
    return capacitance


def coupling_capacitance(time, v_bitline, i_other, high, low):
    """Capacitance from the ramped bitline to the other one, held: the charge its source gives over the swing."""
    time, v_bitline, i_other = falling_ramp(time, v_bitline, high, low, i_other)
    return -between(v_bitline, cumulative(time, i_other), high, low) / (high - low)


def floating_load(time, v_bitline, v_other, i_bitline, high, low):
    """C_BL with the other bitline floating, and the share k of the ramp that the floating bitline follows."""
    time, v_bitline, v_other, i_bitline = falling_ramp(time, v_bitline, high, low, v_other, i_bitline)
    capacitance = between(v_bitline, cumulative(time, i_bitline), high, low) / (high - low)
    if not capacitance > 0:
        raise ModelError(f"the bitline gave back charge as it fell ({capacitance * 1e15:.3g} fF)")
    follow = -between(v_bitline, v_other, high, low) / (high - low)
    if not 0 <= follow < 1:
        raise ModelError(f"the floating bitline moved by {follow * 100:.3g} % of the driven one")
    return capacitance, follow


def coupling_charge(time, v_wordline, i_bitline, i_bitline_b, current, vdd):
    """Charge that each bitline gives the cell through its wordline coupling, against wordline level.

    The bitlines are held at VDD while the wordline ramps, so the conduction current at VDD is taken
    out of BL's current and the rest is displacement current.
    """
    rising = np.nonzero(np.diff(v_wordline) > 0)[0]
    if not len(rising):
        raise ModelError("the wordline never rises in the coupling run")
    start, stop = rising[0], rising[-1] + 1
    displacement = i_bitline - current(v_wordline, vdd)
    charge = cumulative(time, displacement)[start:stop + 1]
    charge_b = cumulative(time, i_bitline_b)[start:stop + 1]
    levels = v_wordline[start:stop + 1]
    if levels[-1] < 0.99 * vdd:
        raise ModelError(f"the coupling run's wordline stops at {levels[-1]:.3f} V")
    return levels, charge - charge[0], charge_b - charge_b[0]


def differential(taken, taken_b, c_bl, c_blb, follow):
    """BLB - BL for the charges taken from BL and BLB, with BLB floating."""
    return (1 - follow) * (taken + follow * taken_b) / c_bl - taken_b / c_blb


def develop(time, v_wordline, current, c_bl, vdd, coupling=None, c_blb=None, follow=0.0):
    """dV(t) = (1 - k) (Q_A + k Q_B) / C_BL - Q_B / C_BLB, where

    Q_A = integral of I_cell(V_WL, V_BL) dt + Q_BL(V_WL) and Q_B = Q_BLB(V_WL).

    Both bitlines float. C_BL is BL's capacitance with BLB floating, k the share of BL's swing that
    the floating BLB follows, and C_BLB is BLB's capacitance with BL held. They come from the two
    nodes' charge balance, C_BL,held dV_BL - C_c dV_BLB = -Q_A and C_BLB dV_BLB - C_c dV_BL = -Q_B,
    with k = C_c / C_BLB and C_BL = C_BL,held - k C_c. BL itself is at
    V_BL = VDD - (Q_A + k Q_B) / C_BL, which feeds back into the cell current, and the integral
    runs from the start of the wordline record. With k = 0 and C_BLB = C_BL this is
    dV = (Q_A - Q_B) / C_BL, BLB held apart from its own coupling charge.
    coupling is (wordline levels, Q_BL, Q_BLB) from coupling_charge, or None. c_blb defaults to c_bl.
    """
    time = np.asarray(time, dtype=float)
    v_wordline = np.asarray(v_wordline, dtype=float)
    c_blb = c_bl if c_blb is None else c_blb
    if coupling is None:
        levels, charge, charge_b = np.array([0.0, vdd]), np.zeros(2), np.zeros(2)
    else:
        levels, charge, charge_b = coupling

    def wordline(moment):
        return np.interp(moment, time, v_wordline)

    def slope(moment, drawn):
        level = wordline(moment)
        taken = drawn[0] + np.interp(level, levels, charge)
        v_bitline = vdd - (taken + follow * np.interp(level, levels, charge_b)) / c_bl
        return [float(current(level, v_bitline)[0])]

    # Steps no longer than the record's own, so the wordline edge is followed
    step = max(float(np.min(np.diff(time))), (time[-1] - time[0]) * 1e-5)
    solution = solve_ivp(slope, (time[0], time[-1]), [0.0], t_eval=time, max_step=4 * step,
                         rtol=1e-6, atol=1e-21)
    if not solution.success:
        raise ModelError(f"the bitline integration failed: {solution.message}")
    taken = solution.y[0] + np.interp(v_wordline, levels, charge)
    return differential(taken, np.interp(v_wordline, levels, charge_b), c_bl, c_blb, follow)


def crossing(time, values, level):
    """First time that values rise through level, interpolated."""
    above = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    if not len(above):
        raise ModelError(f"the wordline never rises through {level:.3f} V")
    index = above[0]
    return time[index] + (level - values[index]) * (time[index + 1] - time[index]) / (values[index + 1] - values[index])
