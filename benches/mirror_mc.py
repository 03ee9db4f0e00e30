#!/usr/bin/env python3
"""Fixed-seed Monte Carlo of the extracted cascode mirrors' ratio error, against a hand figure from the kit's A_VT."""

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import mirror_deck  # noqa: E402
from letra import corners, devices, mismatch  # noqa: E402
from letra.cells import cascode_mirror  # noqa: E402

SAMPLES = 30
SEED = 1
SAMPLE_LINE = re.compile(r"^sample (\d+) (\w+) (\S+)$")
OPERATING_LINE = re.compile(r"^operating (\w+) (m1|m3) (\S+) (\S+) (\S+) (\S+)$")


MonteCarloError = mismatch.MismatchError


def sensitivities(point):
    """Share of a threshold shift of the bottom and the top device that reaches the current, per volt.

    A bottom device near triode (gds large) hands part of its sensitivity to the cascode above it.
    With the bottom device saturated this is gm/Id for the bottom and zero for the top.
    """
    bottom, top = point["m1"], point["m3"]
    source = top["gm"] + top["gmbs"] + top["gds"]
    total = bottom["gds"] + source
    return bottom["gm"] * source / total / bottom["id"], top["gm"] * bottom["gds"] / total / bottom["id"]


def hand_sigma(cell, point, avt):
    """sigma of the ratio error in percent from the threshold mismatch of all four devices.

    avt is the kit's coefficient, which the nfet_01v8 model scales by the finger size.
    """
    bottom, top = sensitivities(point)
    fingers, ratio = cell["fingers"], cell["ratio"]
    mirror = cell["w"] * cell["l"] * fingers
    cascode = cell["cascode_w"] * cell["cascode_l"] * fingers
    bottom_avt = avt * devices.mismatch_scale(cell["device"], cell["w"], cell["l"])
    top_avt = avt * devices.mismatch_scale(cell["device"], cell["cascode_w"], cell["cascode_l"])
    variance = (bottom * bottom_avt) ** 2 * (1 / mirror + 1 / (ratio * mirror))
    variance += (top * top_avt) ** 2 * (1 / cascode + 1 / (ratio * cascode))
    return 100 * math.sqrt(variance)


def plain_sigma(cell, point, avt):
    """(gm/Id) A_VT sqrt(1/(W1 L1) + 1/(W2 L2)) of the bottom devices alone, in percent."""
    mirror = cell["w"] * cell["l"] * cell["fingers"]
    gm_id = point["m1"]["gm"] / point["m1"]["id"]
    avt *= devices.mismatch_scale(cell["device"], cell["w"], cell["l"])
    return 100 * gm_id * avt * math.sqrt(1 / mirror + 1 / (cell["ratio"] * mirror))


def sample_sigma(values):
    if len(values) < 2:
        raise MonteCarloError(f"{len(values)} sample(s) give no sigma")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def parse_samples(output, cells, samples):
    """{cell: [signed error in percent of each sample]}; every sample of every cell must be there once."""
    names = [cell["name"] for cell in cells]
    found = {name: {} for name in names}
    for line in output.splitlines():
        line = line.strip()
        if not line.startswith("sample "):
            continue
        match = SAMPLE_LINE.match(line)
        if not match:
            raise MonteCarloError(f"garbled sample line {line!r}")
        number, name, value = int(match.group(1)), match.group(2), match.group(3)
        if name not in found:
            raise MonteCarloError(f"sample line of an unknown cell {name!r}")
        try:
            value = float(value)
        except ValueError:
            raise MonteCarloError(f"sample {number} of {name} is not a number: {value!r}") from None
        if not math.isfinite(value):
            raise MonteCarloError(f"sample {number} of {name} failed ({value})")
        if number in found[name]:
            raise MonteCarloError(f"sample {number} of {name} is printed twice")
        found[name][number] = value
    for name in names:
        missing = sorted(set(range(1, samples + 1)) - set(found[name]))
        if missing:
            raise MonteCarloError(f"{name}: {len(missing)} of {samples} samples missing (first {missing[0]})")
    return {name: [found[name][number] for number in range(1, samples + 1)] for name in names}


def parse_operating(output, cells):
    """{cell: {"m1": {...}, "m3": {...}}} with id, gm, gds and gmbs as magnitudes."""
    found = {}
    for line in output.splitlines():
        line = line.strip()
        if not line.startswith("operating "):
            continue
        match = OPERATING_LINE.match(line)
        if not match:
            raise MonteCarloError(f"garbled operating-point line {line!r}")
        try:
            values = [abs(float(value)) for value in match.groups()[2:]]
        except ValueError:
            raise MonteCarloError(f"operating-point line with a value that is no number: {line!r}") from None
        if not all(math.isfinite(value) for value in values) or values[0] == 0:
            raise MonteCarloError(f"operating-point line with no usable current: {line!r}")
        found.setdefault(match.group(1), {})[match.group(2)] = dict(zip(("id", "gm", "gds", "gmbs"), values))
    for cell in cells:
        if set(found.get(cell["name"], {})) != {"m1", "m3"}:
            raise MonteCarloError(f"no operating point of M1 and M3 of {cell['name']}")
    return found


def operating_deck(cells, corner, temp):
    lines = ["mirror operating points of M1 and M3, no mismatch", corners.header(corner, temp)]
    lines += [f".include {cell['name']}.schematic.spice" for cell in cells]
    lines += [".param vdd=1.8"] + mirror_deck.circuit(cells) + [".control", "op"]
    for index, cell in enumerate(cells, 1):
        model = mirror_deck.PREFIX + cell["device"]
        for device, instance in (("m1", "xm1_m1"), ("m3", "xm3_m1")):
            probe = f"@m.xmirror{index}.{instance}.m{model}"
            for name in ("id", "gm", "gds", "gmbs"):
                lines.append(f"let op_{name} = {probe}[{name}]")
            lines.append(f'echo "operating {cell["name"]} {device} $&op_id $&op_gm $&op_gds $&op_gmbs"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sample_deck(cells, netlists, corner, temp, samples, seed):
    lines = [f"mirror Monte Carlo, {samples} samples from seed {seed}", corners.header(corner, temp, mismatch=True)]
    lines += [f".include {netlists[cell['name']]}" for cell in cells]
    lines += [".param vdd=1.8"] + mirror_deck.circuit(cells)

    # setseed, then reset before every operating point, so each sample redraws every device
    lines += [".control", f"setseed {seed}", f"foreach sample {' '.join(str(k) for k in range(1, samples + 1))}",
              "  reset", "  op"]
    for index, cell in enumerate(cells, 1):
        lines += ["  " + line for line in mirror_deck.deviation(index, cell)]
        lines.append(f'  echo "sample $sample {cell["name"]} $&deviation"')
    lines += ["end", ".endc", ".end", ""]
    return "\n".join(lines)


def given_netlists(pairs):
    netlists = {}
    for pair in pairs:
        name, _, path = pair.partition("=")
        if not name or not path:
            raise MonteCarloError(f"--netlist {pair!r} is not CELL=PATH")
        path = Path(path) if Path(path).is_absolute() else ROOT / path
        if not path.is_file():
            raise MonteCarloError(f"{path}: no such netlist for {name}")
        netlists[name] = path.resolve()
    return netlists


def schematic(cell):
    built = cascode_mirror.draw(cell["name"], cell["device"], cell["w"], cell["l"], cell["ratio"],
                                fingers=cell["fingers"], cascode_w=cell["cascode_w"], cascode_l=cell["cascode_l"])
    return built.spice


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", nargs="+", default=["letra/library/cascode_mirror.toml"],
                        help="cell lists, relative to the project's root")
    parser.add_argument("--config", default="signoff/primitives.toml",
                        help="configuration that signoff extract reads for cells without --netlist")
    parser.add_argument("--netlist", nargs="*", default=[], metavar="CELL=PATH", help="extracted netlists given")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--out", default="build/mirror_mc", help="run folder")
    args = parser.parse_args(argv)

    try:
        if args.samples < 2:
            raise MonteCarloError(f"--samples {args.samples} gives no sigma")
        cells = mirror_deck.read_cells([ROOT / path for path in args.cells])
        netlists = given_netlists(args.netlist)
        unknown = sorted(set(netlists) - {cell["name"] for cell in cells})
        if unknown:
            raise MonteCarloError(f"--netlist names cells that are not listed: {', '.join(unknown)}")
        missing = [cell["name"] for cell in cells if cell["name"] not in netlists]
        if missing:
            netlists.update(zip(missing, mismatch.extract(args.config, missing)))

        folder = ROOT / args.out
        folder.mkdir(parents=True, exist_ok=True)
        for cell in cells:
            (folder / f"{cell['name']}.schematic.spice").write_text(schematic(cell))
        points = parse_operating(mismatch.run_ngspice(folder, "operating", operating_deck(cells, args.corner, args.temp)), cells)
        errors = parse_samples(mismatch.run_ngspice(folder, "samples", sample_deck(cells, netlists, args.corner, args.temp,
                                                                         args.samples, args.seed)),
                               cells, args.samples)
        coefficients = {cell["device"]: mismatch.coefficient(cell["device"]) for cell in cells}
    except (mirror_deck.DeckError, MonteCarloError, corners.CornerError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    failed = 0
    print(f"mirror Monte Carlo at {args.corner}, {args.temp:g} C: {args.samples} samples from seed {args.seed}, "
          f"A_VT from the kit's sw_mm_vth0 coefficients")
    for cell in cells:
        name = cell["name"]
        avt = coefficients[cell["device"]]
        hand = hand_sigma(cell, points[name], avt)
        sampled = sample_sigma(errors[name])
        mean = sum(errors[name]) / len(errors[name])
        _, ok = mismatch.judge(sampled, hand)
        failed += not ok
        print(f"{name}: sample sigma {sampled:.4g} %, hand {hand:.4g} % (bottom devices alone "
              f"{plain_sigma(cell, points[name], avt):.4g} %), ratio {sampled / hand:.3f}, "
              f"mean {mean:.3g} %, A_VT {1000 * avt:.4g} mV um: {'pass' if ok else 'FAIL'}")
    print(f"mirror_mc: {failed} of {len(cells)} cell(s) outside 1/{mismatch.BAND:g} to {mismatch.BAND:g} of the hand figure")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
