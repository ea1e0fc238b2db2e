"""Command line of the sizer."""

import argparse
import shlex
import sys
import time
from functools import partial
from pathlib import Path

from .evaluate import CELL_FILES, evaluate
from .netlist import read_subckt
from .report import status, write_summary, write_table
from .optimise import run
from .space import DesignSpace

# Each block names the cells whose widths it varies; the senseamp problem needs the whole column.
BLOCKS = {"senseamp": CELL_FILES}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizer")
    parser.add_argument("--block", choices=sorted(BLOCKS), default="senseamp")
    parser.add_argument("--run-dir", type=Path, required=True)
    parser.add_argument("--cells-dir", type=Path, default=Path("cells"))
    parser.add_argument("--table-dir", type=Path, default=Path("doc/sizing"))
    parser.add_argument("--initial", type=int, default=20)
    parser.add_argument("--guided", type=int, default=40)
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    command = "python3 -m sizer " + " ".join(shlex.quote(word) for word in (argv or sys.argv[1:]))

    # Read the cells and find the ties
    subckts = [read_subckt(args.cells_dir / f"{name}.spice") for name in BLOCKS[args.block]]
    space = DesignSpace(subckts)
    print(f"sizer: {space.dimension} variables in {len(space.groups)} groups", flush=True)
    for tie in space.ties:
        print(f"sizer: tie {tie.kind} in {tie.cell}: {' '.join(tie.devices)}", flush=True)

    # Size
    started = time.monotonic()
    run_dir = args.run_dir.resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    evaluator = partial(evaluate, space=space, run_dir=run_dir, source_dir=args.cells_dir.resolve())

    def report(outcome):
        energy = outcome.figures.get("e_read_fj")
        shown = f"{energy:.1f} fJ" if energy is not None else "-"
        print(f"sizer: candidate {outcome.index:3d} {outcome.phase:8s} {status(outcome):10s} "
              f"{shown:>10s} {outcome.error or ' '.join(outcome.broken)}", flush=True)

    # Rewrite the table after every batch so a long run can be followed
    def tabulate(outcomes):
        chosen = write_table(args.table_dir / "sizing.csv", space, outcomes)
        write_summary(args.table_dir / "README.md", space, outcomes, chosen,
                      time.monotonic() - started, command)
        return chosen

    outcomes = run(space, evaluator, args.initial, args.guided, args.workers, args.seed, report,
                   tabulate)
    wall = time.monotonic() - started

    # Table and summary
    chosen = tabulate(outcomes)
    print(f"sizer: chosen candidate {chosen.index} ({status(chosen)}) after {wall / 60:.1f} min", flush=True)
    for variable, width in zip(space.variables, chosen.widths):
        print(f"sizer:   {variable.name:28s} w={width:.2f}u l={variable.length_um:.2f}u", flush=True)
    print(f"sizer: table in {args.table_dir}/sizing.csv", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
