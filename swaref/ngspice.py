"""Run ngspice in batch mode and read the figures that a deck prints."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.\[\]]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
# A singular matrix during gmin or source stepping is only a warning; a run
# that fails for good ends with an error line.
ERRORS = re.compile(r"^(Error|ERROR|.*fatal error|.*[Tt]imestep too small)", re.M)


# The kit's models expect HSPICE-compatible parsing, as the kit's own start-up
# file and the sign-off command set it. Without it the models parse without
# error but VCORE moves by several millivolts at the slow corner.
SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""


class SimulationError(RuntimeError):
    pass


def report(label, compute):
    """A command bench's figures, printed as 'name = value' only once compute() has found them all.

    A failure prints its reason under label and nothing else, and gives exit status 1.
    """
    try:
        figures = compute()
    except (OSError, ValueError, SimulationError) as exc:
        print(f"{label}: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


def run(deck_text, folder, name="run", timeout=600):
    """Write deck_text to folder/name.sp, run it, and return the printed figures.

    A figure is a line 'name = number'. ngspice errors, a non-zero exit, a
    time-out or a deck that prints no figure raise SimulationError.
    """
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{deck}: no result after {timeout} s") from exc
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited {done.returncode}, see {log}")
    found = ERRORS.search(text)
    if found:
        raise SimulationError(f"{deck}: {found.group(0).strip()}, see {log}")
    return parse(text, source=str(log))


def parse(text, source="output"):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise SimulationError(f"{source}: no figure was printed")
    return figures


def read_columns(path, names):
    """Read a wrdata file written for the vectors in names.

    wrdata writes a scale column before every vector, so a row holds
    2 * len(names) numbers. Returns the scale and a dict of columns.
    """
    rows = []
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        values = [float(word) for word in line.split()]
        if len(values) != 2 * len(names):
            raise SimulationError(f"{path}: a row has {len(values)} numbers, expected {2 * len(names)}")
        rows.append(values)
    if not rows:
        raise SimulationError(f"{path}: no data")
    scale = [row[0] for row in rows]
    columns = {name: [row[2 * k + 1] for row in rows] for k, name in enumerate(names)}
    return scale, columns
