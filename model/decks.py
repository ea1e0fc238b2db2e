"""Filling in and running the model's decks."""
import re
import subprocess
import time
from pathlib import Path

from subcircuits import read_text

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"

PLACEHOLDER = re.compile(r"\$([A-Z][A-Z0-9_]*)\b")
INCLUDE = re.compile(r"(?im)^(\.include\s+)(?![$/])(\S+)")
ERROR_LINE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                        r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                        r"Unable to open input file|could not find a valid modelname|"
                        r"^Too (few|many) parameters for subcircuit|no such vector", re.M)


class ModelError(Exception):
    """A simulation or result that the model cannot use."""


def flat_cells(netlist):
    """Subcircuits of the netlist that call no other subcircuit of it, as an extraction is."""
    cells = read_text(netlist.lower(), devices=False)
    return {name for name, cell in cells.items() if not cell.calls & set(cells)}


def flatten_paths(deck, flat, included=""):
    """Write x1.xsa1.out as x1.xsa1_out where x1 is an instance of a flat cell, at any depth."""
    for cell in flat:
        for instance in re.findall(rf"(?im)^(x\S*)[ \t].*[ \t]{re.escape(cell)}[ \t]*$", deck + "\n" + included):
            deck = re.sub(rf"(?i)(?<![\w])({re.escape(instance)}\.)((?:x[\w\[\]]*\.)+)",
                          lambda match: match[1] + match[2].replace(".", "_"), deck)
    return deck


def fill(text, values, netlist):
    """The deck with its placeholders, includes and inner node paths made ready for this run."""
    missing = sorted({name for name in PLACEHOLDER.findall(text) if name not in values})
    if missing:
        raise ModelError(f"the deck names {', '.join(missing)}, which the bench does not give")
    text = PLACEHOLDER.sub(lambda match: str(values[match[1]]), text)
    text = INCLUDE.sub(lambda match: match[1] + str((DECKS / match[2]).resolve()), text)
    included = []
    for path in re.findall(r"(?im)^\.include\s+(\S+)", text):
        if not Path(path).is_file():
            raise ModelError(f"the deck includes {path}, which does not exist")
        if Path(path).parent == DECKS:
            included.append(Path(path).read_text())
    return flatten_paths(text, flat_cells(netlist), "\n".join(included))


def run(name, values, run_dir, netlist, minutes=20):
    """Run benches/model/NAME.sp in the run folder. Returns the log and the ngspice time in seconds."""
    source = DECKS / f"{name}.sp"
    try:
        text = source.read_text()
    except OSError as error:
        raise ModelError(f"cannot read {source}: {error}") from error
    deck = Path(run_dir) / f"{name}.sp"
    log = Path(run_dir) / f"{name}.log"
    deck.write_text(fill(text, values, netlist))

    # Run ngspice in batch mode, one thread, from the run folder
    start = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise ModelError(f"{name}: ngspice ran past {minutes} minutes") from error
    seconds = time.monotonic() - start
    output = done.stdout + done.stderr
    log.write_text(output)
    errors = [line.strip() for line in output.split("\n") if ERROR_LINE.search(line)]
    if done.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit code {done.returncode}"
        raise ModelError(f"{name}: ngspice failed ({reason}); see {log}")
    return output, seconds
