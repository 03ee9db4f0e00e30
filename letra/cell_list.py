"""Cell lists (letra/library/*.toml) as the bench deck writers read them, checked field by field."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

from letra.files import replace_text

SPICE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class CellListError(ValueError):
    pass


def read(paths, check):
    """Every cell of the lists in order, each entry passed through check(entry, path), names unique."""
    cells = []
    origin = {}
    for path in paths:
        try:
            data = tomllib.loads(Path(path).read_bytes().decode())
        except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
            raise CellListError(f"{path}: {error}") from None
        entries = data.get("cell", [])
        if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
            raise CellListError(f"{path}: 'cell' must be a list of [[cell]] tables")
        for entry in entries:
            cell = check(entry, path)
            if cell["name"] in origin:
                raise CellListError(f"{path}: {cell['name']} is listed twice (also in {origin[cell['name']]})")
            origin[cell["name"]] = path
            cells.append(cell)
    if not cells:
        raise CellListError(f"no cell in {', '.join(str(path) for path in paths)}")
    return cells


def name_of(entry, path):
    name = entry.get("name")
    if not isinstance(name, str) or not SPICE_NAME.fullmatch(name):
        raise CellListError(f"{path}: a cell has no usable name ({name!r})")
    return name


def check_keys(entry, path, name, generators, keys, default=None):
    """The generator, then the keys.

    The generator goes first, because every key of another generator's cell is unknown here. A
    misspelt key (finger = 4) would otherwise fall back to its default and size the bench wrongly.
    """
    if entry.get("generator", default) not in generators:
        raise CellListError(f"{path}: {name} is drawn by {entry.get('generator')!r}, not by {' or '.join(generators)}")
    unknown = sorted(set(entry) - set(keys))
    if unknown:
        raise CellListError(f"{path}: {name} has unknown keys {', '.join(unknown)}")


def device_of(entry, path, name, known, prefix="sky130_fd_pr__"):
    device = entry.get("device")
    if not isinstance(device, str):
        raise CellListError(f"{path}: {name} has no device")
    if device.removeprefix(prefix) not in known:
        raise CellListError(f"{path}: {name} has an unknown device {device}")
    return device.removeprefix(prefix)


def length(entry, key, path, name, default=None):
    value = entry.get(key, default)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise CellListError(f"{path}: {name} needs a positive {key} in um, not {value!r}")
    return float(value)


def whole(entry, key, path, name, default=None, least=1):
    value = entry.get(key, default)
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise CellListError(f"{path}: {name} needs {key} to be a whole number of at least {least}, not {value!r}")
    return value


def number(value):
    return f"{value:.10g}"


def write_deck(argv, description, root, cells, out, read_cells, deck):
    """Command line of a deck writer: read the cell lists and write the deck, keeping the old one on an error.

    Paths are taken relative to root, the project that holds the writer.
    """
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--cells", nargs="+", default=cells, help="cell lists, relative to the project's root")
    parser.add_argument("--out", default=out)
    args = parser.parse_args(argv)
    try:
        listed = read_cells([root / path for path in args.cells])
        replace_text(root / args.out, deck(listed, args.cells))
    except CellListError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"error: cannot write {args.out}: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out} with {len(listed)} cells")
    return 0
