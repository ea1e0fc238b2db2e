"""Command line, table and summary on the stand-in project."""

import csv
import shutil

import sizer.__main__ as cli
from sizer.evaluate import judge
from test_sizer_common import CELLS, LIVE_CELLS, PROJECT, passing_figures


def test_run_writes_table(monkeypatch, tmp_path):
    print("checking: a short run on the stand-in project with the live cells writes every candidate, "
          "one chosen, and its budget")

    def fake_evaluate(outcome, space, run_dir, root):
        energy = 50.0 + 10.0 * float(outcome.unit.mean())
        decide = 250.0 if outcome.index % 2 else 450.0
        outcome.figures = passing_figures(e_column_fj=energy, t_decide_ps=decide)
        outcome.broken = judge(outcome.figures)
        outcome.worst = {"t_decide_ps": "ss"}
        if outcome.index == 1:
            outcome.error, outcome.figures, outcome.broken = "sa_decide_ss: missing t_flip_ps", {}, []
        return outcome

    # Copy the live cells in, so the search's level tables find their devices
    root = tmp_path / "root"
    shutil.copytree(PROJECT, root)
    for name in CELLS:
        shutil.copy(LIVE_CELLS / f"{name}.spice", root / "cells")

    monkeypatch.setattr(cli, "evaluate", fake_evaluate)
    table = tmp_path / "sizing"
    code = cli.main(["--block", "senseamp", "--run-dir", str(tmp_path / "run"), "--root", str(root),
                     "--table-dir", str(table), "--initial", "6", "--guided", "3"])
    assert code == 0

    rows = list(csv.DictReader(open(table / "sizing.csv")))
    assert len(rows) == 9
    assert [row["chosen"] for row in rows].count("yes") == 1
    chosen = next(row for row in rows if row["chosen"] == "yes")
    assert chosen["status"] == "feasible"
    assert rows[1]["status"] == "failed" and "missing" in rows[1]["reason"]
    assert rows[0]["status"] == "infeasible" and rows[0]["reason"] == "t_decide_ps@ss"
    assert "l_um:senseamp.XINBL1/XINBL2/XINBLB1/XINBLB2.l" in rows[0]
    assert not any(column.startswith(("w_um:precharge", "w_um:writedrv")) for column in rows[0])

    summary = (table / "README.md").read_text()
    print(summary.split("## Symmetry ties")[0])
    assert "Chosen candidate" in summary and "| senseamp | differential | XINBL1, XINBL2, XINBLB1, XINBLB2 |" in summary
    assert "reduced run of 6 initial and 3 guided candidates" in summary
