#!/usr/bin/env python3
"""Write the mirror bench deck (benches/mirror.sp) from the cell list of the cascode mirrors."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from letra.files import replace_text  # noqa: E402

PREFIX = "sky130_fd_pr__"
POLARITY = {
    "nfet_01v8": "n",
    "pfet_01v8": "p",
    "nfet_g5v0d10v5": "n",
    "pfet_g5v0d10v5": "p",
}

# reference current per square of the reference device (A), moderate inversion
DENSITY = 3e-7
FIGURE = "ratio_error_pct"
GENERATORS = ("cascode_mirror",)
KEYS = {"name", "generator", "device", "w", "l", "ratio", "fingers", "cascode_w", "cascode_l", "kit"}
SPICE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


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

    if entry.get("generator", "cascode_mirror") not in GENERATORS:
        raise DeckError(f"{path}: {name} is drawn by {entry['generator']!r}, not by {' or '.join(GENERATORS)}")

    # A misspelt key (ratios = 4) would otherwise fall back to a default and judge the wrong ratio.
    unknown = sorted(set(entry) - KEYS)
    if unknown:
        raise DeckError(f"{path}: {name} has unknown keys {', '.join(unknown)}")

    device = entry.get("device")
    if not isinstance(device, str):
        raise DeckError(f"{path}: {name} has no device")
    device = device.removeprefix(PREFIX)
    if device not in POLARITY:
        raise DeckError(f"{path}: {name} has an unknown device {entry['device']}")
    sizes = {}
    for key in ("w", "l"):
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise DeckError(f"{path}: {name} needs a positive {key} in um, not {value!r}")
        sizes[key] = float(value)
    if "ratio" not in entry:
        raise DeckError(f"{path}: {name} has no ratio")
    for key in ("ratio", "fingers"):
        value = entry.get(key, 1)
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise DeckError(f"{path}: {name} needs a whole {key} of at least 1, not {value!r}")
        sizes[key] = value
    for key, default in (("cascode_w", sizes["w"]), ("cascode_l", sizes["l"])):
        value = entry.get(key, default)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise DeckError(f"{path}: {name} needs a positive {key} in um, not {value!r}")
        sizes[key] = float(value)
    return dict(name=name, device=device, **sizes)


def number(value):
    return f"{value:.10g}"


def reference_current(cell):
    return DENSITY * cell["fingers"] * cell["w"] / cell["l"]


def circuit(cells):
    """Sources, cells and followers of every cell, numbered from 1 in the order given."""
    lines = [
        "vtop top 0 {vdd}",
        "",
        "* An ideal source feeds IN, and an ideal follower holds OUT at V(IN) through an ammeter.",
        "",
    ]
    for index, cell in enumerate(cells, 1):
        current = number(reference_current(cell))
        lines.append(f"* {cell['name']}: ratio {cell['ratio']}, reference {cell['fingers']} x {cell['w']:g}/{cell['l']:g} um")
        if POLARITY[cell["device"]] == "n":
            lines += [
                f"iin{index} top in{index} {current}",
                f"xmirror{index} in{index} out{index} 0 0 {cell['name']}",
                f"ehold{index} hold{index} 0 in{index} 0 1",
                f"vout{index} hold{index} out{index} 0",
            ]
        else:
            lines += [
                f"iin{index} in{index} 0 {current}",
                f"xmirror{index} in{index} out{index} top top {cell['name']}",
                f"ehold{index} hold{index} 0 in{index} 0 1",
                f"vout{index} out{index} hold{index} 0",
            ]
        lines.append("")
    return lines


def deviation(index, cell):
    """Control lines that leave the signed error of one cell in percent in the vector deviation."""
    current = number(reference_current(cell))
    return [
        f"let iout = i(vout{index})",
        f"let deviation = 100 * (iout / ({cell['ratio']} * {current}) - 1)",
    ]


def deck(cells, sources):
    lines = [
        "mirror bench: output current of each extracted cascode mirror against its ratio times the reference, OUT held at V(IN)",
        f"* Generated by benches/mirror_deck.py from {', '.join(sources)}. Edit the cell list, not this file.",
        "",
    ]
    lines += circuit(cells)

    # The ammeter reads current into an NMOS output and out of a PMOS one as positive, so a swapped
    # port reads about 200 % rather than hiding behind the magnitude.
    lines += [
        ".control",
        "op",
    ]
    for index, cell in enumerate(cells, 1):
        current = number(reference_current(cell))
        headroom = f"v(in{index})" if POLARITY[cell["device"]] == "n" else f"v(top) - v(in{index})"
        lines += deviation(index, cell)
        lines += [
            f"let vin = {headroom}",
            "let size = abs(deviation)",
            f'echo "{cell["name"]}: iin {current} A, iout $&iout A, error $&deviation %, V(IN) from S $&vin V"',
            f'echo "{FIGURE} = $&size"',
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", nargs="+", default=["letra/library/cascode_mirror.toml", "letra/library/cascode_mirror_corners.toml"],
                        help="cell lists, relative to the project's root")
    parser.add_argument("--out", default="benches/mirror.sp")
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
