#!/usr/bin/env python3
"""Three recorded attempts on every listed array that misses mos.wiring_loss_pct.

  review/wiring_attempts.py write    draws the attempts into build/attempts with their bench
                                     deck and sign-off configuration
  signoff run build/attempts/attempts.toml
  review/wiring_attempts.py read     writes doc/wiring_attempts.rst from that run

The attempts for each size are: the chooser as the build runs it (chosen), the chooser aiming at
a lower loss (low target), the chooser with the source and drain kept at w (no widening), and
every strap at the most that the generator accepts (most: eight contact columns, the widest
source and drain, 4 um buses and spines, met3 over both).
"""

import argparse
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))

from letra import wiring  # noqa: E402
from letra.build import _replace  # noqa: E402
from letra.cells import mos_array, ringed_array  # noqa: E402
import mos_deck  # noqa: E402
import wiring_loss  # noqa: E402

BASE = Path("build") / "attempts"
RUN = Path("build") / "signoff" / "attempts"
LISTS = ("letra/library/mos_array.toml", "letra/library/ringed_array.toml")
LOW_TARGET = 2.5
CORNERS = wiring.CORNERS

# The listed arrays whose extracted loss was over 5 % at ff in the sign-off that doc/primitives.rst names.
MISSES = [
    "letra_mos_nfet_01v8_w6245_l1205_12x2",
    "letra_mos_nfet_01v8_w8745_l3735_9x3",
    "letra_mos_nfet_01v8_least",
    "letra_mos_nfet_01v8_odd",
    "letra_mos_nfet_01v8_most",
    "letra_mos_nfet_01v8_w2900_l805_3x3",
    "letra_mos_nfet_01v8_w2900_l805_3x3_chosen",
    "letra_mos_nfet_05v0_nvt_w10000_l900_4x3",
    "letra_mos_nfet_05v0_nvt_w10000_l900_4x3_chosen",
    "letra_ringed_nfet_01v8_small",
    "letra_ringed_nfet_01v8_large",
    "letra_ringed_pfet_01v8_large",
]
ATTEMPTS = ("chosen", "low_target", "no_widening", "most")


class AttemptError(ValueError):
    pass


def listed():
    cells = {}
    for name in LISTS:
        path = ROOT / name
        try:
            entries = tomllib.loads(path.read_text())["cell"]
        except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
            raise AttemptError(f"{path}: {error}") from None
        cells.update({entry["name"]: entry for entry in entries})
    return cells


def straps_of(entry, attempt):
    size = (entry["device"], entry["w"], entry["l"], entry.get("fingers", 1), entry.get("rows", 1))
    if attempt == "chosen":
        return wiring.choose(*size)[0].straps
    if attempt == "low_target":
        return wiring.choose(*size, target=LOW_TARGET)[0].straps
    if attempt == "no_widening":
        return wiring.choose(*size, sd_height=entry["w"])[0].straps
    if attempt == "most":
        widest = max(wiring.WIDENINGS)
        return wiring.Straps(max(wiring.COLUMNS), round(entry["w"] + widest, 3), max(wiring.BUSES[1:]),
                             max(wiring.SPINES), True)
    raise AttemptError(f"no attempt named {attempt!r}")


def write():
    cells = listed()
    missing = [name for name in MISSES if name not in cells]
    if missing:
        raise AttemptError(f"not in the cell lists: {', '.join(missing)}")
    base = ROOT / BASE
    entries = []
    for name in MISSES:
        entry = cells[name]
        module = mos_array if entry["generator"] == "mos_array" else ringed_array
        for attempt in ATTEMPTS:
            chosen = straps_of(entry, attempt)
            cell = f"{name}__{attempt}"
            built = module.draw(cell, entry["device"], entry["w"], entry["l"], fingers=entry.get("fingers", 1),
                                rows=entry.get("rows", 1), straps_given=chosen)
            _replace(base / "gds" / f"{cell}.gds", built.drawing.write)
            _replace(base / "spice" / f"{cell}.spice", lambda p, text=built.spice: Path(p).write_text(text))
            entries.append(dict(name=cell, generator=entry["generator"], device=entry["device"], w=entry["w"],
                                l=entry["l"], fingers=entry.get("fingers", 1), rows=entry.get("rows", 1)))
            print(f"{cell}: {built.notes[0]}")
    mos_deck.write(base / "mos.sp", mos_deck.deck(entries, ["review/wiring_attempts.py"]))
    lines = [
        'include = "signoff/primitives.limits.toml"',
        "# written by review/wiring_attempts.py",
        "",
        "[library]",
        f'layout = "{BASE.as_posix()}/gds/{{cell}}.gds"',
        f'schematic = "{BASE.as_posix()}/spice/{{cell}}.spice"',
        'parasitics = "rc"',
        "",
    ]
    for entry in entries:
        lines += ["[[cell]]", f'name = "{entry["name"]}"', ""]
    lines += ["[[bench]]", 'name = "mos"', f'deck = "{BASE.as_posix()}/mos.sp"', ""]
    (base / "attempts.toml").write_text("\n".join(lines))


def read(run, commit=None):
    losses = wiring_loss.read_losses(run)
    cells = listed()
    commit = commit or subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                      text=True).stdout.strip() or "unknown"
    lines = [".. Generated by review/wiring_attempts.py read from the logs of the attempts; run it again rather than editing.",
             "",
             f"Worst extracted loss over tt, ss and ff of each attempt, in %, from ``signoff run "
             f"{BASE.as_posix()}/attempts.toml`` at commit {commit}, with the model's prediction in parentheses.",
             ""]
    rows = []
    for name in MISSES:
        entry = cells[name]
        figures = []
        for attempt in ATTEMPTS:
            cell = f"{name}__{attempt}"
            if cell not in losses or set(losses[cell]) != set(CORNERS):
                raise AttemptError(f"{run}: no loss of {cell} at every corner")
            loss, corner = wiring.worst(losses[cell])
            chosen = straps_of(entry, attempt)
            predicted = wiring.worst(wiring.predict(entry["device"], entry["w"], entry["l"], entry.get("fingers", 1),
                                                    entry.get("rows", 1), chosen))[0]
            figures.append(f"{loss:.2f} ({predicted:.2f})")
        rows.append([name] + figures)
    header = ["array", "chosen", f"target {LOW_TARGET:g} %", "no widening", "most straps"]
    widths = [max(len(row[i]) for row in rows + [header]) for i in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines += [rule, " ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    lines += [rule, ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("step", choices=("write", "read"))
    parser.add_argument("--run", default=str(RUN), help="run folder of the attempts sign-off")
    parser.add_argument("--out", default=str(ROOT / "doc" / "wiring_attempts.rst"))
    parser.add_argument("--commit", help="commit of the run (default: the checkout's)")
    args = parser.parse_args(argv)
    try:
        if args.step == "write":
            write()
        else:
            text = read(ROOT / args.run, args.commit)
            mos_deck.write(args.out, text)
            print(f"wrote {args.out}")
    except (AttemptError, mos_array.DrawError, wiring.WiringError, wiring_loss.TableError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
