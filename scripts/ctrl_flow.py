#!/usr/bin/env python3
"""Controller through the stock flow"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "iricol_ctrl"
VARIANT = "base"
CORNER_LIBS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
               "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
SLACK = re.compile(r"^(setup|hold)_slack\s*=\s*(\S+)\s*$", re.MULTILINE)
VIOLATIONS = re.compile(r"Number of violations\s*=\s*(\d+)")
# OpenSTA reports a side with no path at all as about 1e30
NO_PATH_NS = 1e20


class FlowError(Exception):
    pass


def stage_folder(work, kind):
    return Path(work) / kind / PLATFORM / DESIGN / VARIANT


def run_flow(work, cores):
    flow_home = os.environ["FLOW_HOME"]
    work = Path(work).resolve()

    # Start from an empty design folder, so no stage is taken from an earlier run
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(stage_folder(work, kind), ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={cores}", "finish"]
    print("ctrl_flow: running", " ".join(command), flush=True)
    log_path = work / "flow.log"
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            # Report each stage as it starts
            if line.startswith("Running ") or "Elapsed time" in line:
                print("ctrl_flow:", line.strip(), flush=True)
        process.wait()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - start
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"ctrl_flow: flow took {wall:.0f} s wall and {cpu:.0f} s CPU", flush=True)
    if process.returncode != 0:
        raise FlowError(f"the flow failed with exit code {process.returncode}, see {log_path}")
    return wall, cpu


def read_violations(route_log):
    """The detailed router's last violation count."""
    path = Path(route_log)
    if not path.exists():
        raise FlowError(f"no detailed routing log at {path}")
    counts = VIOLATIONS.findall(path.read_text(errors="replace"))
    if not counts:
        raise FlowError(f"no violation count in {path}")
    return int(counts[-1])


def read_slacks(text):
    """Setup and hold slack printed by flow/corner_slack.tcl."""
    found = dict(SLACK.findall(text))
    slacks = {}
    for side in ("setup", "hold"):
        if side not in found:
            raise FlowError(f"no {side} slack in the timing report")
        try:
            value = float(found[side])
        except ValueError:
            raise FlowError(f"{side} slack {found[side]!r} is not a number") from None
        if not abs(value) < NO_PATH_NS:
            raise FlowError(f"{side} slack {found[side]} means no path was timed")
        slacks[side] = value
    return slacks


def worst_slack(text):
    """The worse of setup and hold slack in one corner's timing report."""
    return min(read_slacks(text).values())


def corner_report(work, corner):
    """Timing report of the routed design with one corner's Liberty."""
    results = stage_folder(work, "results")
    files = {"CTRL_ODB": results / "6_final.odb", "CTRL_SPEF": results / "6_final.spef",
             "CTRL_SDC": FLOW / "constraint.sdc",
             "CTRL_LIB": Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM / "lib" / CORNER_LIBS[corner]}
    for path in files.values():
        if not path.exists():
            raise FlowError(f"{path} is missing")
    environment = dict(os.environ, **{key: str(value) for key, value in files.items()})
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / "corner_slack.tcl")]
    print(f"ctrl_flow: timing the routed design at the {corner} corner", flush=True)
    done = subprocess.run(command, env=environment, capture_output=True, text=True)
    report = Path(work) / f"timing_{corner}.log"
    report.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"openroad failed at the {corner} corner, see {report}")
    return done.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", type=Path, help="folder for the flow's logs, objects, reports and results")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--no-flow", action="store_true", help="read the figures of an earlier run")
    args = parser.parse_args()
    try:
        if not os.environ.get("FLOW_HOME"):
            raise FlowError("FLOW_HOME is not set")
        if not args.no_flow:
            run_flow(args.work, args.cores)
        figures = {}
        for corner in CORNER_LIBS:
            report = corner_report(args.work, corner)
            slacks = read_slacks(report)
            print(f"ctrl_flow: {corner} setup {slacks['setup']:.4f} ns, hold {slacks['hold']:.4f} ns", flush=True)
            figures[f"wns_{corner}_ns"] = worst_slack(report)
        violations = read_violations(stage_folder(args.work, "logs") / "5_2_route.log")
    except FlowError as error:
        print(f"ctrl_flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
