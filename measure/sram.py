"""Whole-circuit read and write figures."""
import csv
import os
import sys

import numpy as np

from measure.waves import WaveError, charge, crossings, read_raw, value_at, vector

COLUMNS = 16
ROWS = 16
SUPPLIES = ["ctrl", "dec", "array", "pre", "sa", "wd"]
FLIP_COLUMNS = (0, 15)
RESTORE_MV = 20.0
FAIL_NS = 999.0


def read_sequence(path):
    """Accesses of the bench, in order."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from error
    accesses = []
    for row in rows:
        try:
            accesses.append({"kind": row["kind"], "row": int(row["row"]), "data": int(row["data"], 16),
                             "timed": row["timed"] == "1", "edge": float(row["edge_ns"]) * 1e-9})
        except (KeyError, ValueError) as error:
            raise WaveError(f"{path}: garbled access {row}") from error
        if accesses[-1]["kind"] not in ("read", "write"):
            raise WaveError(f"{path}: unknown access kind {row['kind']}")
        if not 0 <= accesses[-1]["row"] < ROWS or not 0 <= accesses[-1]["data"] < 1 << COLUMNS:
            raise WaveError(f"{path}: access out of range {row}")
    if not accesses:
        raise WaveError(f"{path}: no accesses")
    return accesses


def clock_edges(waves, vdd, accesses):
    """E0, E1, E2 and E3 of every access at the IP's clock pin."""
    time = vector(waves, "time")
    rising = crossings(time, vector(waves, "clk_ip"), vdd / 2, +1)
    edges = []
    for access in accesses:
        later = np.nonzero(rising > access["edge"] - 0.3e-9)[0]
        if len(later) < 4:
            raise WaveError(f"the record ends before the access at {access['edge'] * 1e9:.1f} ns finishes")
        first = later[0]
        if rising[first] > access["edge"] + 0.5e-9:
            raise WaveError(f"no clock edge near {access['edge'] * 1e9:.1f} ns")
        edges.append(rising[first:first + 4])
    return edges


def read_figures(waves, vdd, accesses, edges):
    """Bits read back correctly and the worst access time."""
    time = vector(waves, "time")
    outputs = [vector(waves, f"q{bit}") for bit in range(COLUMNS)]
    bits_correct, access_ns = 0, []
    for access, (e0, e1, _, e3) in zip(accesses, edges):
        if access["kind"] != "read" or not access["timed"]:
            continue
        latest, missing = 0.0, False
        for bit, output in enumerate(outputs):
            expected = (access["data"] >> bit) & 1
            before = value_at(time, output, e1) > vdd / 2
            after = value_at(time, output, e3) > vdd / 2
            if before != bool(expected) and after == bool(expected):
                bits_correct += 1

            # A read whose output does not move has no access time
            moved = crossings(time, output, vdd / 2, +1 if expected else -1, e0, e3)
            if len(moved):
                latest = max(latest, (moved[-1] - e0) * 1e9)
            else:
                missing = True
        access_ns.append(FAIL_NS if missing else latest)
    if not access_ns:
        raise WaveError("the sequence has no timed read")
    return bits_correct, max(access_ns)


def flip_time(waves, vdd, accesses, edges):
    """Worst wordline-to-crossing time of the cells written with inverse data."""
    time = vector(waves, "time")
    worst, inverse_writes = 0.0, 0
    reads_seen = False
    for access, (e0, e1, e2, _) in zip(accesses, edges):
        reads_seen = reads_seen or access["kind"] == "read"
        if access["kind"] != "write" or not reads_seen:
            continue
        inverse_writes += 1
        wordline = vector(waves, f"xip.wl{access['row']}")
        rise = crossings(time, wordline, vdd / 2, +1, e0, e2)
        for column in FLIP_COLUMNS:
            cell = f"xip.xarray.x_r{access['row']}_c{column}"
            difference = vector(waves, f"{cell}.q") - vector(waves, f"{cell}.qb")
            expected = (access["data"] >> column) & 1
            flip = crossings(time, difference, 0.0, +1 if expected else -1, rise[0] if len(rise) else e0, e2)
            if not len(rise) or not len(flip):
                worst = FAIL_NS
            else:
                worst = max(worst, (flip[0] - rise[0]) * 1e9)
    if not inverse_writes:
        raise WaveError("the sequence has no write after a read")
    return worst


def energy(waves, vdd, accesses, edges):
    """Average charge of each block and energy of a timed read."""
    time = vector(waves, "time")
    totals = {name: [] for name in SUPPLIES}
    for access, (e0, _, _, e3) in zip(accesses, edges):
        if access["kind"] != "read" or not access["timed"]:
            continue
        for name in SUPPLIES:
            current = -vector(waves, f"v{name}#branch")
            totals[name].append(charge(time, current, e0, e3))
    charges = {name: float(np.mean(values)) for name, values in totals.items()}
    return charges, sum(charges.values()) * vdd


def bitline_overshoot(waves, vdd):
    """Highest bitline above VDD over the whole run, in mV, clipped at 0."""
    highest = max(float(np.max(vector(waves, f"xip.{side}{column}")))
                  for side in ("bl", "blb") for column in range(COLUMNS))
    return max(0.0, (highest - vdd) * 1e3)


def control_figures(waves, vdd, accesses, edges):
    """Unlocked control-path figures: E0 to WL, E1 to SAE, restore, glitches, PRE_N spacing."""
    time = vector(waves, "time")
    wordlines = [vector(waves, f"xip.wl{row}") for row in range(ROWS)]
    pre_n, sae = vector(waves, "xip.pre_n"), vector(waves, "xip.sae")
    bitlines = [vector(waves, f"xip.{side}{column}") for side in ("bl", "blb") for column in range(COLUMNS)]
    lowest_bitline = np.min(np.vstack(bitlines), axis=0)
    figures = {"t_e0_wl_ns": 0.0, "t_e1_sae_ns": 0.0, "t_restore_ns": 0.0,
               "v_wl_unsel_max_v": 0.0, "t_pre_wl_ns": FAIL_NS}
    for access, (e0, e1, e2, e3) in zip(accesses, edges):
        wordline = wordlines[access["row"]]
        rise = crossings(time, wordline, vdd / 2, +1, e0, e2)
        fall = crossings(time, wordline, vdd / 2, -1, e0, e3)
        release = crossings(time, pre_n, vdd / 2, +1, e0 - 0.5e-9, e2)
        restore = crossings(time, pre_n, vdd / 2, -1, e2, e3)
        if not (len(rise) and len(fall) and len(release) and len(restore)):
            raise WaveError(f"wordline or PRE_N edge missing in the access at {e0 * 1e9:.2f} ns")
        figures["t_e0_wl_ns"] = max(figures["t_e0_wl_ns"], (rise[0] - e0) * 1e9)
        figures["t_pre_wl_ns"] = min(figures["t_pre_wl_ns"], (rise[0] - release[0]) * 1e9,
                                     (restore[0] - fall[0]) * 1e9)

        # Highest unselected wordline over the access
        window = (time >= e0) & (time <= e3)
        for row, other in enumerate(wordlines):
            if row != access["row"]:
                figures["v_wl_unsel_max_v"] = max(figures["v_wl_unsel_max_v"], float(np.max(other[window])))

        if access["kind"] == "read":
            fire = crossings(time, sae, vdd / 2, +1, e1, e2)
            figures["t_e1_sae_ns"] = max(figures["t_e1_sae_ns"], (fire[0] - e1) * 1e9 if len(fire) else FAIL_NS)

        # Bitlines back within 20 mV of the supply
        level = vdd - RESTORE_MV * 1e-3
        back = crossings(time, lowest_bitline, level, +1, restore[0], e3)
        if value_at(time, lowest_bitline, e3) < level:
            settled = FAIL_NS
        else:
            settled = (back[-1] - restore[0]) * 1e9 if len(back) else 0.0
        figures["t_restore_ns"] = max(figures["t_restore_ns"], settled)
    return figures


def measure(raw_path, sequence_path, vdd):
    """Every figure of the sram bench, by name."""
    waves = read_raw(raw_path)
    accesses = read_sequence(sequence_path)
    edges = clock_edges(waves, vdd, accesses)
    bits, access_ns = read_figures(waves, vdd, accesses, edges)
    charges, read_energy = energy(waves, vdd, accesses, edges)
    figures = {"bits_correct": bits, "t_access_ns": access_ns,
               "t_flip_ns": flip_time(waves, vdd, accesses, edges), "e_read_pj": read_energy * 1e12}
    figures.update(control_figures(waves, vdd, accesses, edges))
    figures["v_bl_over_vdd_mv"] = bitline_overshoot(waves, vdd)

    # Charge of each block's supply per read
    for name, value in charges.items():
        figures[f"q_{name}_fc"] = value * 1e15
    return figures


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"sram measure: no usable SIGNOFF_VDD ({error})", file=sys.stderr)
        return 1
    try:
        figures = measure(os.path.join(run_dir, "sram.raw"), os.path.join("benches", "sram_sequence.csv"), vdd)
    except WaveError as error:
        print(f"sram measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
