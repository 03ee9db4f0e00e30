#!/usr/bin/env python3
"""Monte Carlo of the input offset of each extracted pair against the Pelgrom figure of the kit's mismatch model."""

import argparse
import math
import re
import statistics
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import pair_deck  # noqa: E402
from letra import corners, devices, mismatch  # noqa: E402

LIMITS = ROOT / "signoff" / "primitives.limits.toml"
CORNER = "tt"
SAMPLES = 30
SEED = 1

MonteCarloError = mismatch.MismatchError

SAMPLE = re.compile(r"^pair_sample (\S+) (\S+)$", re.MULTILINE)


def hand_sigma(cell, models=None):
    """Pelgrom sigma of the input offset in V: sqrt(2) A_VT / sqrt(W L) of one device of total width W."""
    avt = mismatch.coefficient(cell["device"], models) * devices.mismatch_scale(cell["device"], cell["w"], cell["l"])
    return math.sqrt(2) * avt / math.sqrt(cell["fingers"] * cell["w"] * cell["l"])


def typical():
    """vdd and temperature of the typical corner of the primitives' specification."""
    data = tomllib.loads(LIMITS.read_text())
    (corner,) = [corner for corner in data["corner"] if corner["name"] == CORNER]
    return corner["vdd"], corner["temp"]


def deck(cells, netlists, samples=SAMPLES, seed=SEED):
    vdd, temp = typical()
    lines = [
        "pair Monte Carlo: input offset of each extracted pair with the kit's device mismatch",
        corners.header(CORNER, temp, mismatch=True).rstrip("\n"),
        f".param vdd={vdd:g}",
    ]
    lines += [f".include {path}" for path in netlists]
    lines += [""] + pair_deck.circuit(cells)

    # The mismatch is drawn again at every reset, and kept through the alters of one sample.
    lines += [".control", f"setseed {seed}", "reset", "let sample = 0", f"while sample < {samples}"]
    lines += ["  " + line for line in pair_deck.balance(cells)]
    lines += [f'  echo "pair_sample {cell["name"]} $offset{n}"' for n, cell in enumerate(cells, 1)]
    # Old plots are dropped, because ngspice slows with every plot it keeps.
    lines += ["  destroy all", "  reset", "  let sample = sample + 1", "end", ".endc", ".end", ""]
    return "\n".join(lines)


def parse(output, cells, samples):
    """Offsets in V of every sample of every cell, from the run's output."""
    offsets = {cell["name"]: [] for cell in cells}
    for name, value in SAMPLE.findall(output):
        if name not in offsets:
            raise MonteCarloError(f"a sample of {name}, which is not in the cell list")
        try:
            number = float(value)
        except ValueError:
            raise MonteCarloError(f"garbled offset {value!r} of {name}") from None
        if not math.isfinite(number):
            raise MonteCarloError(f"offset {value} of {name} is not a number")
        offsets[name].append(number)
    for name, values in offsets.items():
        if len(values) != samples:
            raise MonteCarloError(f"{name} has {len(values)} of {samples} samples")
    return offsets


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", nargs="+", default=["letra/library/diff_pair.toml"],
                        help="cell lists, relative to the project's root")
    parser.add_argument("--netlists", nargs="+", help="extracted netlists in the order of the cells "
                        "(default build/extracted/CELL.spice)")
    parser.add_argument("--extract", metavar="CONFIG", help="run signoff extract CONFIG on the cells first")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--folder", default="build/pair_mc", help="run folder, relative to the project's root")
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        if args.samples < 2:
            raise MonteCarloError(f"{args.samples} samples give no sigma")
        cells = pair_deck.read_cells([ROOT / path for path in args.cells])
        if args.extract:
            netlists = mismatch.extract(args.extract, [cell["name"] for cell in cells])
        elif args.netlists:
            netlists = [Path(path).resolve() for path in args.netlists]
        else:
            netlists = [ROOT / "build" / "extracted" / f"{cell['name']}.spice" for cell in cells]
        if len(netlists) != len(cells):
            raise MonteCarloError(f"{len(netlists)} netlists for {len(cells)} cells")
        missing = [str(path) for path in netlists if not path.is_file()]
        if missing:
            raise MonteCarloError(f"no extracted netlist {', '.join(missing)}")
        output = mismatch.run_ngspice(ROOT / args.folder, "pair_mc", deck(cells, netlists, args.samples, args.seed))
        offsets = parse(output, cells, args.samples)
    except (pair_deck.DeckError, MonteCarloError, corners.CornerError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    failed = 0
    print(f"{args.samples} samples at {CORNER}, seed {args.seed}; A_VT from the kit's models_global.spice")
    print(f"{'cell':32} {'mean uV':>9} {'sigma uV':>9} {'hand uV':>9} {'ratio':>6}")
    for cell in cells:
        values = offsets[cell["name"]]
        sigma = statistics.stdev(values)
        hand = hand_sigma(cell)
        ratio, ok = mismatch.judge(sigma, hand)
        failed += not ok
        print(f"{cell['name']:32} {1e6 * statistics.mean(values):9.1f} {1e6 * sigma:9.1f} {1e6 * hand:9.1f} "
              f"{ratio:6.3f}{'' if ok else f'  outside 1/{mismatch.BAND:g} to {mismatch.BAND:g}'}")
    print(f"run time {time.monotonic() - start:.1f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
