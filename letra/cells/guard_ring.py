"""Closed ptap and ntap guard rings, contacted all round on tap, li and met1."""

import math

import klayout.db as kdb

from letra.layout import Built, Drawing, DrawError, cut_row
from letra.rules import GRID, check_kit, rule, snap

TAPS = ("ptap", "ntap")


class Ring:
    """What ring() drew: the tap's inner and outer edges, the box over every layer and the met1 sides."""

    def __init__(self, tap, thick, width, inner, tap_outer, outer, met1):
        self.tap = tap
        self.thick = thick
        self.width = width
        self.inner = inner
        self.tap_outer = tap_outer
        self.outer = outer
        self.met1 = met1


def implant(tap):
    return "nsdm" if tap == "ntap" else "psdm"


def default_clearance(tap, thick):
    """Tap to the diffusion of the devices a ring of this type normally holds (PMOS in ntap, NMOS in ptap)."""
    if not thick:
        return rule("difftap.3")
    if tap == "ptap":
        return rule("difftap.15b")
    return rule("difftap.15a")


def min_width():
    return max(rule("licon.1") + 2 * rule("licon.5a"), rule("ct.1") + 2 * rule("m1.4"))


def default_width():
    return rule("licon.1") + 2 * rule("licon.7")


def min_opening(tap):
    return max(rule("difftap.3"), rule(f"{implant(tap)}.1") + 2 * rule("nsdm.enclosure"))


def _length(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DrawError(f"{name} {value!r} is not a length in um")
    return float(value)


def _check_tap(tap):
    if tap not in TAPS:
        raise DrawError(f"unknown tap type {tap!r}, expected ptap or ntap")


def _check_thick(thick):
    if not isinstance(thick, bool):
        raise DrawError(f"thick {thick!r} is not true or false")


def _down(value):
    return snap(math.floor(value / GRID + 1e-6) * GRID)


def _up(value):
    return snap(math.ceil(value / GRID - 1e-6) * GRID)


def _sides(x1, y1, x2, y2, inset):
    """Four rectangles of a ring whose outer edge is (x1, y1, x2, y2), inset wide; bottom and top run the full width."""
    return [
        (x1, y1, x2, y1 + inset),
        (x1, y2 - inset, x2, y2),
        (x1, y1 + inset, x1 + inset, y2 - inset),
        (x2 - inset, y1 + inset, x2, y2 - inset),
    ]


def ring(drawing, tap, x1, y1, x2, y2, thick=False, width=None, clearance=None):
    _check_tap(tap)
    _check_thick(thick)
    x1, y1, x2, y2 = (_length(name, value) for name, value in zip(("x1", "y1", "x2", "y2"), (x1, y1, x2, y2)))
    if x2 < x1 or y2 < y1:
        raise DrawError(f"ring box ({x1}, {y1}) to ({x2}, {y2}) is inverted")

    if width is None:
        width = default_width()
    width = _length("ring width", width)
    if width < min_width() - 1e-9:
        raise DrawError(f"ring width {width} um is under {min_width():.3f} um (licon.1 with licon.5a, ct.1 with m1.4)")
    width = _up(width)

    if clearance is None:
        clearance = default_clearance(tap, thick)
    clearance = _length("ring clearance", clearance)
    if clearance < 0:
        raise DrawError(f"ring clearance {clearance} um is negative")

    # tap inner edge, rounded away from the box
    ix1, iy1 = _down(x1 - clearance), _down(y1 - clearance)
    ix2, iy2 = _up(x2 + clearance), _up(y2 + clearance)
    opening = min(ix2 - ix1, iy2 - iy1)
    if opening < min_opening(tap) - 1e-9:
        raise DrawError(
            f"ring opening {snap(ix2 - ix1)} x {snap(iy2 - iy1)} um is under {min_opening(tap):.3f} um "
            f"({implant(tap)}.1 across the implant hole, difftap.3)"
        )
    ox1, oy1, ox2, oy2 = snap(ix1 - width), snap(iy1 - width), snap(ix2 + width), snap(iy2 + width)
    sides = _sides(ox1, oy1, ox2, oy2, width)

    for layer in ("tap", "li", "met1"):
        for side in sides:
            drawing.rect(layer, *side)

    # contacts: bottom and top rows take the corners, so the side columns keep a cut spacing from them
    bottom, top, left, right = sides
    for side in (bottom, top):
        cut_row(drawing, "licon", side[0], side[2], side[1], side[3],
                rule("licon.1"), rule("licon.2"), rule("licon.7"), rule("licon.5a"))
        cut_row(drawing, "mcon", side[0], side[2], side[1], side[3],
                rule("ct.1"), rule("ct.2"), rule("m1.5"), rule("m1.4"))
    for side in (left, right):
        cut_row(drawing, "licon", side[0], side[2], side[1], side[3],
                rule("licon.1"), rule("licon.2"), rule("licon.5a"), rule("licon.2"))
        cut_row(drawing, "mcon", side[0], side[2], side[1], side[3],
                rule("ct.1"), rule("ct.2"), rule("m1.4"), rule("ct.2"))

    # implant ring, grown both ways off the tap
    grow = rule("nsdm.enclosure")
    for side in _sides(ox1 - grow, oy1 - grow, ox2 + grow, oy2 + grow, width + 2 * grow):
        drawing.rect(implant(tap), *side)
    outer = kdb.DBox(ox1 - grow, oy1 - grow, ox2 + grow, oy2 + grow)

    # wells and marker are filled, so they hold whatever the ring surrounds
    well = 0
    if tap == "ntap":
        well = rule("difftap.19") if thick else rule("difftap.10")
        outer += drawing.rect("nwell", ox1 - well, oy1 - well, ox2 + well, oy2 + well)
    if thick:
        marker = max(rule("hvi.enclosure"), well)
        outer += drawing.rect("hvi", ox1 - marker, oy1 - marker, ox2 + marker, oy2 + marker)

    met1 = [kdb.DBox(*side) for side in sides]
    return Ring(tap, thick, width, kdb.DBox(ix1, iy1, ix2, iy2), kdb.DBox(ox1, oy1, ox2, oy2), outer, met1)


def around_limits(tap, thick):
    """Least tap-to-box clearance for each rule, when the box holds wells and implants and its diffusion sits an implant enclosure inside."""
    inset = rule("nsdm.enclosure")
    limits = [(rule(f"{implant(tap)}.1") + inset, f"{implant(tap)}.1 with nsdm.enclosure")]
    if thick:
        name = "difftap.15b" if tap == "ptap" else "difftap.15a"
        limits.append((rule(name) - inset, name))
    else:
        limits.append((rule("difftap.3") - inset, "difftap.3"))
    if tap == "ptap":
        limits.append((rule("difftap.11"), "difftap.11"))
        if thick:
            # thick diffusion in an nwell of the box sits at least difftap.17 or .19 inside the well edge
            limits.append((rule("difftap.20") - min(rule("difftap.17"), rule("difftap.19")), "difftap.20"))
    return limits


def around_clearance(tap, thick):
    return _up(max(value for value, _ in around_limits(tap, thick)))


def _content(content):
    """The box of what a ring will hold, and whether that holds an nwell (None when unknown)."""
    if isinstance(content, kdb.DBox):
        box, well = content, None
    elif isinstance(getattr(content, "bbox", None), kdb.DBox):
        box = content.bbox
        well = None
        if hasattr(content, "well"):
            if content.well is not None and not isinstance(content.well, kdb.DBox):
                raise DrawError(f"well {content.well!r} of the placed cell is neither a box nor None")
            well = content.well is not None
    else:
        raise DrawError(f"{content!r} is neither a kdb.DBox nor a placed cell with a .bbox")
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise DrawError(f"box {box} to ring has no area")
    return box, well


def around(drawing, content, tap, thick=False, clearance=None, width=None):
    """Ring a box or a placed cell; the box must include the cell's wells, implants and marker."""
    _check_tap(tap)
    _check_thick(thick)
    box, well = _content(content)
    held = getattr(content, "thick", None)
    if isinstance(held, bool) and held != thick:
        raise DrawError(f"a {'thick' if thick else 'thin'}-oxide ring can't hold a "
                        f"{'thick' if held else 'thin'}-oxide cell")
    if tap == "ntap" and well is False:
        raise DrawError("an ntap ring fills its nwell over what it holds, and this cell has no nwell")

    if clearance is None:
        clearance = around_clearance(tap, thick)
    clearance = _length("ring clearance", clearance)
    for least, name in around_limits(tap, thick):
        if clearance < least - 1e-9:
            raise DrawError(f"ring clearance {clearance} um is under {least:.3f} um ({name})")
    return ring(drawing, tap, box.left, box.bottom, box.right, box.top,
                thick=thick, width=width, clearance=clearance)


def draw(name, tap, inner_width, inner_height, thick=False, width=None, kit="sky130A"):
    """A ring on its own, its tap opening inner_width by inner_height um, with port B on met1."""
    check_kit(kit)
    _check_tap(tap)
    for parameter, value in (("inner_width", inner_width), ("inner_height", inner_height)):
        if _length(parameter, value) <= 0:
            raise DrawError(f"{parameter} {value} um of {name} is not positive")
    drawing = Drawing(name)
    placed = ring(drawing, tap, 0, 0, inner_width, inner_height, thick=thick, width=width, clearance=0)

    bottom = placed.met1[0]
    drawing.label("met1", "B", bottom.center().x, bottom.center().y)
    spice = f"* {name}: {'thick-oxide ' if thick else ''}{tap} guard ring, no devices\n.subckt {name} B\n.ends\n"
    return Built(drawing, spice, ["B"])
