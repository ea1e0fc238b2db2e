"""Sizing table and summary."""

import csv
import math
from pathlib import Path

from .evaluate import CONSTRAINTS, CORNERS, OBJECTIVE
from .optimise import incumbent

CORNER_FIGURES = (
    [f"t_decide_ps@{name}" for name in CORNERS]
    + ["offset_sigma_mv@ss", "offset_sigma_mv@ff", "restore_mv@ss", "restore_mv@fs",
       "equalize_mv@ss", "equalize_mv@fs", "t_flip_ps@sf", "e_read_fj@tt", "wrong_decision", "offset_out_of_range"]
)


def status(outcome):
    if outcome.failed:
        return "failed"
    return "feasible" if outcome.feasible else "infeasible"


def reason(outcome):
    if outcome.failed:
        return outcome.error
    return " ".join(outcome.broken)


def write_table(path, space, outcomes):
    chosen = incumbent(outcomes)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    names = [variable.name for variable in space.variables]
    figures = [c.name for c in CONSTRAINTS] + [OBJECTIVE]

    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["candidate", "phase", "status", "chosen", "reason"] + figures
                        + CORNER_FIGURES + [f"w_um:{name}" for name in names])
        for outcome in outcomes:
            writer.writerow(
                [outcome.index, outcome.phase, status(outcome), "yes" if outcome is chosen else "",
                 reason(outcome)]
                + [_number(outcome.figures.get(name)) for name in figures]
                + [_number(outcome.corners.get(name)) for name in CORNER_FIGURES]
                + [f"{width:.2f}" for width in outcome.widths])
    return chosen


def _number(value):
    if value is None:
        return ""
    if isinstance(value, str):
        return value
    return f"{value:.4g}" if math.isfinite(value) else str(value)


def write_summary(path, space, outcomes, chosen, wall_seconds, command):
    feasible = sum(1 for o in outcomes if o.feasible)
    failed = sum(1 for o in outcomes if o.failed)
    lines = [
        "# Column periphery sizing",
        "",
        "The sizer varies the transistor widths of the precharge, sense amplifier and write driver "
        "cells with an additive Gaussian process, one kernel per cell, and a constrained acquisition, "
        "after MOSTAR (Multi-Stage Hierarchical Bayesian Optimization for Substructure-Aware "
        "High-Dimensional Analog Circuit Sizing). Each candidate is simulated at the five corners and "
        "every constraint is judged at its worst corner. Every candidate is listed in `sizing.csv`, "
        "where the chosen one is marked in the column `chosen`. The sizer writes this page and the "
        "table at the end of every run.",
        "",
        f"This run was started with `{command}` and took {wall_seconds / 60:.1f} minutes. "
        f"Of {len(outcomes)} candidates, {feasible} were feasible, {len(outcomes) - feasible - failed} "
        f"broke a constraint and {failed} failed to simulate.",
        "",
        "## Symmetry ties",
        "",
        "| cell | pattern | devices |",
        "| --- | --- | --- |",
    ]
    lines += [f"| {tie.cell} | {tie.kind} | {', '.join(tie.devices)} |" for tie in space.ties]

    verdict = "feasible" if chosen.feasible else "not feasible; it is the candidate closest to feasible"
    lines += [
        "",
        "## Chosen candidate",
        "",
        f"Candidate {chosen.index} ({chosen.phase}) is {verdict}.",
        "",
        "| figure | worst corner value | limit |",
        "| --- | --- | --- |",
    ]
    for constraint in CONSTRAINTS:
        value = chosen.figures.get(constraint.name)
        lines.append(f"| {constraint.name} | {_number(value)} | {constraint.limit:g} {constraint.unit} |")
    lines.append(f"| {OBJECTIVE} (objective, tt) | {_number(chosen.figures.get(OBJECTIVE))} | |")

    lines += ["", "| corner figure | value |", "| --- | --- |"]
    lines += [f"| {name} | {_number(chosen.corners.get(name))} |" for name in CORNER_FIGURES
              if name in chosen.corners]

    lines += ["", "| variable | devices | length (um) | nominal width (um) | chosen width (um) |",
              "| --- | --- | --- | --- | --- |"]
    for variable, width in zip(space.variables, chosen.widths):
        lines.append(f"| {variable.name} | {', '.join(variable.devices)} | {variable.length_um:.2f} "
                     f"| {variable.nominal_um:.2f} | {width:.2f} |")

    lines += [
        "",
        "## Applying the sizes",
        "",
        "The sizer never edits `cells/`. To apply the chosen sizes, set `w=` of each listed device in "
        "`cells/precharge.spice`, `cells/senseamp.spice` and `cells/writedrv.spice` by hand, or copy "
        f"the files from the candidate's folder (`cand_{chosen.index:03d}/cells/` under the run folder). "
        "Then confirm the offset with the 30 seeds at every corner with "
        "`signoff sim signoff/iricol.toml sa_offset --corner tt,ss,ff,sf,fs`.",
        "",
    ]
    Path(path).write_text("\n".join(lines))
