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


def bitline_capacitance(time, v_bitline, i_bitline, high, low):
    """C_BL as the charge taken from the bitline between two levels of its falling ramp, over the swing."""
    falling = np.nonzero(np.diff(v_bitline) < 0)[0]
    if not len(falling):
        raise ModelError("the bitline never falls in the capacitance run")
    start, stop = falling[0], falling[-1] + 1
    time, v_bitline, i_bitline = time[start:stop + 1], v_bitline[start:stop + 1], i_bitline[start:stop + 1]
    if v_bitline[0] < high or v_bitline[-1] > low:
        raise ModelError(f"the bitline ramp runs from {v_bitline[0]:.3f} to {v_bitline[-1]:.3f} V, "
                         f"not across {high:.3f} to {low:.3f} V")
    charge = cumulative(time, i_bitline)

    # The ramp falls, so reverse it for interpolation by voltage
    taken = np.interp([low, high], v_bitline[::-1], charge[::-1])
    capacitance = (taken[0] - taken[1]) / (high - low)
    if not capacitance > 0:
        raise ModelError(f"the bitline gave back charge as it fell ({capacitance * 1e15:.3g} fF)")
    return capacitance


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


def develop(time, v_wordline, current, c_bl, vdd, coupling=None):
    """dV(t) = (1/C_BL) [ integral of I_cell(V_WL, V_BL) dt + Q_BL(V_WL) - Q_BLB(V_WL) ].

    The integral runs from the start of the wordline record on the discharging bitline, whose
    level V_BL = VDD - (integral + Q_BL) / C_BL feeds back into the cell current. The other
    bitline stays at VDD behind the cell's high side, apart from its own coupling charge.
    coupling is (wordline levels, Q_BL, Q_BLB) from coupling_charge, or None.
    """
    time = np.asarray(time, dtype=float)
    v_wordline = np.asarray(v_wordline, dtype=float)
    if coupling is None:
        levels, charge, charge_b = np.array([0.0, vdd]), np.zeros(2), np.zeros(2)
    else:
        levels, charge, charge_b = coupling

    def wordline(moment):
        return np.interp(moment, time, v_wordline)

    def slope(moment, drawn):
        level = wordline(moment)
        v_bitline = vdd - (drawn[0] + np.interp(level, levels, charge)) / c_bl
        return [float(current(level, v_bitline)[0])]

    # Steps no longer than the record's own, so the wordline edge is followed
    step = max(float(np.min(np.diff(time))), (time[-1] - time[0]) * 1e-5)
    solution = solve_ivp(slope, (time[0], time[-1]), [0.0], t_eval=time, max_step=4 * step,
                         rtol=1e-6, atol=1e-21)
    if not solution.success:
        raise ModelError(f"the bitline integration failed: {solution.message}")
    drawn = solution.y[0]
    return (drawn + np.interp(v_wordline, levels, charge) - np.interp(v_wordline, levels, charge_b)) / c_bl


def crossing(time, values, level):
    """First time that values rise through level, interpolated."""
    above = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    if not len(above):
        raise ModelError(f"the wordline never rises through {level:.3f} V")
    index = above[0]
    return time[index] + (level - values[index]) * (time[index + 1] - time[index]) / (values[index + 1] - values[index])
