"""No built cell may equal a kit cell on diffusion, poly and met1, however it is moved or turned."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as kdb

from letra import rules
from letra.layout import read_gds

USAGE = """\
Every cell of each GDS given is compared with every cell of the kit's
sky130_fd_pr and sky130_fd_sc_hd GDS libraries, read in place under
$PDK_ROOT/sky130A/libs.ref (or --kit-root). Each side is flattened and merged
on three layers (diff with tap, poly, met1), turned into each of the eight
orientations and moved so that the box of the three layers starts at the
origin. A cell that equals a kit cell on all three layers fails. Cells with
nothing on any of the three layers are left out on both sides, because they
have nothing to compare. Exit status is 0 only when every file passes."""

LIBRARIES = ("sky130_fd_pr", "sky130_fd_sc_hd")
GROUPS = (("diff and tap", ("diff", "tap")), ("poly", ("poly",)), ("met1", ("met1",)))
NM = 0.001
ORIENTATIONS = {
    "as drawn": kdb.Trans.R0,
    "turned 90 degrees": kdb.Trans.R90,
    "turned 180 degrees": kdb.Trans.R180,
    "turned 270 degrees": kdb.Trans.R270,
    "mirrored in x": kdb.Trans.M0,
    "mirrored in x and turned 90 degrees": kdb.Trans.M45,
    "mirrored in x and turned 180 degrees": kdb.Trans.M90,
    "mirrored in x and turned 270 degrees": kdb.Trans.M135,
}


class OriginalError(ValueError):
    pass


def read_layout(path):
    return read_gds(path, OriginalError)


def cell_layers(layout, cell):
    """The three merged layers of a cell, flattened and in nm."""
    scale = kdb.ICplxTrans(layout.dbu / NM)
    regions = []
    for _, names in GROUPS:
        region = kdb.Region()
        for name in names:
            index = layout.find_layer(*rules.layer(name))
            if index is not None:
                region += kdb.Region(cell.begin_shapes_rec(index))
        if layout.dbu != NM:
            region = region.transformed(scale)
        regions.append(region.merged())
    return regions


def normalised(regions, orientation=kdb.Trans.R0):
    turned = [region.transformed(orientation) for region in regions]
    box = kdb.Box()
    for region in turned:
        box += region.bbox()
    shift = kdb.Trans(-box.left, -box.bottom)
    return [region.transformed(shift) for region in turned]


def key(regions):
    """Cheap filter: each layer's box, polygon count and area."""
    parts = []
    for region in regions:
        box = region.bbox()
        parts.append(None if box.empty() else (box.left, box.bottom, box.right, box.top, region.count(), region.area()))
    return tuple(parts)


def empty(regions):
    return all(region.is_empty() for region in regions)


def kit_root(root=None):
    if root is not None:
        return Path(root)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise OriginalError("PDK_ROOT is not set, so the kit libraries can't be found (or give --kit-root)")
    return Path(pdk) / rules.KIT / "libs.ref"


def kit_files(root):
    files = []
    for library in LIBRARIES:
        folder = root / library / "gds"
        found = sorted(folder.glob("*.gds"))
        if not found:
            raise OriginalError(f"no GDS of the kit library {library} in {folder}")
        files += [(library, path) for path in found]
    return files


_kit_cache = {}


def kit_index(root=None):
    """Signatures of every kit cell, keyed by the cheap filter; read once per root in a process."""
    root = kit_root(root).resolve()
    if root in _kit_cache:
        return _kit_cache[root]
    index = {}
    for library, path in kit_files(root):
        try:
            layout = read_layout(path)
        except OriginalError as error:
            raise OriginalError(f"kit library {library}: {error}") from None
        for cell in layout.each_cell():
            regions = normalised(cell_layers(layout, cell))
            if not empty(regions):
                index.setdefault(key(regions), []).append((library, cell.name, regions))
    if not index:
        raise OriginalError(f"the kit libraries under {root} hold no cell on diff, tap, poly or met1")
    _kit_cache[root] = index
    return index


def matches(regions, index):
    """Kit cells that equal the regions in some orientation, as (library, cell, orientation)."""
    found = []
    for name, orientation in ORIENTATIONS.items():
        turned = normalised(regions, orientation)
        for library, cell, kit in index.get(key(turned), []):
            if all((ours ^ theirs).is_empty() for ours, theirs in zip(turned, kit)):
                found.append((library, cell, name))
    return found


def check_file(path, index):
    """Problems and notes for every cell of one GDS."""
    layout = read_layout(path)
    problems, notes = [], []
    for cell in layout.each_cell():
        regions = cell_layers(layout, cell)
        if empty(regions):
            notes.append(f"{path}: {cell.name}: nothing on diff, tap, poly or met1, so nothing to compare")
            continue
        seen = set()
        for library, kit_cell, orientation in matches(regions, index):
            if kit_cell not in seen:
                seen.add(kit_cell)
                problems.append(f"{path}: {cell.name} equals the kit cell {kit_cell} of {library} "
                                f"on diff and tap, poly and met1 ({orientation})")
    return problems, notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m letra.original", description=USAGE,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("gds", nargs="+", help="GDS files to compare")
    parser.add_argument("--kit-root", help="folder holding the kit libraries (default $PDK_ROOT/sky130A/libs.ref)")
    args = parser.parse_args(argv)

    try:
        index = kit_index(args.kit_root)
    except OriginalError as error:
        print(f"FAIL {error}")
        print("original: the kit libraries can't be read, so no file is judged")
        return 1

    failed = 0
    for path in args.gds:
        try:
            problems, notes = check_file(path, index)
        except OriginalError as error:
            problems, notes = [str(error)], []
        for note in notes:
            print(f"note: {note}")
        if problems:
            failed += 1
            for problem in problems:
                print(f"FAIL {problem}")
        else:
            print(f"pass {path}")
    print(f"original: {failed} of {len(args.gds)} file(s) failed, against {sum(map(len, index.values()))} kit cells")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
