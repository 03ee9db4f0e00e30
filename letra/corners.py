"""Model headers of the kit's process corners for our own ngspice decks."""

import os
from pathlib import Path

# name: (fet, res, cap), as in the regulator's specification
CORNERS = {
    "tt": ("tt", "nom", "nom"),
    "ss": ("ss", "high", "high"),
    "ff": ("ff", "low", "low"),
    "sf": ("sf", "nom", "nom"),
    "fs": ("fs", "nom", "nom"),
}
TEMPS = (-40, 27, 125)

# The sign-off runs ngspice in HSPICE mode, as the kit's spinit sets it, and so do our runs.
# ng_nomodcheck: the kit's nfet_05v0_nvt at 1/25 um stops ngspice with "pdits is negative" without it.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
LEVELS = ("nom", "low", "high")

# The rescap files call the nominal level "typical".
RESCAP_LEVEL = {"nom": "typical", "low": "low", "high": "high"}


class CornerError(ValueError):
    pass


def combined():
    """The kit's combined model folder, checked to exist."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CornerError("PDK_ROOT is not set")
    folder = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not folder.is_dir():
        raise CornerError(f"{folder}: no such folder (PDK_ROOT={root})")
    return folder


def resolve(corner):
    """(process, res, cap) of a corner name or of an explicit tuple."""
    if isinstance(corner, str):
        if corner not in CORNERS:
            raise CornerError(f"unknown corner {corner!r} (known: {', '.join(CORNERS)})")
        return CORNERS[corner]
    try:
        process, res, cap = corner
    except (TypeError, ValueError):
        raise CornerError(f"corner {corner!r} is neither a name nor a (process, res, cap) tuple") from None
    if process not in PROCESSES:
        raise CornerError(f"unknown process {process!r} in corner {corner!r}")
    for kind, level in (("res", res), ("cap", cap)):
        if level not in LEVELS:
            raise CornerError(f"unknown {kind} level {level!r} in corner {corner!r} (known: {', '.join(LEVELS)})")
    return process, res, cap


def files(corner):
    """The model files of a corner in include order, each checked to exist."""
    process, res, cap = resolve(corner)
    folder = combined()
    rescap = f"res_{RESCAP_LEVEL[res]}__cap_{RESCAP_LEVEL[cap]}"
    paths = [folder / "continuous" / f"parameters_fet_{process}.spice",
             folder / "continuous" / f"parameters_res_{res}.spice",
             folder / "continuous" / f"parameters_cap_{cap}.spice"]
    paths += [folder / "continuous" / f"models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    paths += [folder / "corners" / f"{process}.spice",
              folder / "corners" / process / "specialized_cells.spice",
              folder / "rescap" / f"{rescap}.spice",
              folder / "rescap" / f"{rescap}__lin.spice"]
    for path in paths:
        if not path.is_file():
            raise CornerError(f"{path}: no such model file for corner {corner!r}")
    return paths


def header(corner, temp, mismatch=False):
    """Parameter lines, includes and temperature that open a deck at one corner.

    With mismatch the per-instance mismatch of the kit's _mm libraries is switched on.
    The deck then needs a fixed seed of its own.
    """
    paths = files(corner)
    try:
        temp = float(temp)
    except (TypeError, ValueError):
        raise CornerError(f"temperature {temp!r} is not a number") from None
    lines = [f".param MC_MM_SWITCH={1 if mismatch else 0}",
             ".param MC_PR_SWITCH=0",
             ".param corner_factor=1",
             ".param process_mc_factor=1",
             ".param mismatch_factor=1"]
    lines += [f".include {path}" for path in paths]
    lines.append(f".temp {temp:g}")
    return "\n".join(lines) + "\n"
