"""Corner simulations of one candidate."""

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .netlist import rewrite

DECKS = Path(__file__).parent / "decks"
CELL_FILES = ("precharge", "senseamp", "writedrv")
OFFSET_SEEDS = tuple(range(1, 9))
OFFSET_STEPS = 10
COMMON_MODE_DROP = 0.15


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    hbt: str
    dio: str


CORNERS = {
    "tt": Corner("tt", "tt", 1.20, 27, "typ", "typ", "typ", "tt"),
    "ss": Corner("ss", "ss", 1.08, -40, "wcs", "wcs", "wcs", "ss"),
    "ff": Corner("ff", "ff", 1.32, 125, "bcs", "bcs", "bcs", "ff"),
    "sf": Corner("sf", "sf", 1.08, -40, "wcs", "wcs", "typ", "tt"),
    "fs": Corner("fs", "fs", 1.08, 125, "wcs", "wcs", "typ", "tt"),
}


@dataclass(frozen=True)
class Constraint:
    name: str
    limit: float
    unit: str


# The offset limit is 6 mV against the 8 mV row because an 8-sample sigma has about 27 % standard error.
# The decision deck is the sa_decision row's bench, so it takes the row's limit.
CONSTRAINTS = (
    Constraint("t_decide_ps", 400.0, "ps"),
    Constraint("offset_sigma_ss_mv", 6.0, "mV"),
    Constraint("offset_sigma_ff_mv", 6.0, "mV"),
    Constraint("restore_mv", 20.0, "mV"),
    Constraint("equalize_mv", 2.0, "mV"),
    Constraint("t_flip_ps", 600.0, "ps"),
)
OBJECTIVE = "e_read_fj"
WRONG_DECISION_PS = 1000.0
OFFSET_OUT_OF_RANGE_MV = 60.0


class SimulationError(RuntimeError):
    pass


def model_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def header(corner, seed=None):
    models = model_root() / "models"
    suffix = "_mismatch" if seed is not None else ""
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}{suffix}",
        f".lib {models}/cornerMOShv.lib mos_{corner.process}{suffix}",
        f".lib {models}/cornerRES.lib res_{corner.res}{suffix}",
        f".lib {models}/cornerCAP.lib cap_{corner.cap}{suffix}",
        f".lib {models}/cornerHBT.lib hbt_{corner.hbt}{suffix}",
        f".lib {models}/cornerDIO.lib dio_{corner.dio}",
        f".option seed={seed if seed is not None else 1}",
        ".option method=gear reltol=1e-4",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:.2f}",
    ]
    return "\n".join(lines)


def spiceinit():
    """OSDI lines of the kit's .spiceinit with the kit path spelled out, and one thread."""
    source = model_root() / ".spiceinit"
    lines = []
    for raw in source.read_text().splitlines():
        text = raw.strip()
        if text.startswith("osdi"):
            text = text.replace("$PDK_ROOT/$PDK", str(model_root().parent.parent))
            text = text.replace("$PDK_ROOT", os.environ["PDK_ROOT"])
            lines.append(text)
    lines.append("set num_threads=1")
    return "\n".join(lines) + "\n"


def render(template, corner, cells_dir, seed=None):
    text = (DECKS / template).read_text()
    column = (DECKS / "column.inc").read_text()
    values = {
        "@COLUMN@": column,
        "@HEADER@": header(corner, seed),
        "@CELLS@": str(cells_dir),
        "@STDCELLS@": str(model_root().parent.parent / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"),
        "@VDD@": f"{corner.vdd:.4f}",
        "@HALF@": f"{corner.vdd / 2:.4f}",
        "@VCM@": f"{corner.vdd - COMMON_MODE_DROP:.4f}",
        "@STEPS@": str(OFFSET_STEPS),
    }
    for key, value in values.items():
        text = text.replace(key, value)
    return text


# Result parsing
_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


def parse_figures(text, names):
    """Read 'name = number' lines; a missing, unreadable or non-finite figure is an error."""
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise SimulationError(f"{match.group(1)}: cannot read {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise SimulationError(f"{match.group(1)} is {value}")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"missing {', '.join(missing)}")
    return found


def run_deck(folder, name, text, names, optional=()):
    """Run one deck; figures in optional are returned only where they read cleanly."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {result.returncode}")
    if not log.exists():
        raise SimulationError(f"{name}: no output")
    output = log.read_text(errors="replace")
    try:
        figures = parse_figures(output, names)
    except SimulationError as error:
        raise SimulationError(f"{name}: {error}") from None
    for extra in optional:
        try:
            figures.update(parse_figures(output, [extra]))
        except SimulationError:
            pass
    return figures


def worst(values, sense="max"):
    """The worst of several corner results for an upper (max) or lower (min) limit."""
    values = [float(value) for value in values]
    if not values:
        raise SimulationError("no corner results")
    for value in values:
        if not math.isfinite(value):
            raise SimulationError(f"corner result {value}")
    return max(values) if sense == "max" else min(values)


def offset_sigma(offsets):
    offsets = np.asarray(offsets, dtype=float)
    if len(offsets) < 2 or not np.all(np.isfinite(offsets)):
        raise SimulationError("offset samples missing or not finite")
    return float(np.std(offsets, ddof=1))


def judge(figures):
    """Names of the constraints a candidate's figures break."""
    broken = []
    for constraint in CONSTRAINTS:
        value = figures.get(constraint.name)
        if value is None or not math.isfinite(value):
            raise SimulationError(f"missing figure {constraint.name}")
        if value > constraint.limit:
            broken.append(constraint.name)
    return broken


@dataclass
class Outcome:
    index: int
    phase: str
    unit: np.ndarray
    widths: list
    figures: dict = field(default_factory=dict)
    corners: dict = field(default_factory=dict)
    broken: list = field(default_factory=list)
    error: str = ""

    @property
    def failed(self):
        return bool(self.error)

    @property
    def feasible(self):
        return not self.error and not self.broken


def write_cells(folder, space, unit, source_dir):
    """Copies of the three cells with this candidate's sizes, plus a bitcell and the slice."""
    cells = folder / "cells"
    cells.mkdir(parents=True, exist_ok=True)
    sizes = space.sizes(unit)
    for name, subckt in space.subckts.items():
        (cells / subckt.path.name).write_text(rewrite(subckt, sizes[name]))
    bitcell = Path(source_dir) / "bitcell.spice"
    shutil.copy(bitcell if bitcell.exists() else DECKS / "bitcell.spice", cells / "bitcell.spice")

    # The decision deck drives a whole slice, as the row's bench does
    shutil.copy(Path(source_dir) / "slice4.spice", cells / "slice4.spice")
    return cells


def simulate(folder, cells):
    """Every deck of one candidate; returns the reduced figures and the per-corner ones."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(spiceinit())
    corners = {}

    # Decision time at all five corners, both signs
    decide, wrong = [], []
    for name, corner in CORNERS.items():
        result = run_deck(folder, f"decide_{name}", render("decide.sp", corner, cells),
                          ["q_pos", "q_neg"], optional=["t_pos_ps", "t_neg_ps"])

        # A wrong decision leaves no crossing to time, so it is scored as a full SAE window.
        if result["q_pos"] < corner.vdd / 2 or result["q_neg"] > corner.vdd / 2:
            corners[f"t_decide_ps@{name}"] = WRONG_DECISION_PS
            wrong.append(name)
        elif "t_pos_ps" in result and "t_neg_ps" in result:
            corners[f"t_decide_ps@{name}"] = max(result["t_pos_ps"], result["t_neg_ps"])
        else:
            raise SimulationError(f"decide_{name}: decision right but not timed")
        decide.append(corners[f"t_decide_ps@{name}"])

    # Offset from eight seeds at ss and ff
    saturated = []
    for name in ("ss", "ff"):
        offsets = []
        for seed in OFFSET_SEEDS:
            result = run_deck(folder, f"offset_{name}_{seed}",
                              render("offset.sp", CORNERS[name], cells, seed),
                              ["offset_mv", "q_high_steps"])
            offsets.append(result["offset_mv"])
            if result["q_high_steps"] in (0, OFFSET_STEPS):
                saturated.append(f"{name} seed {seed}")

        # An output that never changed over the search (a stuck latch) would show no spread at all.
        if saturated:
            corners[f"offset_sigma_mv@{name}"] = OFFSET_OUT_OF_RANGE_MV
        else:
            corners[f"offset_sigma_mv@{name}"] = offset_sigma(offsets)
    if saturated:
        corners["offset_out_of_range"] = ", ".join(saturated)

    # Bitline restore at ss and fs
    restore, equalize = [], []
    for name in ("ss", "fs"):
        result = run_deck(folder, f"precharge_{name}", render("precharge.sp", CORNERS[name], cells),
                          ["restore_mv", "equalize_mv"])
        corners[f"restore_mv@{name}"] = result["restore_mv"]
        corners[f"equalize_mv@{name}"] = result["equalize_mv"]
        restore.append(result["restore_mv"])
        equalize.append(result["equalize_mv"])

    # Write flip at sf, energy at tt
    flip = run_deck(folder, "write_sf", render("write.sp", CORNERS["sf"], cells), ["t_flip_ps"])
    corners["t_flip_ps@sf"] = flip["t_flip_ps"]
    energy = run_deck(folder, "energy_tt", render("energy.sp", CORNERS["tt"], cells),
                      ["e_read_fj", "q_read"])
    corners["e_read_fj@tt"] = energy["e_read_fj"]
    if energy["q_read"] < CORNERS["tt"].vdd / 2:
        decide.append(WRONG_DECISION_PS)
        wrong.append("tt read")
    if wrong:
        corners["wrong_decision"] = " ".join(wrong)

    figures = {
        "t_decide_ps": worst(decide, "max"),
        "offset_sigma_ss_mv": corners["offset_sigma_mv@ss"],
        "offset_sigma_ff_mv": corners["offset_sigma_mv@ff"],
        "restore_mv": worst(restore, "max"),
        "equalize_mv": worst(equalize, "max"),
        "t_flip_ps": flip["t_flip_ps"],
        OBJECTIVE: energy["e_read_fj"],
    }
    return figures, corners


def evaluate(outcome, space, run_dir, source_dir):
    """Simulate one candidate in its own folder; any simulation fault marks it failed."""
    folder = Path(run_dir) / f"cand_{outcome.index:03d}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    try:
        cells = write_cells(folder, space, outcome.unit, source_dir)
        outcome.figures, outcome.corners = simulate(folder, cells)
        outcome.broken = judge(outcome.figures)
    except (SimulationError, OSError) as error:
        outcome.error = str(error)
    return outcome
