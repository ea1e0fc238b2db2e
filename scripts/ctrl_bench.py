#!/usr/bin/env python3
"""Controller bench and reset test"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import sram  # noqa: E402
from measure.waves import WaveError  # noqa: E402

SEQUENCE = ROOT / "benches" / "sram_sequence.csv"
RTL = ROOT / "rtl" / "iricol_ctrl.sv"
KIT_CELLS = Path("libs.ref") / "sg13g2_stdcell" / "verilog"
SEED = 1
OLDEST_ICARUS = 13
TIMEOUT_S = 300
SHOWN_FAILURES = 10

# Sources of each bench, ahead of the controller and the kit's cell models
BENCHES = {
    "ctrl_tb": ["tb/ctrl_tb.sv", "tb/array_model.sv"],
    "ctrl_reset_tb": ["tb/ctrl_reset_tb.sv"],
}

SUMMARY = re.compile(r"^(\w+) summary: (\d+) checks, (\d+) failures\s*$", re.MULTILINE)


class BenchError(Exception):
    pass


def say(text):
    print(f"ctrl_bench: {text}", flush=True)


def read_sequence(path):
    """Accesses of the sram bench as (write, row, data, edge in ps), read as its measurement reads them."""
    try:
        accesses = sram.read_sequence(path)
    except WaveError as error:
        raise BenchError(str(error)) from error
    return [(int(access["kind"] == "write"), access["row"], access["data"], round(access["edge"] * 1e12))
            for access in accesses]


def write_sequence(accesses, path):
    with open(path, "w") as handle:
        for write, word, data, edge_ps in accesses:
            handle.write(f"{write} {word} {data:04x} {edge_ps}\n")


def tools():
    """iverilog and the vvp beside it, so that both are of one version."""
    compiler = shutil.which("iverilog")
    if compiler is None:
        raise BenchError("iverilog is not on PATH")
    runner = Path(compiler).with_name("vvp")
    if not runner.exists():
        raise BenchError(f"no vvp beside {compiler}")
    version = subprocess.run([compiler, "-V"], capture_output=True, text=True).stdout.split("\n")[0]

    # Icarus 12 leaves the delayed signals of the kit's timing checks undriven, and the kit's clock gate
    # model computes from those signals
    release = re.search(r"version (\d+)\.", version)
    if not release or int(release[1]) < OLDEST_ICARUS:
        raise BenchError(f"{compiler} is '{version}'; the bench needs Icarus Verilog {OLDEST_ICARUS} or later")
    return compiler, str(runner), version


def kit_cells():
    if "PDK_ROOT" not in os.environ:
        raise BenchError("PDK_ROOT is not set, so the kit's cell models can't be found")
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / KIT_CELLS
    files = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for path in files:
        if not path.exists():
            raise BenchError(f"{path} is missing")
    return files


def compile_bench(compiler, top, sources, out):
    """Compile one bench into out/TOP.vvp; its messages go to out/TOP.compile.log."""
    image = out / f"{top}.vvp"
    image.unlink(missing_ok=True)
    command = [compiler, "-g2012", "-o", str(image), "-s", top] + [str(source) for source in sources]
    done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    (out / f"{top}.compile.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0 or not image.exists():
        lines = [line for line in (done.stdout + done.stderr).split("\n") if "error" in line.lower()]
        raise BenchError(f"{top} does not compile (exit {done.returncode}): " + "; ".join(lines[:3]))
    return image


def run_bench(runner, top, image, out, plusargs):
    """Run one compiled bench; returns its log text."""
    log = out / f"{top}.log"
    try:
        done = subprocess.run([runner, "-n", str(image)] + plusargs, capture_output=True, text=True,
                              timeout=TIMEOUT_S, cwd=out)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{top} ran past {TIMEOUT_S} s") from error
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{top} exited with {done.returncode}; see {log}")
    return done.stdout


def summary(text, top):
    """Checks and failures from a bench's own summary line, which only a finished bench prints."""
    found = [match for match in SUMMARY.finditer(text) if match[1] == top]
    if len(found) != 1:
        raise BenchError(f"{top} printed {len(found)} summary lines, so it did not finish")
    return int(found[0][2]), int(found[0][3])


def failure_lines(text):
    return [line for line in text.split("\n") if line.startswith("FAIL")]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, help="work folder (default: $SIGNOFF_DIR, else build/ctrl_bench)")
    parser.add_argument("--rtl", type=Path, default=RTL, help="controller source")
    parser.add_argument("--sequence", type=Path, default=SEQUENCE, help="access list of the sram bench")
    args = parser.parse_args(argv)
    out = args.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "ctrl_bench")

    try:
        out.mkdir(parents=True, exist_ok=True)
        compiler, runner, version = tools()
        cells = kit_cells()

        # Convert the sram bench's accesses for $fscanf
        accesses = read_sequence(args.sequence)
        sequence = out / "sram_sequence.txt"
        write_sequence(accesses, sequence)
        say(f"{len(accesses)} accesses read from {args.sequence}")

        total = 0
        for top, own in BENCHES.items():
            say(f"compiling {top} with {version}")
            sources = [ROOT / path for path in own] + [args.rtl] + cells
            image = compile_bench(compiler, top, sources, out)

            say(f"running {top}, seed {SEED}")
            start = time.monotonic()
            text = run_bench(runner, top, image, out, [f"+sequence={sequence}", f"+seed={SEED}"])
            checks, failures = summary(text, top)
            say(f"{top}: {checks} checks, {failures} failures in {time.monotonic() - start:.1f} s")
            for line in failure_lines(text)[:SHOWN_FAILURES]:
                print(f"  {line}")
            total += failures
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"ctrl_bench: stopped: {error}", file=sys.stderr, flush=True)
        return 1

    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
