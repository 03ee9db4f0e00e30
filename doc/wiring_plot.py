#!/usr/bin/env python3
"""Draw doc/wiring_loss.png, the wiring loss of every listed MOS array against l and finger count."""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wiring_loss  # noqa: E402
from wiring_loss import CORNERS, LIMIT, ROOT, RUN, TableError  # noqa: E402

from letra.files import replace  # noqa: E402

DEVICES = ("nfet_01v8", "pfet_01v8", "nfet_g5v0d10v5", "pfet_g5v0d10v5", "nfet_05v0_nvt")


def points(cells, losses):
    """Worst loss over the corners of every cell, with its l and finger count, by device type."""
    grouped = {device: [] for device in DEVICES}
    strangers = [f"{cell['name']} ({cell['device']})" for cell in cells if cell["device"] not in grouped]
    if strangers:
        raise TableError(f"device type not one of {', '.join(DEVICES)}: {', '.join(strangers)}")

    missing = []
    for cell in cells:
        loss = losses.get(cell["name"], {})
        absent = [corner for corner in CORNERS if corner not in loss]
        if absent:
            missing.append(f"{cell['name']} ({', '.join(absent)})")
    if missing:
        more = f" and {len(missing) - 10} more" if len(missing) > 10 else ""
        raise TableError(f"no loss at every corner for {', '.join(missing[:10])}{more}")

    # float() in the log reader takes nan and inf as well
    strange = [f"{cell['name']} ({corner} {losses[cell['name']][corner]})" for cell in cells for corner in CORNERS
               if not math.isfinite(losses[cell["name"]][corner])]
    if strange:
        raise TableError(f"loss that is not a finite number for {', '.join(strange)}")

    for cell in cells:
        grouped[cell["device"]].append(dict(
            name=cell["name"],
            l=cell["l"],
            fingers=cell.get("fingers", 1) * cell.get("rows", 1),
            loss=max(losses[cell["name"]][corner] for corner in CORNERS),
        ))
    return grouped


def draw(grouped, title, out):
    """Write the figure to a temporary file beside out and move it over out once it is complete."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.cm import ScalarMappable
    from matplotlib.colors import LogNorm
    from matplotlib.figure import Figure
    from matplotlib.lines import Line2D
    from matplotlib.ticker import FixedLocator, FuncFormatter, LogLocator, NullFormatter

    everything = [point for group in grouped.values() for point in group]
    counts = [point["fingers"] for point in everything] or [1]
    norm = LogNorm(vmin=min(counts), vmax=max(max(counts), min(counts) * 2))
    top = max([point["loss"] for point in everything] + [LIMIT]) * 1.15
    lengths = [point["l"] for point in everything] or [1]
    left, right = min(lengths) / 1.5, max(lengths) * 1.5
    colours = "viridis"
    plain = FuncFormatter(lambda value, position: f"{value:g}")

    figure = Figure(figsize=(15, 9), layout="constrained")
    FigureCanvasAgg(figure)
    axes = figure.subplots(2, 3, sharey=True)
    figure.suptitle(title)

    # one panel a device type
    overs = []
    for panel, device in zip(axes.flat, DEVICES):
        group = grouped[device]
        panel.set_title(f"{device} ({len(group)} {'array' if len(group) == 1 else 'arrays'})")
        panel.set_xscale("log")
        panel.set_xlim(left, right)
        panel.set_ylim(0, top)
        panel.xaxis.set_major_formatter(plain)
        panel.xaxis.set_minor_locator(LogLocator(subs=(2, 5)))
        panel.xaxis.set_minor_formatter(plain)
        panel.grid(True, which="both", alpha=0.3)
        panel.axhline(LIMIT, color="red", linestyle="--", linewidth=1)
        for over, marker in ((False, "o"), (True, "X")):
            chosen = [point for point in group if (point["loss"] > LIMIT) == over]
            if chosen:
                panel.scatter([point["l"] for point in chosen], [point["loss"] for point in chosen],
                              c=[point["fingers"] for point in chosen], cmap=colours, norm=norm,
                              marker=marker, s=90 if over else 50, edgecolors="black", linewidths=0.5)

        # Points over the limit are numbered and named in the key, because their names would
        # overlap in the panel. Points at the same place share one label.
        places = {}
        for point in group:
            if point["loss"] > LIMIT:
                overs.append(point)
                places.setdefault((point["l"], round(point["loss"], 2)), []).append(str(len(overs)))
        for (length, loss), numbers in places.items():
            panel.annotate(", ".join(numbers), (length, loss), xytext=(6, 3), textcoords="offset points",
                           fontsize=8)
        if not group:
            panel.text(0.5, 0.5, "no arrays listed", transform=panel.transAxes, ha="center")
        panel.set_xlabel("l (um)")
    for panel in axes[:, 0]:
        panel.set_ylabel(f"worst wiring loss over {' / '.join(CORNERS)} (%)")
    for panel in axes[0]:
        panel.tick_params(labelbottom=True)

    # key and colour bar in the free slot
    key = axes.flat[-1]
    key.axis("off")
    key.legend(handles=[
        Line2D([], [], marker="o", linestyle="", color="grey", markeredgecolor="black", label="within the limit"),
        Line2D([], [], marker="X", linestyle="", color="grey", markeredgecolor="black", markersize=9,
               label=f"over the limit (loss > {LIMIT:g} %)"),
        Line2D([], [], color="red", linestyle="--", label=f"limit of {LIMIT:g} %"),
    ], loc="upper center", frameon=False)
    steps = [count * decade for decade in (1, 10, 100) for count in (1, 2, 5)]
    bar = figure.colorbar(ScalarMappable(norm=norm, cmap=colours), orientation="horizontal",
                          cax=key.inset_axes([0.1, 0.72, 0.8, 0.05]))
    bar.set_label("fingers x rows")
    bar.ax.xaxis.set_major_locator(FixedLocator([step for step in steps if norm.vmin <= step <= norm.vmax]))
    bar.ax.xaxis.set_major_formatter(plain)
    bar.ax.xaxis.set_minor_formatter(NullFormatter())
    if overs:
        width = max(len(point["name"]) for point in overs)
        lines = [f"{number:>2}  {point['name']:<{width}}  {point['loss']:5.2f} %"
                 for number, point in enumerate(overs, 1)]
        if len(lines) > 16:
            lines = lines[:15] + [f"    and {len(lines) - 15} more"]
        key.text(0.05, 0.55, "\n".join(["over the limit:"] + lines), transform=key.transAxes,
                 va="top", fontsize=8, family="monospace")

    replace(out, lambda temporary: figure.savefig(temporary, dpi=110, metadata={
        "Software": "doc/wiring_plot.py",
        "Description": f"Generated by doc/wiring_plot.py from the mos bench logs of the {title}",
    }))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(ROOT / RUN), help="folder of the primitives sign-off run")
    parser.add_argument("--out", default=str(ROOT / "doc" / "wiring_loss.png"))
    parser.add_argument("--commit", help="commit of the run (default: git describe of the checkout)")
    args = parser.parse_args(argv)
    run, out = Path(args.run), Path(args.out)
    try:
        if not run.is_dir():
            raise TableError(f"{run}: no such run folder")
        if not out.parent.is_dir():
            raise TableError(f"{out.parent}: no such folder for the plot")
        grouped = points(wiring_loss.read_cells(ROOT), wiring_loss.read_losses(run))
        title = f"signoff run signoff/primitives.toml at commit {args.commit or wiring_loss.commit(ROOT)}"
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    try:
        draw(grouped, title, out)
    except ImportError as error:
        print(f"error: could not draw {out}: {error} (install it with pip install -e \".[plot]\")", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"error: could not draw {out}: {error}", file=sys.stderr)
        return 1

    for group in grouped.values():
        for point in group:
            if point["loss"] > LIMIT:
                print(f"over {point['name']} {point['loss']:.2f} %")
    print(f"wrote {out} with {sum(len(group) for group in grouped.values())} arrays")
    return 0


if __name__ == "__main__":
    sys.exit(main())
