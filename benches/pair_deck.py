#!/usr/bin/env python3
"""Write the pair bench deck (benches/pair.sp) from the cell list of the common-centroid pairs."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from letra.files import replace_text  # noqa: E402

PREFIX = "sky130_fd_pr__"
FIGURE = "offset_uv"
GENERATORS = ("diff_pair",)
KEYS = {"name", "generator", "device", "w", "l", "fingers", "rows", "kit"}
SPICE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")

# Drain current per square (ID / (W/L), A) at which gm/ID is about 0.6 of its weak-inversion value,
# from ngspice probes of one kit device at tt, 27 C and |VDS| 1.2 V. The pfet_g5v0d10v5 value gives
# the error amplifier's 2 uA per side at W/L = 20.
DENSITY = {
    "nfet_01v8": 1.1e-6,
    "pfet_01v8": 3e-7,
    "nfet_g5v0d10v5": 5e-7,
    "pfet_g5v0d10v5": 1e-7,
    "nfet_05v0_nvt": 1e-6,
}

# Common-mode input in V. NMOS drains sit HEADROOM below {vdd}, PMOS drains HEADROOM above ground,
# and the PMOS body is tied to the tail as in the error amplifier.
# The common mode is set so that the tail node stays 0.25 V or more from its rail at 1.8 V for every
# w and l of the range at tt, ss and ff, which leaves room for a real tail device. Long PMOS need the
# most: at 0.6 V a pfet_01v8 of l 4 um put its tail at 1.797 V at ff, -40 C.
COMMON_MODE = {
    "nfet_01v8": 1.1,
    "pfet_01v8": 0.3,
    "nfet_g5v0d10v5": 1.3,
    "pfet_g5v0d10v5": 0.4,
    "nfet_05v0_nvt": 0.8,
}
HEADROOM = 0.3

# Input step of the slope, in V
STEP = 1e-3


class DeckError(ValueError):
    pass


def read_cells(paths):
    cells = []
    origin = {}
    for path in paths:
        try:
            data = tomllib.loads(Path(path).read_bytes().decode())
        except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
            raise DeckError(f"{path}: {error}") from None
        entries = data.get("cell", [])
        if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
            raise DeckError(f"{path}: 'cell' must be a list of [[cell]] tables")
        for entry in entries:
            cell = check_cell(entry, path)
            if cell["name"] in origin:
                raise DeckError(f"{path}: {cell['name']} is listed twice (also in {origin[cell['name']]})")
            origin[cell["name"]] = path
            cells.append(cell)
    if not cells:
        raise DeckError(f"no cell in {', '.join(str(path) for path in paths)}")
    return cells


def check_cell(entry, path):
    name = entry.get("name")
    if not isinstance(name, str) or not SPICE_NAME.fullmatch(name):
        raise DeckError(f"{path}: a cell has no usable name ({name!r})")

    # A misspelt size (finger = 8) would otherwise fall back to its default and set the wrong tail.
    unknown = sorted(set(entry) - KEYS)
    if unknown:
        raise DeckError(f"{path}: {name} has unknown keys {', '.join(unknown)}")
    if entry.get("generator", "diff_pair") not in GENERATORS:
        raise DeckError(f"{path}: {name} is drawn by {entry['generator']!r}, not by {' or '.join(GENERATORS)}")

    device = entry.get("device")
    if not isinstance(device, str):
        raise DeckError(f"{path}: {name} has no device")
    device = device.removeprefix(PREFIX)
    if device not in DENSITY:
        raise DeckError(f"{path}: {name} has an unknown device {entry['device']}")
    sizes = {}
    for key in ("w", "l"):
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise DeckError(f"{path}: {name} needs a positive {key} in um, not {value!r}")
        sizes[key] = float(value)
    for key, default in (("fingers", 2), ("rows", 1)):
        value = entry.get(key, default)
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise DeckError(f"{path}: {name} needs a whole number of {key} of at least 1, not {value!r}")
        sizes[key] = value
    return dict(name=name, device=device, **sizes)


def number(value):
    return f"{value:.10g}"


def tail(cell):
    """Tail current of a pair: both devices at DENSITY."""
    return 2 * DENSITY[cell["device"]] * cell["fingers"] * cell["w"] / cell["l"]


def circuit(cells):
    """Sources and pairs of every cell, shared by the bench and the mismatch run."""
    lines = ["vtop top 0 {vdd}", ""]
    for n, cell in enumerate(cells, 1):
        lines.append(f"* {cell['name']}: {cell['device']}, {cell['fingers']} finger(s) of w {cell['w']:g} um, "
                     f"l {cell['l']:g} um per device")
        lines.append(f"vcm{n} cm{n} 0 {number(COMMON_MODE[cell['device']])}")
        lines.append(f"vdiff{n} ga{n} cm{n} 0")
        if cell["device"].startswith("n"):
            lines += [
                f"vda{n} da{n} 0 {{vdd-{number(HEADROOM)}}}",
                f"vdb{n} db{n} 0 {{vdd-{number(HEADROOM)}}}",
                f"itail{n} s{n} 0 {number(tail(cell))}",
                f"xpair{n} da{n} db{n} ga{n} cm{n} s{n} 0 {cell['name']}",
            ]
        else:
            lines += [
                f"vda{n} da{n} 0 {number(HEADROOM)}",
                f"vdb{n} db{n} 0 {number(HEADROOM)}",
                f"itail{n} top s{n} {number(tail(cell))}",
                f"xpair{n} da{n} db{n} ga{n} cm{n} s{n} s{n} {cell['name']}",
            ]
        lines.append("")
    return lines


def balance(cells, step=STEP):
    """Control lines that leave every input difference at the point of equal drain currents.

    The difference of the currents is taken at zero and at step, and the input is then set to where
    the line through them crosses zero and corrected once more with the same slope. Values are kept
    in variables, because each op starts a plot of its own.
    """
    count = range(1, len(cells) + 1)
    lines = [f"alter vdiff{n} = 0" for n in count] + ["op"]
    for n in count:
        lines += [f"let difference = i(vda{n}) - i(vdb{n})", f"set zero{n} = $&difference",
                  f"alter vdiff{n} = {number(step)}"]
    lines.append("op")
    for n in count:
        lines += [
            f"let slope = (i(vda{n}) - i(vdb{n}) - ($zero{n})) / {number(step)}",
            f"let offset = 0 - ($zero{n}) / slope",
            f"set slope{n} = $&slope",
            f"set offset{n} = $&offset",
            f"alter vdiff{n} = $offset{n}",
        ]
    lines.append("op")
    for n in count:
        lines += [
            f"let offset = ($offset{n}) - (i(vda{n}) - i(vdb{n})) / ($slope{n})",
            f"set offset{n} = $&offset",
            f"alter vdiff{n} = $offset{n}",
        ]
    lines.append("op")
    return lines


def deck(cells, sources):
    lines = [
        "pair bench: systematic input offset of each extracted common-centroid pair, equal loads, no mismatch",
        f"* Generated by benches/pair_deck.py from {', '.join(sources)}. Edit the cell list, not this file.",
        "",
        "* Each pair runs on an ideal tail at a current density of moderate inversion, with both drains",
        "* held at one voltage and GB at the common mode. The offset is the GA - GB at equal drain currents.",
        "",
    ]
    lines += circuit(cells)
    lines += [".control"]
    lines += balance(cells)
    for n, cell in enumerate(cells, 1):
        lines += [
            f"let uv = 1e6 * abs(($offset{n}))",
            f'echo "{cell["name"]}: tail {number(tail(cell))} A, source $&v(s{n}) V, '
            f'ida $&i(vda{n}) A, idb $&i(vdb{n}) A"',
            f'echo "{FIGURE} = $&uv"',
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", nargs="+", default=["letra/library/diff_pair.toml", "letra/library/diff_pair_corners.toml"],
                        help="cell lists, relative to the project's root")
    parser.add_argument("--out", default="benches/pair.sp")
    args = parser.parse_args(argv)
    try:
        cells = read_cells([ROOT / path for path in args.cells])
        replace_text(ROOT / args.out, deck(cells, args.cells))
    except DeckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"error: cannot write {args.out}: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out} with {len(cells)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
