#!/usr/bin/env python3
"""Write doc/draws.txt from the random-size draws under build/draw and their DRC and LVS runs."""

import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))

from letra.files import replace_text  # noqa: E402
import wiring_loss  # noqa: E402
KINDS = ("chosen", "contacts given by hand", "marginal", "doubtful", "warning", "unreachable", "straps given by hand")
NOTE = re.compile(r"^\* Contacts: (.*)\.$", re.M)


class SummaryError(ValueError):
    pass


def kind(note):
    for name in KINDS:
        if note.startswith(name):
            return name
    raise SummaryError(f"note {note!r} is of no known kind")


def summary(draw, run):
    """Counts of one draw: cells, DRC and LVS passes, and the build's verdicts."""
    library = draw / "library" / "cells.toml"
    try:
        cells = [cell["name"] for cell in tomllib.loads(library.read_text())["cell"]]
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise SummaryError(f"{library}: {error}") from None
    path = run / "report.json"
    try:
        report = json.loads(path.read_text())
        checks = {name: report["checks"][name]["items"] for name in ("drc", "lvs")}
    except (OSError, KeyError, TypeError, json.JSONDecodeError) as error:
        raise SummaryError(f"{path}: {error}") from None
    counts = {"cells": len(cells), "met3": 0, **{name: 0 for name in KINDS}}
    for check, items in checks.items():
        status = {item["name"]: item["status"] for item in items}
        missing = [cell for cell in cells if cell not in status]
        if missing:
            raise SummaryError(f"{run}: no {check} result for {', '.join(missing)}")
        counts[check] = sum(status[cell] == "pass" for cell in cells)
    for cell in cells:
        path = draw / "spice" / f"{cell}.spice"
        try:
            note = NOTE.search(path.read_text())
        except OSError as error:
            raise SummaryError(f"{path}: {error}") from None
        if not note:
            raise SummaryError(f"{path}: no contacts line")
        counts[kind(note.group(1))] += 1
        counts["met3"] += "met3 over buses and spines" in note.group(1)
    return counts


def table(rows, commit):
    columns = ["draw", "cells", "drc", "lvs", "met3", *KINDS]
    lines = [f"Random-size draws of review/draw_sizes.py at commit {commit}, built with letra.build and checked",
             "with signoff run build/draw/DRAW/draw.toml --only drc,lvs. Written by review/draw_summary.py.",
             "The last columns count the build's line on each cell.", ""]
    widths = [max(len(column), 6) for column in columns]
    lines.append("  ".join(column.ljust(width) for column, width in zip(columns, widths)).rstrip())
    for name, counts in rows:
        values = [name] + [str(counts[column]) for column in columns[1:]]
        lines.append("  ".join(value.ljust(width) for value, width in zip(values, widths)).rstrip())
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("draws", nargs="+", help="draw folders, such as 1 or 1c under build/draw")
    parser.add_argument("--out", default=str(ROOT / "doc" / "draws.txt"))
    args = parser.parse_args(argv)
    try:
        rows = [(name, summary(ROOT / "build" / "draw" / name, ROOT / "build" / "signoff" / f"draw-{name}"))
                for name in args.draws]
        text = table(rows, wiring_loss.commit(ROOT))
    except (SummaryError, wiring_loss.TableError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    replace_text(args.out, text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
