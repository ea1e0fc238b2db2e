"""Corner simulations of one candidate."""

import importlib.util
import math
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .netlist import rewrite

PROJECT = Path(__file__).resolve().parents[1]
DECKS = ("sa_decide", "sa_offset")
OFFSET_SEEDS = tuple(range(101, 109))
OFFSET_CORNERS = ("ff", "fs")
TIMEOUT_SECONDS = 3600
WRONG_DECISION_PS = 9999.0
DECIDE_FIGURES = ("t_decide_ps", "t_decide_pos_ps", "t_decide_neg_ps", "v_bl_min_v", "v_bl_max_v",
                  "e_column_fj", "restore_mv", "equalize_mv", "t_flip_ps")
OFFSET_FIGURES = ("offset_mv", "bracket_ok")


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"

    def __str__(self):
        others = [f"{part} {getattr(self, part)}" for part in ("res", "cap", "hbt")
                  if getattr(self, part) != "typ"]
        return ", ".join([self.process, f"{self.vdd:g} V", f"{self.temp:g} C", *others])

    @property
    def diode(self):
        return f"dio_{self.process if self.process in ('ss', 'ff') else 'tt'}"


@dataclass(frozen=True)
class Constraint:
    name: str
    figure: str
    limit: float
    unit: str
    corners: tuple
    scale: str = "log"


# Each constraint is a row with a stated margin, or the column's function, and nothing tighter.
# The offset limit is 6 mV against the 8 mV row because an 8-sample sigma has about 27 % standard
# error, and the decision limit 360 ps against the 400 ps row because the wire is an estimate.
ALL_CORNERS = ("tt", "ss", "ff", "sf", "fs")
CONSTRAINTS = (
    Constraint("t_decide_ps", "t_decide_ps", 360.0, "ps", ALL_CORNERS),
    Constraint("offset_sigma_ff_mv", "offset_sigma_mv", 6.0, "mV", ("ff",)),
    Constraint("offset_sigma_fs_mv", "offset_sigma_mv", 6.0, "mV", ("fs",)),
    Constraint("restore_mv", "restore_mv", 20.0, "mV", ("ss", "fs")),
    Constraint("equalize_mv", "equalize_mv", 2.0, "mV", ("ss", "fs")),
    Constraint("v_bl_over_v", "v_bl_over_v", 0.2, "V", ALL_CORNERS, "linear"),
)
OBJECTIVE = "e_column_fj"
OBJECTIVE_CORNER = "tt"


# Project settings
def load_corners(root=PROJECT):
    table = tomllib.loads((Path(root) / "signoff" / "iricol.limits.toml").read_text())
    corners = {}
    for entry in table.get("corner", []):
        corners[entry["name"]] = Corner(entry["name"], entry["process"], entry["vdd"], entry["temp"],
                                        entry.get("res", "typ"), entry.get("cap", "typ"),
                                        entry.get("hbt", "typ"))
    missing = [name for name in ALL_CORNERS if name not in corners]
    if missing:
        raise SimulationError(f"corners {', '.join(missing)} are not in the limits")
    return corners


def solver_options(root=PROJECT):
    table = tomllib.loads((Path(root) / "signoff" / "iricol.toml").read_text())
    try:
        return table["spice"]["options"]
    except KeyError:
        raise SimulationError("signoff/iricol.toml has no [spice] options") from None


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2"


# Deck header, in the form signoff puts in front of a deck
def header(corner, options, seed=None):
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    end = "_mismatch" if seed is not None else ""
    sections = (("MOSlv", f"mos_{corner.process}{end}"), ("MOShv", f"mos_{corner.process}{end}"),
                ("RES", f"res_{corner.res}{end}"), ("CAP", f"cap_{corner.cap}{end}"),
                ("HBT", f"hbt_{corner.hbt}{end}"), ("DIO", corner.diode))
    lines = [f"* run at {corner}"]
    lines += [f".lib {models}/corner{file}.lib {section}" for file, section in sections]
    lines += [f".include {models}/sg13g2_bondpad.lib",
              f".option seed={seed or 1} {options}",
              f".temp {corner.temp}",
              f".param vdd={corner.vdd}"]
    return "\n".join(lines) + "\n"


def standard_cells():
    return kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def spiceinit():
    """OSDI lines of the kit's .spiceinit with the kit path spelled out, and one thread."""
    source = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    lines = []
    for raw in source.read_text().splitlines():
        text = raw.strip()
        if text.startswith("osdi"):
            text = text.replace("$PDK_ROOT/$PDK", str(kit_root()))
            text = text.replace("$PDK_ROOT", os.environ["PDK_ROOT"])
            lines.append(text)
    if not lines:
        raise SimulationError(f"{source} loads no OSDI model")
    lines += ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    return "\n".join(lines) + "\n"


def render(deck, corner, options, seed=None):
    return header(corner, options, seed) + f".include {standard_cells()}\n" + deck


# Candidate folder
def _column_load(root, cells):
    script = Path(root) / "scripts" / "gen_column_load.py"
    specification = importlib.util.spec_from_file_location("gen_column_load", script)
    if specification is None or not script.exists():
        raise SimulationError(f"{script} is missing")
    module = importlib.util.module_from_spec(specification)

    # Any fault of the generator fails this candidate, not the whole run.
    try:
        specification.loader.exec_module(module)
        return module.column_load_text(cells)
    except Exception as error:
        raise SimulationError(f"column load: {type(error).__name__}: {error}") from None


def write_cells(folder, space, unit, root=PROJECT):
    """Copies of every cell, the sized ones with this candidate's widths and lengths."""
    cells = Path(folder) / "cells"
    cells.mkdir(parents=True, exist_ok=True)
    for path in sorted((Path(root) / "cells").glob("*.spice")):
        shutil.copy(path, cells / path.name)
    sizes = space.sizes(unit)
    for name, subckt in space.subckts.items():
        (cells / subckt.path.name).write_text(with_wire(rewrite(subckt, sizes[name]), name, root))
    return cells


def with_wire(text, cell, root=PROJECT):
    """The cell's text with the drawn slice's wire on its inner nodes, where the sizer has it."""
    path = Path(root) / "sizer" / f"{cell}_wire.spice"
    if not path.exists():
        return text
    loads = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]
    lines = text.splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".ends")]
    if len(ends) != 1:
        raise SimulationError(f"{cell}: expected one .ends, found {len(ends)}")
    return "\n".join(lines[:ends[0]] + ["", "* wire of the drawn slice"] + loads + lines[ends[0]:]) + "\n"


_INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)(.*)$", re.IGNORECASE)


def write_benches(folder, root=PROJECT):
    """The rows' decks with their includes pointed at this candidate's copies."""
    folder = Path(folder)
    source = Path(root) / "benches"
    cells = folder / "cells"
    benches = folder / "benches"
    benches.mkdir(parents=True, exist_ok=True)

    # Regenerate the column load from the candidate's cells
    (benches / "column_load.inc").write_text(_column_load(root, cells))

    decks = {}
    for name in DECKS:
        lines = []
        for line in (source / f"{name}.sp").read_text().splitlines():
            match = _INCLUDE.match(line)
            if match:
                line = match.group(1) + str(_copied(match.group(2).strip("\"'"), source, folder)) + match.group(3)
            lines.append(line)
        decks[name] = "\n".join(lines) + "\n"
    return benches, decks


def _copied(name, source, folder):
    original = (source / name).resolve()
    if original.parent == (source.parent / "cells").resolve():
        target = folder / "cells" / original.name
        if not target.exists():
            raise SimulationError(f"the deck includes {name}, which is not a cell")
        return target
    if original.parent == source.resolve():
        target = folder / "benches" / original.name
        if not target.exists():
            if not original.exists():
                raise SimulationError(f"the deck includes {name}, which is missing")
            shutil.copy(original, target)
        return target
    raise SimulationError(f"the deck includes {name} from outside cells/ and benches/")


# Result parsing
# ngspice prefixes a vector with its plot (tran1., const.) once a deck has made several plots.
_FIGURE = re.compile(r"^\s*(?:[A-Za-z]\w*\.)?([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


def parse_figures(text, names):
    """Read 'name = number' lines. A missing, repeated, unreadable or non-finite figure is an error."""
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise SimulationError(f"{name} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise SimulationError(f"{name}: cannot read {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise SimulationError(f"{name} is {value}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"missing {', '.join(missing)}")
    return found


def run_deck(folder, stem, text, names):
    deck = Path(folder) / f"{stem}.sp"
    log = Path(folder) / f"{stem}.log"
    deck.write_text(text)
    try:
        with open(log, "w") as stream:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                    stderr=subprocess.STDOUT, timeout=TIMEOUT_SECONDS)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{stem}: timed out after {TIMEOUT_SECONDS} s") from None
    if result.returncode != 0:
        raise SimulationError(f"{stem}: ngspice exit {result.returncode}")
    if not log.exists():
        raise SimulationError(f"{stem}: no output")
    try:
        return parse_figures(log.read_text(errors="replace"), names)
    except SimulationError as error:
        raise SimulationError(f"{stem}: {error}") from None


# Corner reduction
def worst_corner(values):
    """The corner with the largest value, for an upper limit."""
    if not values:
        raise SimulationError("no corner results")
    for corner, value in values.items():
        if not math.isfinite(value):
            raise SimulationError(f"corner {corner} result {value}")
    corner = max(values, key=lambda name: values[name])
    return corner, values[corner]


def offset_sigma(offsets):
    offsets = np.asarray(offsets, dtype=float)
    if len(offsets) < 2 or not np.all(np.isfinite(offsets)):
        raise SimulationError("offset samples missing or not finite")
    return float(np.std(offsets, ddof=1))


@dataclass
class Outcome:
    index: int
    phase: str
    unit: np.ndarray
    values: list
    figures: dict = field(default_factory=dict)
    corners: dict = field(default_factory=dict)
    worst: dict = field(default_factory=dict)
    unbracketed: dict = field(default_factory=dict)
    broken: list = field(default_factory=list)
    error: str = ""

    @property
    def failed(self):
        return bool(self.error)

    @property
    def feasible(self):
        return not self.error and not self.broken


def judge(figures, unbracketed=None):
    """Names of the constraints a candidate breaks. An unbracketed offset corner breaks its own."""
    unbracketed = unbracketed or {}
    broken = []
    for constraint in CONSTRAINTS:
        if constraint.figure == "offset_sigma_mv" and unbracketed.get(constraint.corners[0]):
            broken.append(constraint.name)
            continue
        value = figures.get(constraint.name)
        if value is None or not math.isfinite(value):
            raise SimulationError(f"missing figure {constraint.name}")
        if value > constraint.limit:
            broken.append(constraint.name)
    if figures.get(OBJECTIVE) is None:
        raise SimulationError(f"missing figure {OBJECTIVE}")
    return broken


def simulate(benches, decks, corners, options):
    """Every run of one candidate: the per-corner figures, the reduced ones and the unbracketed seeds."""
    per_corner = {}

    # Decision deck at every corner
    for name in ALL_CORNERS:
        corner = corners[name]
        result = run_deck(benches, f"sa_decide_{name}", render(decks["sa_decide"], corner, options),
                          DECIDE_FIGURES)
        for figure, value in result.items():
            per_corner[f"{figure}@{name}"] = value
        per_corner[f"v_bl_over_v@{name}"] = result["v_bl_max_v"] - corner.vdd

    # An unbracketed sample has no offset, so it fails its own corner and no other.
    unbracketed = {}
    for name in OFFSET_CORNERS:
        offsets, missed = [], []
        for seed in OFFSET_SEEDS:
            result = run_deck(benches, f"sa_offset_{name}_{seed}",
                              render(decks["sa_offset"], corners[name], options, seed), OFFSET_FIGURES)
            if result["bracket_ok"] not in (0.0, 1.0):
                raise SimulationError(f"sa_offset_{name}_{seed}: bracket_ok is {result['bracket_ok']}")
            if result["bracket_ok"] == 1.0:
                offsets.append(result["offset_mv"])
            else:
                missed.append(seed)
        if missed:
            unbracketed[name] = missed
        else:
            per_corner[f"offset_sigma_mv@{name}"] = offset_sigma(offsets)

    # Reduce each constraint to its worst corner
    figures, worst = {}, {}
    for constraint in CONSTRAINTS:
        names = [name for name in constraint.corners if name not in unbracketed]
        if not names:
            continue
        corner, value = worst_corner({name: per_corner[f"{constraint.figure}@{name}"] for name in names})
        figures[constraint.name], worst[constraint.name] = value, corner
    figures[OBJECTIVE] = per_corner[f"{OBJECTIVE}@{OBJECTIVE_CORNER}"]
    return figures, per_corner, worst, unbracketed


def evaluate(outcome, space, run_dir, root=PROJECT):
    """Simulate one candidate in its own folder. Any simulation fault marks it failed."""
    folder = Path(run_dir) / f"cand_{outcome.index:03d}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    try:
        corners, options = load_corners(root), solver_options(root)
        write_cells(folder, space, outcome.unit, root)
        benches, decks = write_benches(folder, root)
        (benches / ".spiceinit").write_text(spiceinit())
        figures, per_corner, worst, unbracketed = simulate(benches, decks, corners, options)
        outcome.broken = judge(figures, unbracketed)
        outcome.figures, outcome.corners = figures, per_corner
        outcome.worst, outcome.unbracketed = worst, unbracketed
    except (SimulationError, OSError) as error:
        outcome.error = str(error)
    return outcome
