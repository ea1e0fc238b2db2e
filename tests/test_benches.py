"""Column benches"""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CONTROLLER = ROOT / "build" / "ctrl" / "iricol_ctrl.spice"
LAYOUTS = ROOT / "build" / "gds"
FIGURE = re.compile(r"^(offset_mv|bracket_ok)\s*=\s*(\S+)\s*$", re.MULTILINE)


def project_copy(folder):
    for name in ("cells", "benches", "signoff"):
        shutil.copytree(ROOT / name, folder / name)
    assert CONTROLLER.exists(), f"{CONTROLLER} is missing: run make ctrl first"
    (folder / "build" / "ctrl").mkdir(parents=True)
    shutil.copy(CONTROLLER, folder / "build" / "ctrl")

    # Copy the drawn cells, which the configuration simulates extracted
    for cell in ("slice4", "bitcell"):
        assert (LAYOUTS / f"{cell}.gds").exists(), f"{cell}.gds is missing: run make layout first"
    shutil.copytree(LAYOUTS, folder / "build" / "gds")
    return folder


def offset_samples(folder, out):
    # Two samples is the least that signoff sim runs; the first one is judged
    command = ["signoff", "sim", "signoff/iricol.toml", "sa_offset", "--corner", "ss",
               "--samples", "2", "-j", "2", "--out", str(out)]
    print("running:", " ".join(command))
    subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=900)
    logs = sorted(out.glob("**/ss_sample_1/run.log"))
    assert logs, f"no log of sample 1 under {out}"
    figures = dict(FIGURE.findall(logs[0].read_text()))
    print("sample 1:", figures)
    assert set(figures) == {"offset_mv", "bracket_ok"}, "the offset deck printed no figures"
    return {name: float(value) for name, value in figures.items()}


def test_sae_low_gives_failing_offset(tmp_path):
    print("checking: an offset deck whose SAE never rises prints the failing figure")
    folder = project_copy(tmp_path / "project")
    patch = CASES / "patches" / "sae_low.patch"
    applied = subprocess.run(["patch", "-p1", "--forward", "-i", str(patch)], cwd=folder,
                             capture_output=True, text=True)
    print(applied.stdout.strip())
    assert applied.returncode == 0, applied.stderr
    figures = offset_samples(folder, tmp_path / "out")
    assert figures["bracket_ok"] == 0
    assert figures["offset_mv"] == 999


def test_working_column_brackets_its_offset(tmp_path):
    print("checking: the unpatched offset deck brackets the offset at ss")
    folder = project_copy(tmp_path / "project")
    figures = offset_samples(folder, tmp_path / "out")
    assert figures["bracket_ok"] == 1
    # A bisection that runs the wrong way ends at the bracket, 59.06 mV
    assert abs(figures["offset_mv"]) < 50


def test_column_buffers_match_controller():
    print("checking: the column benches drive PRE_N, SAE and WDEN through the controller's cells")
    rtl = (ROOT / "rtl" / "iricol_ctrl.sv").read_text()
    bench = (ROOT / "benches" / "column.inc").read_text()
    for line, instance, bench_name in (("pre_n", "u_buf_pre_n", "Xprebuf"),
                                       ("sae", "u_buf_sae", "Xsaebuf"),
                                       ("wden", "u_buf_wden", "Xwdenbuf")):
        controller_cell = re.search(rf"^\s*(sg13g2_\w+)\s+{instance}\b", rtl, re.MULTILINE)
        bench_cell = re.search(rf"^{bench_name}\s+{line}\s+\S+\s+\S+\s+\S+\s+(sg13g2_\w+)", bench, re.MULTILINE)
        assert controller_cell and bench_cell, f"{line}: buffer not found"
        print(f"{line}: controller {controller_cell.group(1)}, bench {bench_cell.group(1)}")
        assert controller_cell.group(1) == bench_cell.group(1)
