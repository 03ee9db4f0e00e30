#!/usr/bin/env python3
"""Random sizes of the MOS array generators over their accepted range, listed for letra.build and signoff."""

import argparse
import math
import random
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from letra.cells import mos_array  # noqa: E402
from letra.rules import GRID, snap  # noqa: E402

# chance of taking a range end exactly, for each end
END = 0.15


def steps(value):
    return round(value / GRID)


def count(rng, low, high):
    """Whole number, log-uniform between the ends, or one of the ends."""
    pick = rng.random()
    if pick < END:
        return low
    if pick < 2 * END:
        return high
    return min(high, int(math.exp(rng.uniform(math.log(low), math.log(high + 1)))))


def length(rng, low, high):
    """Length counted in grid steps, so about half the inner values are odd multiples of 5 nm."""
    return snap(count(rng, steps(low), steps(high)) * GRID)


def size(rng, chooser=False):
    device = rng.choice(sorted(mos_array.DEVICES))
    facts = mos_array.DEVICES[device]
    if facts.native:
        w, l = rng.choice(sorted(mos_array.NVT_SIZES))
    else:
        w = length(rng, facts.min_w, mos_array.RANGE["w"])
        l = length(rng, facts.min_l, mos_array.RANGE["l"])
    fingers = count(rng, 1, mos_array.RANGE["fingers"])
    rows = count(rng, 1, mos_array.RANGE["rows"])

    contact_columns = None
    if rng.random() < 0.7 and not chooser:
        contact_columns = count(rng, 1, mos_array.RANGE["contact_columns"])

    # sd_height goes up from w in 0.01 um steps
    sd_height = None
    if rng.random() < 0.7 and not chooser:
        most = round(mos_array.RANGE["widening"] / (2 * GRID))
        pick = rng.random()
        widening = 0 if pick < END else most if pick < 2 * END else rng.randint(0, most)
        sd_height = snap(w + widening * 2 * GRID)

    # a refused size is a fault here, never a cell to leave out
    mos_array.check_size(device, w, l, fingers, rows, 1 if contact_columns is None else contact_columns, sd_height)
    return dict(device=device, w=float(w), l=float(l), fingers=fingers, rows=rows,
                contact_columns=contact_columns, sd_height=sd_height)


def configuration(name, base, cells, deck=None):
    """Sign-off configuration for cells built under base, relative to the project's root."""
    lines = [
        'include = "signoff/primitives.limits.toml"',
        f'name = "{name}"',
        "",
        "[library]",
        f'layout = "{base.as_posix()}/gds/{{cell}}.gds"',
        f'schematic = "{base.as_posix()}/spice/{{cell}}.spice"',
        'parasitics = "rc"',
        "",
    ]
    for cell in cells:
        lines += ["[[cell]]", f'name = "{cell}"', ""]
    if deck is not None:
        lines += ["[[bench]]", 'name = "mos"', f'deck = "{deck.as_posix()}"', ""]
    return "\n".join(lines)


def value(item):
    return f'"{item}"' if isinstance(item, str) else repr(item)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("seed", nargs="?", type=int, default=1)
    parser.add_argument("--count", type=int, default=60)
    parser.add_argument("--chooser", action="store_true", help="leave every contact choice to the generator")
    args = parser.parse_args(argv)

    rng = random.Random(args.seed)
    base = Path("build") / "draw" / (f"{args.seed}c" if args.chooser else str(args.seed))
    cells = []
    for index in range(args.count):
        generator = "mos_array" if index % 2 == 0 else "ringed_array"
        cell = size(rng, args.chooser)
        kind = "mos" if generator == "mos_array" else "ringed"
        name = (f"draw_{kind}_{index:02d}_{cell['device']}_w{steps(cell['w']) * 5}"
                f"_l{steps(cell['l']) * 5}_{cell['fingers']}x{cell['rows']}")
        cells.append(dict(name=name, generator=generator, **cell))

    # cell list
    lines = [f"# {args.count} random sizes of seed {args.seed}{', contacts chosen' if args.chooser else ''}, "
             "written by review/draw_sizes.py", ""]
    for cell in cells:
        lines.append("[[cell]]")
        lines += [f"{key} = {value(item)}" for key, item in cell.items() if item is not None]
        lines.append("")
    library = ROOT / base / "library" / "cells.toml"
    library.parent.mkdir(parents=True, exist_ok=True)
    library.write_text("\n".join(lines))

    (ROOT / base / "draw.toml").write_text(configuration(f"draw-{base.name}", base, [cell["name"] for cell in cells]))

    for cell in cells:
        optional = ["-" if cell[key] is None else f"{cell[key]:g}" for key in ("contact_columns", "sd_height")]
        print(f"{cell['name']:60} {cell['device']} {cell['w']:g} {cell['l']:g} "
              f"{cell['fingers']}x{cell['rows']} {' '.join(optional)}")


if __name__ == "__main__":
    main()
