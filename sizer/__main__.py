"""Command line of the sizer."""

import argparse
import csv
import shlex
import sys
import time
from functools import partial
from pathlib import Path

from .evaluate import OBJECTIVE, PROJECT, evaluate
from .netlist import rewrite
from .optimise import run
from .report import read_table, status, write_summary, write_table
from .space import SEARCH, SIZED_CELLS, DesignSpace

# The senseamp's rows depend on the whole column, so its block sizes all three cells.
BLOCKS = {"senseamp": SIZED_CELLS}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sizer")
    parser.add_argument("--block", choices=sorted(BLOCKS), default="senseamp")
    parser.add_argument("--run-dir", type=Path, required=True)
    parser.add_argument("--root", type=Path, default=PROJECT)
    parser.add_argument("--table-dir", type=Path)
    parser.add_argument("--initial", type=int, default=20)
    parser.add_argument("--guided", type=int, default=40)
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--apply", type=int, metavar="CANDIDATE",
                        help="write one candidate of the table into the cells, and size nothing")
    parser.add_argument("--summary", nargs=2, metavar=("MINUTES", "COMMAND"),
                        help="rewrite the page of a finished run from its table, with its wall time and "
                             "the command that started it, and size nothing")
    args = parser.parse_args(argv)
    root = args.root.resolve()
    table_dir = args.table_dir or root / "doc" / "sizing"
    words = sys.argv[1:] if argv is None else argv
    command = "python -m sizer " + " ".join(shlex.quote(str(word)) for word in words)

    # Read the column and find the ties
    space = DesignSpace.from_slice(root / "cells" / "slice4.spice", BLOCKS[args.block], SEARCH)
    print(f"sizer: {space.dimension} variables in {len(space.groups)} groups", flush=True)
    for tie in space.ties:
        print(f"sizer: tie {tie.kind} in {tie.cell}: {' '.join(tie.devices)}", flush=True)

    if args.apply is not None:
        return apply(space, table_dir / "sizing.csv", args.apply)
    if args.summary is not None:
        outcomes = read_table(table_dir / "sizing.csv", space)
        chosen = write_table(table_dir / "sizing.csv", space, outcomes)
        write_summary(table_dir / "README.md", space, outcomes, chosen, 60 * float(args.summary[0]),
                      args.summary[1], args.initial, args.guided)
        print(f"sizer: page rewritten from {len(outcomes)} candidates, chosen candidate {chosen.index}",
              flush=True)
        return 0

    # Size
    started = time.monotonic()
    run_dir = args.run_dir.resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    evaluator = partial(evaluate, space=space, run_dir=run_dir, root=root)

    def report(outcome):
        energy = outcome.figures.get(OBJECTIVE)
        shown = f"{energy:.1f} fJ" if energy is not None else "-"
        print(f"sizer: candidate {outcome.index:3d} {outcome.phase:8s} {status(outcome):10s} "
              f"{shown:>10s} {outcome.error or ' '.join(outcome.broken)}", flush=True)

    # Rewrite the table after every batch, so a long run can be followed
    def tabulate(outcomes):
        chosen = write_table(table_dir / "sizing.csv", space, outcomes)
        write_summary(table_dir / "README.md", space, outcomes, chosen,
                      time.monotonic() - started, command, args.initial, args.guided)
        return chosen

    outcomes = run(space, evaluator, args.initial, args.guided, args.workers, args.seed, report,
                   tabulate)
    wall = time.monotonic() - started

    # Table and summary
    chosen = tabulate(outcomes)
    print(f"sizer: chosen candidate {chosen.index} ({status(chosen)}) after {wall / 60:.1f} min, "
          f"{wall / max(1, len(outcomes)):.0f} s a candidate", flush=True)
    for variable, value in zip(space.variables, chosen.values):
        print(f"sizer:   {variable.name:34s} {value:.2f}u", flush=True)
    print(f"sizer: table in {table_dir}/sizing.csv", flush=True)
    return 0


def apply(space, table, candidate):
    """Write a candidate's widths and lengths from the sizing table into the cell files."""
    with open(table, newline="") as stream:
        rows = {row["candidate"]: row for row in csv.DictReader(stream)}
    if str(candidate) not in rows:
        print(f"sizer: candidate {candidate} is not in {table}", flush=True)
        return 1
    row = rows[str(candidate)]
    try:
        values = [float(row[f"{variable.kind}_um:{variable.name}"]) for variable in space.variables]
    except KeyError as error:
        print(f"sizer: {table} has no column {error}, so it was sized over another space", flush=True)
        return 1
    # The bounds follow the cells' present sizes, so a size outside them is refused, never clipped.
    unit = [variable.unit(value) for variable, value in zip(space.variables, values)]
    for variable, value, point in zip(space.variables, values, unit):
        if abs(variable.value(point) - value) > 0.006:
            print(f"sizer: {variable.name} = {value:.2f} um lies outside this space "
                  f"({variable.low_um:.2f} to {variable.high_um:.2f} um)", flush=True)
            return 1
    sizes = space.sizes(unit)
    for name, subckt in space.subckts.items():
        subckt.path.write_text(rewrite(subckt, sizes[name]))
        print(f"sizer: wrote candidate {candidate} into {subckt.path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
