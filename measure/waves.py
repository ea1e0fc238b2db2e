"""ngspice raw files and edge finding."""
import numpy as np


class WaveError(Exception):
    """A waveform file or vector that cannot be used."""


def _name(raw_name):
    """Plain lower-case vector name: v(x.y) and x.y both give x.y."""
    name = raw_name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    if name.startswith("i(") and name.endswith(")"):
        name = name[2:-1] + "#branch"
    return name


def read_raw(path):
    """Vectors of a real binary ngspice raw file, by plain name."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from error

    # Parse the header
    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise WaveError(f"{path}: header ends before the data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            try:
                count = int(header.get("no. variables", ""))
            except ValueError as error:
                raise WaveError(f"{path}: no variable count before the variable list") from error
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise WaveError(f"{path}: header ends inside the variable list")
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise WaveError(f"{path}: garbled variable line")
                names.append(_name(fields[1]))
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            kind = line[:-1].lower()
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip().lower()] = value.strip()

    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError) as error:
        raise WaveError(f"{path}: no variable or point count") from error
    if "complex" in header.get("flags", ""):
        raise WaveError(f"{path}: complex data is not a transient")
    if count != len(names) or count < 2 or points < 2:
        raise WaveError(f"{path}: {count} variables, {points} points")

    # Read the values
    if kind != "binary":
        raise WaveError(f"{path}: ASCII raw files are not read; set filetype=binary")
    expected = count * points * 8
    if len(data) - position < expected:
        raise WaveError(f"{path}: {len(data) - position} bytes of data, {expected} expected")
    values = np.frombuffer(data, dtype="<f8", count=count * points, offset=position)
    values = values.reshape(points, count)

    if not np.all(np.isfinite(values)):
        raise WaveError(f"{path}: a value is not finite")
    time = values[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return {name: values[:, column].copy() for column, name in enumerate(names)}


def write_raw(path, vectors):
    """Binary raw file of named real vectors, time first."""
    names = list(vectors)
    if names[0] != "time":
        raise WaveError("the first vector must be time")
    points = len(vectors["time"])
    lines = ["Title: written by measure.waves", "Date: none", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if index == 0 else ("current" if name.endswith("#branch") else "voltage")
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Binary:")
    block = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\n").encode())
        handle.write(block.astype("<f8").tobytes())


def vector(waves, name):
    """One vector, or a WaveError naming what is missing."""
    try:
        return waves[name.lower()]
    except KeyError as error:
        raise WaveError(f"vector {name} is missing") from error


def crossings(time, values, level, direction=0, start=None, stop=None):
    """Interpolated times at which values cross level: +1 rising, -1 falling, 0 either."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    found = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    if start is not None:
        found = found[found >= start]
    if stop is not None:
        found = found[found <= stop]
    return found


def value_at(time, values, when):
    """Linear interpolation of values at a time inside the record."""
    if when < time[0] or when > time[-1]:
        raise WaveError(f"time {when:.4g} s is outside the record")
    return float(np.interp(when, time, values))


def charge(time, current, start, stop):
    """Integral of current from start to stop, trapezoidal, with the ends interpolated."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise WaveError(f"window {start:.4g} to {stop:.4g} s is outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    return float(np.sum((i[1:] + i[:-1]) * np.diff(t)) / 2)
