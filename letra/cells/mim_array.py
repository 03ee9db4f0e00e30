"""Arrays of cap_mim_m3_1 units in a ring of dummies, top plates joined on met4 and bottom plates on one met3 sheet."""

import klayout.db as kdb

from letra.layout import Built, DrawError, Drawing, cut_row, grid_length, whole_number
from letra.rules import check_kit, rule, snap

MODEL = "sky130_fd_pr__cap_mim_m3_1"
PORTS = ("TOP", "BOT")

# Accepted range. The upper limits bound the size of one cell (the regulator's compensation
# capacitor is the largest user) and its extraction time. The lower limits keep the wiring under 5 %
# of the units at ff, -40 C in signoff run with pex and spec (parasitics rc). One column of two rows
# reads 4.62 % with 3 um units and 5.11 % with 2.8 um units. A single row feeds only one unit per
# column from the trunk and reads 6.88 % as 2 x 1 units of 3 um, so it is drawn as a column instead.
RANGE = {
    "w": (3.0, 30.0),
    "l": (3.0, 30.0),
    "columns": (1, 12),
    "rows": (2, 12),
}
RANGE_NAME = "the accepted range of mim_array"

# Units sit at the least capm spacing. The bottom plates then merge into one met3 sheet, which
# capm.2b asks for at any spacing under 1.2 um between grown plates.
GAP = rule("capm.2a")

# met3 sheet beyond the outer capm edges. It holds the dummies' via3 at capm.5 from the capm and
# inside via3.5 (0.43 um), rounded up.
MARGIN = 0.5

# met4 stub that carries TOP out beyond the sheet
STUB = 0.6


def strap_width():
    """met4 strap over one column of via3."""
    return snap(rule("via3.1") + 2 * rule("m4.3"))


def tab_reach():
    """How far a strap reaches into a unit to hold one via3 at capm.4."""
    return snap(rule("capm.4") + rule("via3.1") + rule("m4.3"))


def check_size(w, l, columns, rows):
    """The unit size and counts, checked against capm.1 and the accepted range."""
    w = grid_length("w", w)
    l = grid_length("l", l)
    for name, value in (("w", w), ("l", l)):
        least, most = RANGE[name]
        if value < rule("capm.1") - 1e-9:
            raise DrawError(f"unit {name} {value:g} um is under {rule('capm.1'):g} um (capm.1)")
        if value < least - 1e-9:
            raise DrawError(f"unit {name} {value:g} um is under {least:g} um ({RANGE_NAME})")
        if value > most + 1e-9:
            raise DrawError(f"unit {name} {value:g} um is over {most:g} um ({RANGE_NAME})")
    counts = []
    for name, value in (("columns", columns), ("rows", rows)):
        value = whole_number(name, value)
        least, most = RANGE[name]
        if not least <= value <= most:
            raise DrawError(f"{name} {value} is outside {least} to {most} ({RANGE_NAME})")
        counts.append(value)
    return (w, l, *counts)


def trunk_row(rows):
    """Index of the unit row below the met4 trunk, counting the dummy row as 0."""
    return rows // 2


def plan(w, l, columns, rows):
    """Lower-left corners of every capm, keyed by (column, row) with the dummies at 0 and count + 1."""
    x0 = snap(STUB + MARGIN)
    y0 = snap(MARGIN)
    corners = {}
    for i in range(columns + 2):
        for j in range(rows + 2):
            corners[i, j] = (snap(x0 + i * (w + GAP)), snap(y0 + j * (l + GAP)))
    return corners


def is_dummy(i, j, columns, rows):
    return i in (0, columns + 1) or j in (0, rows + 1)


def _vias(drawing, strap, plate):
    """via3 where a met4 strap crosses a capm, inside capm.4 and m4.3."""
    inset_plate = rule("capm.4")
    inset_strap = rule("m4.3")
    x1 = max(strap.left + inset_strap, plate.left + inset_plate)
    x2 = min(strap.right - inset_strap, plate.right - inset_plate)
    y1 = max(strap.bottom + inset_strap, plate.bottom + inset_plate)
    y2 = min(strap.top - inset_strap, plate.top - inset_plate)
    if x2 - x1 < rule("via3.1") - 1e-9 or y2 - y1 < rule("via3.1") - 1e-9:
        return 0
    return cut_row(drawing, "via3", x1, x2, y1, y2, rule("via3.1"), rule("via3.2"), 0)


def _dummy_pad(drawing, plate, side):
    """Tie a dummy's top plate to the sheet: one via3 on the capm, one beside it, met4 over both."""
    cut = rule("via3.1")
    inset = rule("capm.4")
    outside = rule("capm.5")
    enclosure = rule("m4.3")
    cx, cy = snap(plate.center().x - cut / 2), snap(plate.center().y - cut / 2)
    if side == "left":
        inner = (plate.left + inset, cy)
        outer = (plate.left - outside - cut, cy)
    elif side == "right":
        inner = (plate.right - inset - cut, cy)
        outer = (plate.right + outside, cy)
    elif side == "bottom":
        inner = (cx, plate.bottom + inset)
        outer = (cx, plate.bottom - outside - cut)
    else:
        inner = (cx, plate.top - inset - cut)
        outer = (cx, plate.top + outside)
    for x, y in (inner, outer):
        drawing.rect("via3", x, y, x + cut, y + cut)
    xs = [inner[0], outer[0]]
    ys = [inner[1], outer[1]]
    return drawing.rect("met4", min(xs) - enclosure, min(ys) - enclosure,
                        max(xs) + cut + enclosure, max(ys) + cut + enclosure)


def place(drawing, w, l, columns, rows):
    """Draw the array; returns the met4 trunk, the met3 sheet and the (name, top, bottom) of every unit."""
    corners = plan(w, l, columns, rows)
    plates = {key: kdb.DBox(x, y, snap(x + w), snap(y + l)) for key, (x, y) in corners.items()}

    # capm units and the bottom-plate sheet
    for plate in plates.values():
        drawing.rect("capm", plate.left, plate.bottom, plate.right, plate.top)
    first, last = plates[0, 0], plates[columns + 1, rows + 1]
    sheet = drawing.rect("met3", first.left - MARGIN, first.bottom - MARGIN, last.right + MARGIN, last.top + MARGIN)

    # Dummy top plates are tied to the sheet on their outer side. Left and right dummies hold their
    # pad halfway up, so the trunk passing between two of them clears it by l / 2 + 0.09 um, which
    # is over m4.5ab for every l from capm.1.
    for (i, j), plate in plates.items():
        if not is_dummy(i, j, columns, rows):
            continue
        if i == 0:
            side = "left"
        elif i == columns + 1:
            side = "right"
        else:
            side = "bottom" if j == 0 else "top"
        _dummy_pad(drawing, plate, side)

    # met4 trunk in the gap above unit row trunk_row, out through the left dummy column
    half = strap_width() / 2
    below = trunk_row(rows)
    trunk_y = snap(plates[0, below].top + GAP / 2 - half)
    trunk_top = snap(trunk_y + strap_width())
    right = snap(plates[columns, 1].center().x - half + strap_width())
    trunk = drawing.rect("met4", sheet.left - STUB, trunk_y, right, trunk_top)

    # One strap up and down each active column from the trunk, ending in a tab on the far unit.
    # Magic counts met4 over a capm as coupling to the met3 below, so the top plates are reached by
    # these narrow straps and not covered: met4 over a whole 10 um unit added about 8 fF of wiring.
    for i in range(1, columns + 1):
        x = snap(plates[i, 1].center().x - half)
        straps = []
        if below >= 1:
            straps.append(drawing.rect("met4", x, plates[i, 1].top - tab_reach(), x + strap_width(), trunk_top))
        straps.append(drawing.rect("met4", x, trunk_y, x + strap_width(), plates[i, rows].bottom + tab_reach()))
        for j in range(1, rows + 1):
            cuts = sum(_vias(drawing, strap, plates[i, j]) for strap in straps)
            if cuts == 0:
                raise DrawError(f"unit ({i}, {j}) of {drawing.name} got no via3")

    units = []
    count = 0
    dummies = 0
    for j in range(rows + 2):
        for i in range(columns + 2):
            if is_dummy(i, j, columns, rows):
                dummies += 1
                units.append((f"XD{dummies}", "BOT", "BOT"))
            else:
                count += 1
                units.append((f"XC{count}", "TOP", "BOT"))
    return trunk, sheet, units


def draw(name, w=None, l=None, columns=1, rows=1, kit="sky130A", **unknown):
    """columns by rows active units of w by l um (capm), ringed by dummy units, ports TOP on met4 and BOT on met3."""
    check_kit(kit)
    if not isinstance(name, str) or not name:
        raise DrawError(f"cell name {name!r} is not a name")
    if unknown:
        raise DrawError(f"{name}: unknown parameters {', '.join(sorted(unknown))} "
                        "(mim_array takes w, l, columns, rows)")
    for parameter, value in (("w", w), ("l", l)):
        if value is None:
            raise DrawError(f"{name}: no unit {parameter} given")
    w, l, columns, rows = check_size(w, l, columns, rows)

    drawing = Drawing(name)
    trunk, sheet, units = place(drawing, w, l, columns, rows)
    drawing.label("met4", "TOP", trunk.left + STUB / 2, trunk.center().y)
    drawing.label("met3", "BOT", sheet.left + MARGIN / 2, sheet.bottom + MARGIN / 2)

    # Dummies are kept in the schematic as the layout has them, top plate on BOT.
    lines = [
        f"* {name}: {columns} x {rows} {MODEL} units of w {w:g} um, l {l:g} um in a ring of dummy units",
        "* with their top plates on BOT. Generated by letra.cells.mim_array.",
        f".subckt {name} {' '.join(PORTS)}",
        *(f"{unit} {top} {bottom} {MODEL} W={w:g} L={l:g}" for unit, top, bottom in units),
        ".ends",
        "",
    ]
    return Built(drawing, "\n".join(lines), PORTS)
