"""Controller bench runner"""

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "ctrl_bench.py"
CASES = ROOT / "tests" / "cases" / "ctrl_bench"
FAULT = ROOT / "tests" / "cases" / "faults" / "sae_on_wordline.patch"
FIGURE = re.compile(r"^failures = (\d+)$", re.MULTILINE)

spec = importlib.util.spec_from_file_location("ctrl_bench", SCRIPT)
ctrl_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ctrl_bench)


def run_script(*arguments):
    command = [sys.executable, str(SCRIPT), *map(str, arguments)]
    print("running:", " ".join(command))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(done.stdout)
    print(done.stderr)
    return done


def test_summary_gives_failures():
    print("checking: a bench log with failures gives its count")
    text = (CASES / "tb_failures.log").read_text()
    assert ctrl_bench.summary(text, "ctrl_tb") == (174263, 3)
    assert len(ctrl_bench.failure_lines(text)) == 3
    assert ctrl_bench.summary((CASES / "reset_pass.log").read_text(), "ctrl_reset_tb") == (2212, 0)


def test_missing_summary_stops_the_runner():
    print("checking: a log with no summary line, or only the other test's, is refused")
    with pytest.raises(ctrl_bench.BenchError, match="did not finish"):
        ctrl_bench.summary((CASES / "no_summary.log").read_text(), "ctrl_tb")
    with pytest.raises(ctrl_bench.BenchError, match="did not finish"):
        ctrl_bench.summary((CASES / "reset_pass.log").read_text(), "ctrl_tb")


def test_compile_error_stops_the_runner(tmp_path):
    print("checking: a controller that does not compile gives no figure and a non-zero exit")
    done = run_script("--rtl", CASES / "compile_error.sv", "--out", tmp_path)
    assert done.returncode != 0
    assert "does not compile" in done.stderr
    assert not FIGURE.search(done.stdout)


def test_bench_that_stops_early_gives_no_figure(tmp_path):
    print("checking: a bench that finishes before its summary gives no figure and a non-zero exit")
    rtl = (ROOT / "rtl" / "iricol_ctrl.sv").read_text()
    stopped = tmp_path / "iricol_ctrl.sv"
    stopped.write_text(rtl.replace("endmodule", "  initial #100 $finish;\n\nendmodule"))
    done = run_script("--rtl", stopped, "--out", tmp_path / "out")
    assert done.returncode != 0
    assert "did not finish" in done.stderr
    assert not FIGURE.search(done.stdout)


def test_planted_fault_gives_failures(tmp_path):
    print("checking: the controller passes, and with sense enable on the wordline's edge it fails")
    clean = run_script("--out", tmp_path / "clean")
    assert clean.returncode == 0
    assert FIGURE.findall(clean.stdout) == ["0"]

    # Apply the planted fault to a copy of the controller
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "iricol_ctrl.sv").write_text((ROOT / "rtl" / "iricol_ctrl.sv").read_text())
    applied = subprocess.run(["patch", "-p1", "--forward", "-i", str(FAULT)], cwd=tmp_path,
                             capture_output=True, text=True)
    print(applied.stdout)
    assert applied.returncode == 0, applied.stderr
    faulty = run_script("--rtl", tmp_path / "rtl" / "iricol_ctrl.sv", "--out", tmp_path / "faulty")
    assert faulty.returncode == 0
    failures = FIGURE.findall(faulty.stdout)
    assert len(failures) == 1 and int(failures[0]) > 0
