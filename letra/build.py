"""Build every cell listed in letra/library/*.toml into build/gds and build/spice."""

import argparse
import importlib
import sys
import tomllib
from pathlib import Path

from letra.files import replace, replace_text

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "letra" / "library"


class LibraryError(ValueError):
    pass


def read_library(folder=LIBRARY):
    cells = []
    files = sorted(Path(folder).glob("*.toml"))
    if not files:
        raise LibraryError(f"no cell list in {folder}")
    for path in files:
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise LibraryError(f"{path}: {error}") from None
        for entry in data.get("cell", []):
            for key in ("name", "generator"):
                if key not in entry:
                    raise LibraryError(f"{path}: a cell has no {key}")
            cells.append(dict(entry, source=str(path)))
    names = [cell["name"] for cell in cells]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise LibraryError(f"cells listed twice: {', '.join(repeated)}")
    return cells


def draw(entry):
    params = {k: v for k, v in entry.items() if k not in ("name", "generator", "source")}
    try:
        module = importlib.import_module(f"letra.cells.{entry['generator']}")
    except ModuleNotFoundError:
        raise LibraryError(f"{entry['source']}: cell {entry['name']}: no generator {entry['generator']!r}") from None
    try:
        return module.draw(entry["name"], **params)
    except TypeError as error:
        # a misspelt or missing parameter
        raise LibraryError(f"{entry['source']}: cell {entry['name']}: {error}") from None


def build(entries, out):
    drawn = [(entry, draw(entry)) for entry in entries]
    for entry, cell in drawn:
        name = entry["name"]
        replace(out / "gds" / f"{name}.gds", cell.drawing.write)
        replace_text(out / "spice" / f"{name}.spice", cell.spice)
        print(f"built {name}" + "".join(f"; {note}" for note in cell.notes))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="only these cells")
    parser.add_argument("--library", default=str(LIBRARY), help="folder of cell lists")
    parser.add_argument("--out", default=str(ROOT / "build"))
    args = parser.parse_args(argv)
    try:
        entries = read_library(args.library)
        if args.cells:
            unknown = sorted(set(args.cells) - {e["name"] for e in entries})
            if unknown:
                raise LibraryError(f"not in the library: {', '.join(unknown)}")
            entries = [e for e in entries if e["name"] in args.cells]
        build(entries, Path(args.out))
    except (LibraryError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
