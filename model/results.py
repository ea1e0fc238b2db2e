"""Tables and figures that the model's decks write."""
import math
import re

import numpy as np

from model.decks import ModelError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_table(path, columns, rows=2):
    """Columns of an ngspice wrdata file with vector names, by name, as float arrays of at least rows values."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    if len(lines) < rows + 1:
        raise ModelError(f"{path}: {max(len(lines) - 1, 0)} rows, fewer than {rows}")
    names = [name.lower() for name in lines[0]]
    missing = [name for name in columns if name not in names]
    if missing:
        raise ModelError(f"{path}: no column {', '.join(missing)} (only {', '.join(names)})")
    try:
        values = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise ModelError(f"{path}: garbled number ({error})") from error
    if values.ndim != 2 or values.shape[1] != len(names):
        raise ModelError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{path}: a value is not finite")
    return {name: values[:, names.index(name)] for name in columns}


def read_grid(path, vdd):
    """The cell current table: wordline and bitline axes and the current on their grid."""
    table = read_table(path, ["v(wl)", "v(bl)", "i_cell", "v(xcell.q)"])
    wordline = np.unique(np.round(table["v(wl)"], 9))
    bitline = np.unique(np.round(table["v(bl)"], 9))
    if len(wordline) < 3 or len(bitline) < 3 or len(wordline) * len(bitline) != len(table["i_cell"]):
        raise ModelError(f"{path}: {len(table['i_cell'])} points do not fill a grid of "
                         f"{len(wordline)} wordline by {len(bitline)} bitline levels")
    order = np.lexsort((table["v(bl)"], table["v(wl)"]))
    current = table["i_cell"][order].reshape(len(wordline), len(bitline))

    # A cell that flipped during the sweep reads a 1 on the BL side
    if np.max(table["v(xcell.q)"]) > vdd / 2:
        raise ModelError(f"{path}: the cell flipped during the sweep (low node at "
                         f"{np.max(table['v(xcell.q)']):.3f} V)")
    if wordline[-1] < 0.99 * vdd or bitline[-1] < 0.99 * vdd:
        raise ModelError(f"{path}: the sweep stops short of VDD")
    return wordline, bitline, current


def read_offsets(log):
    """Offsets of the four columns that an offset run printed, in mV; 999 where the bracket failed."""
    found = re.findall(rf"(?m)^column (\d) offset_mv = ({NUMBER})\s*$", log)
    if len(found) != 4 or sorted(int(column) for column, _ in found) != [0, 1, 2, 3]:
        raise ModelError(f"the offset run printed {len(found)} column offsets, not 4")
    offsets = [float(value) for _, value in found]
    if not all(map(math.isfinite, offsets)):
        raise ModelError(f"the offset run printed an offset that is not a number ({offsets})")
    return offsets
