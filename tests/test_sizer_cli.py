"""Command line, table and summary on the stand-in project."""

import csv
import shutil

import sizer.__main__ as cli
from sizer.evaluate import judge
from test_sizer_common import CELLS, LIVE_CELLS, PROJECT, passing_figures


def _run_on_live_cells(monkeypatch, tmp_path, fake_evaluate):
    """A run of 6 and 3 candidates on the stand-in project with the live cells copied in, so the
    search's level tables find their devices."""
    root = tmp_path / "root"
    shutil.copytree(PROJECT, root)
    for name in CELLS:
        shutil.copy(LIVE_CELLS / f"{name}.spice", root / "cells")
    monkeypatch.setattr(cli, "evaluate", fake_evaluate)
    table = tmp_path / "sizing"
    assert cli.main(["--block", "senseamp", "--run-dir", str(tmp_path / "run"), "--root", str(root),
                     "--table-dir", str(table), "--initial", "6", "--guided", "3"]) == 0
    return root, table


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

    _, table = _run_on_live_cells(monkeypatch, tmp_path, fake_evaluate)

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


def _short_run(monkeypatch, tmp_path):
    """A short run on the stand-in project with the live cells, as the test above makes it."""

    def fake_evaluate(outcome, space, run_dir, root):
        decide = 250.0 if outcome.index % 3 == 0 else 380.0 + outcome.index
        outcome.figures = passing_figures(e_column_fj=60.0 - outcome.index, t_decide_ps=decide)
        outcome.broken = judge(outcome.figures)
        outcome.worst = {"t_decide_ps": "fs" if outcome.index % 2 else "ss"}
        outcome.corners = {f"t_decide_ps@{corner}": decide - (0 if corner == outcome.worst["t_decide_ps"] else 5)
                           for corner in ("tt", "ss", "ff", "sf", "fs")}
        if outcome.index == 4:
            outcome.unbracketed = {"fs": [103, 105]}
            outcome.broken = judge(outcome.figures, outcome.unbracketed)
        if outcome.index == 1:
            outcome.error, outcome.figures, outcome.broken = "sa_decide_ss: missing t_flip_ps", {}, []
        return outcome

    return _run_on_live_cells(monkeypatch, tmp_path, fake_evaluate)


def test_summary_rewritten_from_table(monkeypatch, tmp_path):
    print("checking: a finished run's page, rewritten from its table, says what the run's own page said")
    root, table = _short_run(monkeypatch, tmp_path)
    first_table = (table / "sizing.csv").read_text()
    first_page = (table / "README.md").read_text()

    assert cli.main(["--run-dir", str(tmp_path / "run"), "--root", str(root), "--table-dir", str(table),
                     "--initial", "6", "--guided", "3", "--summary", "1.0", "python -m sizer test"]) == 0
    assert (table / "sizing.csv").read_text() == first_table
    page = (table / "README.md").read_text()
    assert page.split("## Constraints")[1] == first_page.split("## Constraints")[1]
    assert "python -m sizer test" in page


def test_apply_writes_the_candidate_into_the_cells(monkeypatch, tmp_path):
    print("checking: --apply writes one candidate's sizes into the cells and holds the other devices")
    root, table = _short_run(monkeypatch, tmp_path)
    rows = {row["candidate"]: row for row in csv.DictReader(open(table / "sizing.csv"))}
    before = (root / "cells" / "senseamp.spice").read_text()
    held = [line for line in before.splitlines() if line.startswith(("XQN", "XKN"))]

    assert cli.main(["--run-dir", str(tmp_path / "run"), "--root", str(root), "--table-dir", str(table),
                     "--apply", "7"]) == 0
    after = (root / "cells" / "senseamp.spice").read_text()
    tail = rows["7"]["w_um:senseamp.XTAIL1/XTAIL2.w"]
    length = rows["7"]["l_um:senseamp.XINBL1/XINBL2/XINBLB1/XINBLB2.l"]
    assert f"XTAIL2 TAIL SAE VSS VSS sg13_lv_nmos w={tail}u" in after
    assert f"l={length}u" in next(line for line in after.splitlines() if line.startswith("XINBLB2"))
    assert all(line in after.splitlines() for line in held)
    assert cli.main(["--run-dir", str(tmp_path / "run"), "--root", str(root), "--table-dir", str(table),
                     "--apply", "99"]) == 1


def test_apply_refuses_a_size_outside_the_space(monkeypatch, tmp_path):
    print("checking: --apply refuses a table size outside the present cells' bounds instead of clipping it")
    root, table = _short_run(monkeypatch, tmp_path)
    rows = list(csv.DictReader(open(table / "sizing.csv")))
    column = "w_um:senseamp.XTAIL1/XTAIL2.w"
    rows[2][column] = "40.00"
    with open(table / "sizing.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    before = (root / "cells" / "senseamp.spice").read_text()
    assert cli.main(["--run-dir", str(tmp_path / "run"), "--root", str(root), "--table-dir", str(table),
                     "--apply", rows[2]["candidate"]]) == 1
    assert (root / "cells" / "senseamp.spice").read_text() == before
