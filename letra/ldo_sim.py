"""Runs of the regulator's decks on the netlisted schematic, one folder and one ngspice thread each."""

import math
import re
import shutil
import subprocess
from pathlib import Path

from letra import corners
from letra.files import replace_text

ROOT = Path(__file__).resolve().parent.parent
SIZED = ROOT / "build" / "ldo" / "letra_ldo_sized.spice"
RUNS = ROOT / "build" / "ldo" / "runs"
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"^\s*(Error|Fatal)\b|aborted|Timestep too small|singular matrix|failed", re.I)


class SimulationError(RuntimeError):
    pass


def parse(text, where, status=0):
    """Figures printed as `name = value`; an error line, a bad status or a non-finite value fails."""
    if status != 0:
        raise SimulationError(f"{where}: ngspice ended with status {status}")
    figures = {}
    for line in text.splitlines():
        if FAILURE.search(line):
            raise SimulationError(f"{where}: {line.strip()}")
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if not math.isfinite(value):
            raise SimulationError(f"{where}: {match.group(1)} is {match.group(2)}")
        figures.setdefault(match.group(1), []).append(value)
    if not figures:
        raise SimulationError(f"{where}: no figures printed")
    return figures


def bench(deck, corner, temp, name, cells=SIZED, vdd=2.1, params=None, expect=(), timeout=1800):
    """Run a bench deck as the sign-off composes it: title, corner header, vdd, cells, then the deck.

    The deck itself holds no models and no cells. Figures are returned in the order printed, and each
    name in expect must be among them.
    """
    deck, cells = Path(deck), Path(cells)
    for path in (deck, cells):
        if not path.is_file():
            raise SimulationError(f"{path}: no such file (run make netlist first for the build files)")
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    lines = deck.read_text().splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith((".", "*")):
        raise SimulationError(f"{deck}: the first line must be the deck's title")
    folder = RUNS / name
    folder.mkdir(parents=True, exist_ok=True)
    given = [f".param {key}={value}" for key, value in (params or {}).items()]
    text = "\n".join([lines[0], corners.header(corner, temp), f".param vdd={vdd}", *given, cells.read_text()]
                     + lines[1:]) + "\n"
    replace_text(folder / "run.sp", text)
    # Without the sign-off's HSPICE mode the no-load phase margin reads nearly a degree high.
    replace_text(folder / ".spiceinit", corners.SPICEINIT)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck.name} at {corner} {temp} C did not end within {timeout} s") from None
    (folder / "run.out").write_text(result.stdout + result.stderr)
    figures = parse(result.stdout + result.stderr, f"{deck.name} at {corner} {temp} C", result.returncode)
    missing = [figure for figure in expect if figure not in figures]
    if missing:
        raise SimulationError(f"{deck.name} at {corner} {temp} C printed no {', '.join(missing)}")
    return figures
