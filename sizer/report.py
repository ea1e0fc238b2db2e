"""Sizing table and summary."""

import csv
import math
from pathlib import Path

from .evaluate import ALL_CORNERS, CONSTRAINTS, DECIDE_FIGURES, OBJECTIVE, OFFSET_CORNERS, OFFSET_SEEDS
from .optimise import incumbent

FULL_INITIAL = 20
FULL_GUIDED = 40
CORNER_FIGURES = (
    [f"{figure}@{corner}" for figure in DECIDE_FIGURES + ("v_bl_over_v",) for corner in ALL_CORNERS]
    + [f"offset_sigma_mv@{corner}" for corner in OFFSET_CORNERS]
)


def status(outcome):
    if outcome.failed:
        return "failed"
    return "feasible" if outcome.feasible else "infeasible"


def reason(outcome):
    if outcome.failed:
        return outcome.error
    corners = {constraint.name: constraint.corners[0] for constraint in CONSTRAINTS}
    words = [f"{name}@{outcome.worst.get(name, corners[name])}" for name in outcome.broken]
    words += [f"unbracketed@{corner}:{'/'.join(map(str, seeds))}"
              for corner, seeds in outcome.unbracketed.items()]
    return " ".join(words)


def _number(value):
    if value is None:
        return ""
    return f"{value:.4g}" if math.isfinite(value) else str(value)


def write_table(path, space, outcomes):
    chosen = incumbent(outcomes)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figures = [constraint.name for constraint in CONSTRAINTS] + [OBJECTIVE]

    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["candidate", "phase", "status", "chosen", "reason"] + figures + CORNER_FIGURES
                        + [f"{variable.kind}_um:{variable.name}" for variable in space.variables])
        for outcome in outcomes:
            writer.writerow(
                [outcome.index, outcome.phase, status(outcome), "yes" if outcome is chosen else "",
                 reason(outcome)]
                + [_number(outcome.figures.get(name)) for name in figures]
                + [_number(outcome.corners.get(name)) for name in CORNER_FIGURES]
                + [f"{value:.2f}" for value in outcome.values])
    return chosen


def read_table(path, space):
    """The outcomes of a finished run, read back from its table."""
    import numpy as np
    from .evaluate import Outcome
    outcomes = []
    with open(path, newline="") as stream:
        for row in csv.DictReader(stream):
            values = [float(row[f"{variable.kind}_um:{variable.name}"]) for variable in space.variables]
            unit = np.array([variable.unit(value) for variable, value in zip(space.variables, values)])
            outcome = Outcome(int(row["candidate"]), row["phase"], unit, values)
            names = [constraint.name for constraint in CONSTRAINTS] + [OBJECTIVE]
            outcome.figures = {name: float(row[name]) for name in names if row[name] != ""}
            outcome.corners = {name: float(row[name]) for name in CORNER_FIGURES if row.get(name, "") != ""}
            if row["status"] == "failed":
                outcome.error = row["reason"]
                outcomes.append(outcome)
                continue
            for word in row["reason"].split():
                name, _, corner = word.partition("@")
                if name == "unbracketed":
                    where, _, seeds = corner.partition(":")
                    outcome.unbracketed[where] = [int(seed) for seed in seeds.split("/")]
                else:
                    outcome.broken.append(name)

            # The worst corner is the one whose figure the reduction kept
            for constraint in CONSTRAINTS:
                if constraint.name not in outcome.figures:
                    continue
                for corner in constraint.corners:
                    if outcome.corners.get(f"{constraint.figure}@{corner}") == outcome.figures[constraint.name]:
                        outcome.worst[constraint.name] = corner
                        break
            outcomes.append(outcome)
    return outcomes


def budget_sentence(initial, guided):
    if (initial, guided) == (FULL_INITIAL, FULL_GUIDED):
        return f"It ran the full budget of {initial} initial and {guided} guided candidates."
    return (f"This was a reduced run of {initial} initial and {guided} guided candidates, against the "
            f"full budget of {FULL_INITIAL} and {FULL_GUIDED}, so its choice is not a sizing result.")


def write_summary(path, space, outcomes, chosen, wall_seconds, command, initial, guided):
    feasible = sum(1 for outcome in outcomes if outcome.feasible)
    failed = sum(1 for outcome in outcomes if outcome.failed)
    each = wall_seconds / 60 / max(1, len(outcomes))
    lines = [
        "# Column periphery sizing",
        "",
        "The sizer varies the sense amplifier's transistors with an additive Gaussian process, one "
        f"kernel per level ({', '.join(space.groups)}), and a constrained acquisition, after "
        "MOSTAR (Multi-Stage Hierarchical Bayesian Optimization for Substructure-Aware High-Dimensional "
        "Analog Circuit Sizing). Devices tied by symmetry share one width, and one length where it is "
        "searched, and a mirror keeps its width ratio. The devices that the search leaves out, and the "
        "precharge and write driver, keep their drawn sizes. Each candidate carries the wire loads of "
        "`sizer/senseamp_wire.spice` on its inner nodes and is simulated with the sa_decide deck at the five corners and with "
        f"the sa_offset deck on seeds {OFFSET_SEEDS[0]} to {OFFSET_SEEDS[-1]} at "
        f"{' and '.join(OFFSET_CORNERS)}, and every constraint is "
        "judged at its worst corner. The sizer writes this page and `sizing.csv`, which lists every "
        "candidate and marks the chosen one in the column `chosen`.",
        "",
        f"This run was started with `{command}` and took {wall_seconds / 60:.1f} minutes, "
        f"{each:.1f} minutes a candidate. {budget_sentence(initial, guided)} Of {len(outcomes)} "
        f"candidates, {feasible} were feasible, {len(outcomes) - feasible - failed} broke a constraint "
        f"and {failed} failed to simulate.",
        "",
        "## Constraints",
        "",
        "| constraint | limit | corners |",
        "| --- | --- | --- |",
    ]
    lines += [f"| {constraint.name} | {constraint.limit:g} {constraint.unit} | {', '.join(constraint.corners)} |"
              for constraint in CONSTRAINTS]
    lines += [
        "",
        f"The objective is the column's read energy `{OBJECTIVE}` at tt. An offset seed whose bisection "
        "bracket gives the same decision at both ends has no offset, so its corner breaks the offset "
        "constraint.",
        "",
        "## Symmetry ties",
        "",
        "| cell | pattern | devices |",
        "| --- | --- | --- |",
    ]
    lines += [f"| {tie.cell} | {tie.kind} | {', '.join(tie.devices)} |" for tie in space.ties]

    verdict = "feasible" if chosen.feasible else "not feasible, and it is the candidate closest to feasible"
    lines += [
        "",
        "## Chosen candidate",
        "",
        f"Candidate {chosen.index} ({chosen.phase}) is {verdict}.",
        "",
        "| figure | worst value | worst corner | limit |",
        "| --- | --- | --- | --- |",
    ]
    for constraint in CONSTRAINTS:
        lines.append(f"| {constraint.name} | {_number(chosen.figures.get(constraint.name))} "
                     f"| {chosen.worst.get(constraint.name, '')} | {constraint.limit:g} {constraint.unit} |")
    lines.append(f"| {OBJECTIVE} (objective) | {_number(chosen.figures.get(OBJECTIVE))} | tt | |")

    lines += ["", "| variable | devices | nominal (um) | chosen (um) |", "| --- | --- | --- | --- |"]
    for variable, value in zip(space.variables, chosen.values):
        lines.append(f"| {variable.name} | {', '.join(variable.devices)} | {variable.nominal_um:.2f} "
                     f"| {value:.2f} |")

    lines += [
        "",
        "## Applying the sizes",
        "",
        "A run never edits `cells/`. `python -m sizer --run-dir DIR --apply N` writes candidate N of "
        f"this table into the cells (the chosen one here is {chosen.index}), and the candidate's folder "
        f"(`cand_{chosen.index:03d}/` under the run folder) keeps its cells, rendered decks and logs. "
        "Then confirm the offset with the row's 30 seeds at every corner with "
        "`signoff sim signoff/iricol.toml sa_offset --corner tt,ss,ff,sf,fs --samples 30`.",
        "",
    ]
    Path(path).write_text("\n".join(lines))
