"""Layout rule margins on small drawn cases."""
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "layout_rules.py"

# Keep the kit's layer numbers here rather than importing the script's, so that a wrong number
# in the script draws the test's shapes on a layer that the script does not read
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "IND": (27, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# Left edge of the base cell's devices, far from every test's own shapes
BASE_X = -200.0


def write_gds(path, shapes, cell="case", base=True):
    """Write one cell of boxes in um, as {layer: [(left, bottom, right, top), ...]}."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    drawn = {name: list(boxes) for name, boxes in shapes.items()}
    if base:
        # PMOS in its well and a tied NMOS beside it
        for name, box in (("NWell", (BASE_X, 0, BASE_X + 3, 3)), ("Activ", (BASE_X + 1, 1, BASE_X + 2, 2)),
                          ("pSD", (BASE_X + 0.5, 0.5, BASE_X + 2.5, 2.5)), ("Activ", (BASE_X + 5, 1, BASE_X + 6, 2)),
                          ("Activ", (BASE_X + 7, 1, BASE_X + 8, 2)), ("pSD", (BASE_X + 6.8, 0.8, BASE_X + 8.2, 2.2)),
                          ("Metal1", (BASE_X, 5, BASE_X + 0.2, 5.2))):
            drawn.setdefault(name, []).append(box)
    for name, boxes in drawn.items():
        index = layout.layer(*LAYERS[name])
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(*paths):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True, cwd=ROOT)
    print(result.stdout, result.stderr, sep="\n")
    figures = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", result.stdout)}
    return result, figures


def lower_metals(top, x=-100.0):
    """A narrow stub on every metal below the given one, which the script requires."""
    return {name: [(x, 10 * index, x + 0.2, 10 * index + 0.2)] for index, name in enumerate(METALS[:METALS.index(top)])}


def line_pair(layer, width, run, space):
    """A wide line and a narrow neighbour above it, overlapping by run."""
    neighbour = 0.2 if width < 1 else 2.0
    shapes = lower_metals(layer)
    shapes.setdefault(layer, []).extend([(0, 0, run + 2, width), (2, width + space, run + 4, width + space + neighbour)])
    return shapes


# Rule, layer, width, run, required space
CLASSES = [
    ("M1_e", "Metal1", 0.3, 1.0, 0.22),
    ("M1_f", "Metal1", 10.0, 10.0, 0.6),
    ("M2_e", "Metal2", 0.39, 1.0, 0.24),
    ("M3_e", "Metal3", 0.39, 1.0, 0.24),
    ("M4_e", "Metal4", 0.39, 1.0, 0.24),
    ("M5_e", "Metal5", 0.39, 1.0, 0.24),
    ("M2_f", "Metal2", 10.0, 10.0, 0.6),
    ("M5_f", "Metal5", 10.0, 10.0, 0.6),
    ("TM2_bR", "TopMetal2", 5.0, 50.0, 5.0),
]
IDS = [rule for rule, *_ in CLASSES]


@pytest.mark.parametrize("rule, layer, width, run_um, space", CLASSES, ids=IDS)
def test_space_at_limit_holds(tmp_path, rule, layer, width, run_um, space):
    print(f"{rule}: line {width + 0.01} um wide, run {run_um + 0.01} um, space {space} um")
    gds = write_gds(tmp_path / "case.gds", line_pair(layer, width + 0.01, run_um + 0.01, space))
    result, figures = run(gds)
    assert result.returncode == 0
    assert figures[f"case_{rule}_margin_um"] == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("rule, layer, width, run_um, space", CLASSES, ids=IDS)
def test_space_below_limit_fails(tmp_path, rule, layer, width, run_um, space):
    print(f"{rule}: line {width + 0.01} um wide, run {run_um + 0.01} um, space {space - 0.01} um")
    gds = write_gds(tmp_path / "case.gds", line_pair(layer, width + 0.01, run_um + 0.01, space - 0.01))
    result, figures = run(gds)
    assert result.returncode == 0
    assert figures[f"case_{rule}_margin_um"] == pytest.approx(-0.01, abs=1e-4)


@pytest.mark.parametrize("rule, layer, width, run_um, space", CLASSES, ids=IDS)
def test_line_at_width_is_not_wide(tmp_path, rule, layer, width, run_um, space):
    print(f"{rule}: line exactly {width} um wide at {space - 0.01} um")
    gds = write_gds(tmp_path / "case.gds", line_pair(layer, width, run_um + 0.01, space - 0.01))
    result, figures = run(gds)
    assert result.returncode == 0
    assert f"case_{rule}_margin_um" not in figures
    assert re.search(rf"case: {rule.replace('_', '.')} not judged, no {layer} line is wider", result.stdout)


@pytest.mark.parametrize("rule, layer, width, run_um, space", CLASSES, ids=IDS)
def test_run_at_length_is_not_judged(tmp_path, rule, layer, width, run_um, space):
    print(f"{rule}: run exactly {run_um} um at {space - 0.01} um")
    gds = write_gds(tmp_path / "case.gds", line_pair(layer, width + 0.01, run_um, space - 0.01))
    result, figures = run(gds)
    assert result.returncode == 0
    assert f"case_{rule}_margin_um" not in figures
    assert re.search(rf"case: {rule.replace('_', '.')} not judged, no {layer} space beside", result.stdout)


def test_wide_class_also_judged_by_narrow_rule(tmp_path):
    print("Metal1 line 10.01 um wide at 0.59 um: M1.f fails and M1.e holds")
    gds = write_gds(tmp_path / "case.gds", line_pair("Metal1", 10.01, 10.01, 0.59))
    result, figures = run(gds)
    assert figures["case_M1_f_margin_um"] == pytest.approx(-0.01, abs=1e-4)
    assert figures["case_M1_e_margin_um"] == pytest.approx(0.37, abs=1e-4)


def test_wide_line_beside_its_own_notch(tmp_path):
    print("Metal2 U shape with one wide arm and a 0.23 um notch over 2 um")
    shapes = lower_metals("Metal2")
    shapes["Metal2"] = [(0, 0, 3, 0.5), (0, 0.73, 3, 0.93), (2.8, 0, 3, 0.93)]
    result, figures = run(write_gds(tmp_path / "case.gds", shapes))
    assert figures["case_M2_e_margin_um"] == pytest.approx(-0.01, abs=1e-4)


def test_smallest_of_several_spaces(tmp_path):
    print("Metal3 wide line with neighbours at 0.5, 0.25 and 0.3 um, each over 2 um")
    shapes = lower_metals("Metal3")
    shapes["Metal3"] = [(0, 0, 20, 1), (0, 1.5, 2, 1.7), (5, 1.25, 7, 1.45), (10, -0.5, 12, -0.3)]
    result, figures = run(write_gds(tmp_path / "case.gds", shapes))
    assert figures["case_M3_e_margin_um"] == pytest.approx(0.01, abs=1e-4)


def test_inductor_area_is_never_wide(tmp_path):
    print("TopMetal2 lines 6 um wide at 4.9 um over 60 um, under IND")
    shapes = line_pair("TopMetal2", 6, 60, 4.9)
    shapes["IND"] = [(-1, -1, 70, 20)]
    result, figures = run(write_gds(tmp_path / "case.gds", shapes))
    assert "case_TM2_bR_margin_um" not in figures
    assert "TM2.bR not judged" in result.stdout


def test_unused_layer_is_not_judged(tmp_path):
    print("cell with narrow Metal1 only")
    result, figures = run(write_gds(tmp_path / "case.gds", {}))
    assert result.returncode == 0
    assert not any("_M" in name or "_TM2" in name for name in figures)
    assert "case: M1.e not judged, no Metal1 line is wider than 0.3 um" in result.stdout
    assert "case: TM2.bR not judged" in result.stdout


# Latch-up: a tie and one N+ area whose far corner lies at the given distance, on a 3-4-5 slant
def latchup_case(distance, covered=False):
    tie = (0, 0, 1, 1)
    corner = (1 + 0.6 * distance, 1 + 0.8 * distance)
    shapes = {"Activ": [tie, (3, 3, *corner)], "pSD": [(-0.2, -0.2, 1.2, 1.2)]}
    if covered:
        shapes["NWell"] = [(corner[0] - 2, corner[1] - 2, corner[0] + 2, corner[1] + 2)]
    return shapes


def test_latchup_just_inside(tmp_path):
    print("N+ whose far corner is 19.99 um from the tie on a slant")
    result, figures = run(write_gds(tmp_path / "case.gds", latchup_case(19.99)))
    assert result.returncode == 0
    assert 0.0 <= figures["case_LU_b_margin_um"] <= 0.01


def test_latchup_just_outside(tmp_path):
    print("N+ whose far corner is 20.01 um from the tie on a slant")
    result, figures = run(write_gds(tmp_path / "case.gds", latchup_case(20.01)))
    assert -0.02 <= figures["case_LU_b_margin_um"] < 0.0


def test_latchup_far_part_inside_nwell(tmp_path):
    print("N+ reaching 21 um from the tie, its far end under NWell")
    result, figures = run(write_gds(tmp_path / "case.gds", latchup_case(21.0, covered=True)))
    assert figures["case_LU_b_margin_um"] > 0.0


def test_latchup_farthest_point_between_ties(tmp_path):
    for half, inside in ((19.99, True), (20.01, False)):
        print(f"N+ strip between two ties, its middle {half} um from both")
        shapes = {"Activ": [(0, 0, 1, 1), (3, 0, 2 * half - 1, 1), (2 * half + 1, 0, 2 * half + 2, 1)],
                  "pSD": [(-0.2, -0.2, 1.2, 1.2), (2 * half + 0.8, -0.2, 2 * half + 2.2, 1.2)]}
        result, figures = run(write_gds(tmp_path / "case.gds", shapes))
        assert (figures["case_LU_b_margin_um"] >= 0.0) == inside


def test_latchup_no_nplus_outside_nwell(tmp_path):
    print("cell whose only N+ lies in its NWell")
    shapes = {"NWell": [(-1, -1, 5, 5)], "Activ": [(0, 0, 1, 1), (2, 2, 3, 3)], "pSD": [(-0.2, -0.2, 1.2, 1.2)],
              "Metal1": [(0, 0, 0.2, 0.2)]}
    result, figures = run(write_gds(tmp_path / "case.gds", shapes, base=False))
    assert result.returncode == 0
    assert "case_LU_b_margin_um" not in figures
    assert "case: LU.b not judged, the cell has no N+ Activ outside NWell" in result.stdout


def test_latchup_without_tie_gives_no_figure(tmp_path):
    print("N+ outside NWell and no tie")
    shapes = {"NWell": [(-1, -1, 5, 5)], "Activ": [(0, 0, 1, 1), (10, 0, 11, 1)], "pSD": [(-0.2, -0.2, 1.2, 1.2)],
              "Metal1": [(0, 0, 0.2, 0.2)]}
    result, figures = run(write_gds(tmp_path / "case.gds", shapes, base=False))
    assert "case_LU_b_margin_um" not in figures
    assert "case: LU.b FAILS" in result.stdout


def test_nsd_block_is_not_nplus(tmp_path):
    print("Activ reaching 24 um from the tie, under nSD.block beyond 14 um")
    shapes = {"Activ": [(0, 0, 1, 1), (3, 0, 25, 1)], "pSD": [(-0.2, -0.2, 1.2, 1.2)], "nSD.block": [(15, -1, 30, 2)]}
    result, figures = run(write_gds(tmp_path / "case.gds", shapes))
    assert figures["case_LU_b_margin_um"] == pytest.approx(6.0, abs=0.01)


# Refused inputs
@pytest.mark.parametrize("layer", ["Activ", "pSD", "NWell", "Metal1"])
def test_missing_layer_fails(tmp_path, layer):
    print(f"cell without {layer}")
    shapes = {"NWell": [(-1, -1, 3, 3)], "Activ": [(0, 0, 1, 1), (5, 0, 6, 1), (8, 0, 9, 1)],
              "pSD": [(-0.2, -0.2, 1.2, 1.2), (7.8, -0.2, 9.2, 1.2)], "Metal1": [(0, 0, 0.2, 0.2)]}
    shapes.pop(layer)
    result, figures = run(write_gds(tmp_path / "case.gds", shapes, base=False))
    assert result.returncode != 0
    assert not figures
    assert layer in result.stderr


def test_missing_metal_below_highest_fails(tmp_path):
    print("cell with Metal3 and no Metal2")
    shapes = lower_metals("Metal4")
    shapes.pop("Metal2")
    result, figures = run(write_gds(tmp_path / "case.gds", shapes))
    assert result.returncode != 0
    assert "no shapes on Metal2 10/0." in result.stderr


def test_garbled_file_fails(tmp_path):
    print("file of random bytes")
    gds = tmp_path / "case.gds"
    gds.write_bytes(bytes((index * 37 + 11) % 256 for index in range(4000)))
    result, figures = run(gds)
    assert result.returncode != 0
    assert not figures
    assert "can't be read" in result.stderr


def test_truncated_file_fails(tmp_path):
    print("GDS cut in half")
    gds = write_gds(tmp_path / "case.gds", latchup_case(10.0))
    gds.write_bytes(gds.read_bytes()[:len(gds.read_bytes()) // 2])
    result, figures = run(gds)
    assert result.returncode != 0
    assert not figures


def test_missing_file_fails(tmp_path):
    result, figures = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_missing_top_cell_fails(tmp_path):
    print("file whose top cell is named other than asked")
    gds = write_gds(tmp_path / "case.gds", latchup_case(10.0), cell="other")
    result, figures = run(gds)
    assert result.returncode != 0
    assert "no top cell case" in result.stderr


def test_named_top_cell_and_two_files(tmp_path):
    print("two files, one with its top cell named on the command line")
    first = write_gds(tmp_path / "first.gds", latchup_case(10.0), cell="slice")
    second = write_gds(tmp_path / "case.gds", latchup_case(19.99))
    result, figures = run(f"{first}:slice", second)
    assert result.returncode == 0
    assert figures["slice_LU_b_margin_um"] == pytest.approx(10.0, abs=0.01)
    assert 0.0 <= figures["case_LU_b_margin_um"] <= 0.01


def test_two_wide_lines_facing(tmp_path):
    print("two Metal4 lines 0.5 um wide at 0.23 um over 3 um")
    shapes = lower_metals("Metal4")
    shapes["Metal4"] = [(0, 0, 3, 0.5), (0, 0.73, 3, 1.23)]
    result, figures = run(write_gds(tmp_path / "case.gds", shapes))
    assert figures["case_M4_e_margin_um"] == pytest.approx(-0.01, abs=1e-4)
