"""Command line, table and summary on the stand-in cells."""

import csv

import sizer.__main__ as cli
from sizer.evaluate import judge
from test_sizer_common import CASES, passing_figures


def test_run_writes_table(monkeypatch, tmp_path):
    print("checking: a short run on the stand-in cells writes the table with one chosen row")

    def fake_evaluate(outcome, space, run_dir, source_dir):
        energy = 50.0 + 10.0 * float(outcome.unit.mean())
        decide = 250.0 if outcome.index % 2 else 350.0
        outcome.figures = passing_figures(e_read_fj=energy, t_decide_ps=decide)
        outcome.broken = judge(outcome.figures)
        if outcome.index == 1:
            outcome.error, outcome.figures, outcome.broken = "decide_ss: missing t_pos_ps", {}, []
        return outcome

    monkeypatch.setattr(cli, "evaluate", fake_evaluate)
    table = tmp_path / "sizing"
    code = cli.main(["--block", "senseamp", "--run-dir", str(tmp_path / "run"), "--cells-dir", str(CASES),
                     "--table-dir", str(table), "--initial", "6", "--guided", "3"])
    assert code == 0

    rows = list(csv.DictReader(open(table / "sizing.csv")))
    assert len(rows) == 9
    assert [row["chosen"] for row in rows].count("yes") == 1
    chosen = next(row for row in rows if row["chosen"] == "yes")
    assert chosen["status"] == "feasible"
    assert rows[1]["status"] == "failed" and "missing" in rows[1]["reason"]
    summary = (table / "README.md").read_text()
    assert "Chosen candidate" in summary and "XM1, XM2" in summary
