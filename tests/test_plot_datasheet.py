"""Datasheet plot script: reading a sign-off run"""
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "scripts"))

import plot_datasheet  # noqa: E402


def make_run(folder, energy_pj):
    """A run folder with one read_energy row and the sram bench's charges at tt."""
    (folder / "spec" / "sram" / "tt").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(
        f"row,where,value,unit,netlist\nread_energy,tt,{energy_pj},pJ,schematic\n")
    shutil.copy(CASES / "post_energy.log", folder / "spec" / "sram" / "tt" / "post.log")
    return folder


def test_energy_blocks_add_up(tmp_path):
    print("four blocks of 1000 fC at 1.2 V make the 4.8 pJ of the row")
    run = make_run(tmp_path / "run", 4.8)
    plot_datasheet.plot_energy(run, plot_datasheet.read_values(run), tmp_path, "test")
    assert (tmp_path / "read_energy.png").stat().st_size > 0


def test_energy_blocks_that_miss_the_row_fail(tmp_path):
    print("blocks of 4.8 pJ against a row of 2.4 pJ")
    run = make_run(tmp_path / "run", 2.4)
    with pytest.raises(plot_datasheet.PlotError, match="add up"):
        plot_datasheet.plot_energy(run, plot_datasheet.read_values(run), tmp_path, "test")


def test_figures_keep_their_names(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("tran1.t_decide_ps = 7.3346000000e+02\noffset_mv = -2.5\nnot a figure\n")
    assert plot_datasheet.read_figures(log) == {"t_decide_ps": 733.46, "offset_mv": -2.5}


def test_garbled_values_fail(tmp_path):
    print("a value that is not a number")
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    shutil.copy(CASES / "values_garbled.csv", run / "spec" / "values.csv")
    with pytest.raises(plot_datasheet.PlotError, match="garbled"):
        plot_datasheet.read_values(run)


def test_missing_inputs_fail(tmp_path):
    print("a run folder with nothing in it")
    with pytest.raises(plot_datasheet.PlotError, match="missing"):
        plot_datasheet.read_values(tmp_path)
    with pytest.raises(plot_datasheet.PlotError, match="missing"):
        plot_datasheet.read_curves(tmp_path)
    with pytest.raises(plot_datasheet.PlotError, match="missing"):
        plot_datasheet.read_figures(tmp_path / "post.log")
