"""Standby current and storage-node check."""
import csv
import os
import sys

import numpy as np

from measure.waves import WaveError, charge, read_raw, vector

SUPPLIES = ["ctrl", "dec", "array", "pre", "sa", "wd"]
AVERAGE_NS = 10.0
SETTLE_NS = 20.0
RAIL_SHARE = 0.10


def read_nodes(path):
    """Storage nodes and the level each must hold."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
        nodes = [(row["node"].lower(), int(row["level"])) for row in rows]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from error
    except (KeyError, ValueError) as error:
        raise WaveError(f"{path}: garbled node list") from error
    if not nodes:
        raise WaveError(f"{path}: no nodes")
    return nodes


def measure(raw_path, nodes_path, vdd):
    """Average supply current over the last 10 ns, after every node is checked at a rail."""
    waves = read_raw(raw_path)
    time = vector(waves, "time")
    stop = time[-1]
    start = stop - AVERAGE_NS * 1e-9

    # Keep the reset pulse and its settling out of the average
    if start < SETTLE_NS * 1e-9 or start < time[0]:
        raise WaveError(f"the record ends at {stop * 1e9:.1f} ns, too short for a {AVERAGE_NS:.0f} ns average "
                        f"that starts at {SETTLE_NS:.0f} ns or later")

    # Check every storage node at the start of the window
    worst = 0.0
    for node, level in read_nodes(nodes_path):
        value = float(np.interp(start, time, vector(waves, node)))
        distance = abs(value - (vdd if level else 0.0))
        worst = max(worst, distance)
        if distance > RAIL_SHARE * vdd:
            raise WaveError(f"{node} is at {value:.3f} V, not within 10 % of its rail")

    # Average the supply current
    total = sum(charge(time, -vector(waves, f"v{name}#branch"), start, stop) for name in SUPPLIES)
    return {"i_standby_ua": total / (stop - start) * 1e6, "v_rail_error_max_v": worst}


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"standby measure: no usable SIGNOFF_VDD ({error})", file=sys.stderr)
        return 1
    try:
        figures = measure(os.path.join(run_dir, "standby.raw"), os.path.join("benches", "standby_nodes.csv"), vdd)
    except WaveError as error:
        print(f"standby measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
