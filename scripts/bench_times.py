#!/usr/bin/env python3
"""Simulation time of each bench in a sign-off run"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path


def run_times(folder):
    """Seconds of each ngspice run, from its deck's write to its log's last write."""
    times = defaultdict(list)
    for deck in sorted(Path(folder).glob("**/spec/*/*/run.sp")):
        log = deck.with_name("run.log")
        if not log.exists():
            raise SystemExit(f"bench_times: {deck.parent} has a deck and no log")
        bench = deck.parent.parent.name
        times[bench].append(log.stat().st_mtime - deck.stat().st_mtime)
    if not times:
        raise SystemExit(f"bench_times: no runs under {folder}")
    return times


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="build/signoff/iricol")
    args = parser.parse_args()
    print(f"reading the runs under {args.folder}", file=sys.stderr)

    # Tabulate core-minutes, one thread a run
    times = run_times(args.folder)
    total = 0.0
    print("| Bench | Runs | Longest run (min) | Core-minutes |")
    print("|---|---|---|---|")
    for bench, seconds in sorted(times.items()):
        total += sum(seconds)
        print(f"| {bench} | {len(seconds)} | {max(seconds) / 60:.1f} | {sum(seconds) / 60:.1f} |")
    print(f"| all | {sum(len(s) for s in times.values())} | | {total / 60:.1f} |")


if __name__ == "__main__":
    main()
