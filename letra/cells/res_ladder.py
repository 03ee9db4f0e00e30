"""Series ladders of res_high_po units in a serpentine of rows, with a dummy unit at both ends of every row, taps on met1 and a ptap ring."""

import math

import klayout.db as kdb

from letra.cells import guard_ring
from letra.layout import Built, DrawError, Drawing, cut_row, grid_length, half_down, whole_number
from letra.rules import check_kit, rule, snap

PREFIX = "sky130_fd_pr__res_high_po_"

# The kit models res_high_po only at these widths, one subcircuit each.
WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}

# Poly beyond the poly_res marker at each end. Magic reads the head as its xpc contact from
# 0.08 um inside the marker, and that contact must reach rpm.head beyond the body.
HEAD_OVERLAP = 0.08
HEAD = snap(rule("rpm.head") - HEAD_OVERLAP)

# The shortest body is set by P+poly.1a on what Magic leaves of it between the two contacts.
# The longest body, the count, the row length and the side are ours: they bound one cell's size
# and extraction time. Magic's resistance extraction of the body ring grows much faster than
# the ring's length. A ring alone around a 5 um wide opening took 3.7 s at 500 um tall and
# 17.3 s at 1000 um, and a ladder 2264 um tall had not finished after 12 minutes, so no side
# of the cell may pass 500 um.
RANGE = {
    "w": tuple(WIDTHS),
    "l": (snap(rule("P+poly.1a") + 2 * HEAD_OVERLAP), 20.0),
    "count": (1, 2000),
    "row": (1, 255),
    "side": 500.0,
}
RANGE_NAME = "the accepted range of res_ladder"
L_RULE = "P+poly.1a, Magic's xhrpoly width, on the body less 0.08 um at each end"

# Shortest row of more than one at each width. A turn between rows is not a join, and on wide
# units at the shortest l the difference moves the taps below the first turn: 1342 ppm at ff
# with rows of 3 units of w 5.73 um, 562 ppm with rows of 7 and 422 ppm with rows of 9, and
# 545 ppm with rows of 1 unit of w 2.85 um (signoff sim of the ladder bench, "rc" extraction).
LEAST_ROW = {0.35: 1, 0.69: 1, 1.41: 1, 2.85: 3, 5.73: 9}

# The head licons are slots of licon.1b by licon.1c, 0.08 um inside the poly, at the spacing
# that Magic writes (0.52 um) so that licon.2c holds.
SLOT_BORDER = 0.08
SLOT_SPACE = 0.52

# Units and rows are kept poly.9 apart, which the kit's own device generator keeps between
# parallel resistors too, although Magic alone allows poly.2.
SPACE = rule("poly.9")

# The ptap ring keeps poly.9 from every unit's poly, heads included, because Magic reads the
# heads as resistor contact (xpc) and checks poly.9 from them to any diffusion. Neither the
# kit's KLayout deck nor Magic's rules space a tap from rpm or npc, and rpm.6 is for nsdm only.
RING_CLEARANCE = rule("poly.9")
RING_WIDTH = guard_ring.default_width()

# cell edge to the array's poly: the ring's psdm beyond the tap, the tap and the clearance
OUTSIDE = snap(RING_CLEARANCE + RING_WIDTH + rule("nsdm.enclosure"))


def check_size(w, l, count, taps=(), row=None):
    """The sizes, checked against the kit's widths and rules and RANGE; row None is chosen."""
    w = grid_length("w", w)
    if w not in WIDTHS:
        raise DrawError(f"w {w:g} um of res_high_po is not a modelled width; the kit models "
                        f"{', '.join(f'{width:g}' for width in WIDTHS)} um")
    l = grid_length("l", l)
    shortest, longest = RANGE["l"]
    if l < shortest - 1e-9:
        raise DrawError(f"l {l:g} um is under {shortest:g} um ({L_RULE})")
    if l > longest + 1e-9:
        raise DrawError(f"l {l:g} um is over {longest:g} um ({RANGE_NAME})")

    count = whole_number("count", count)
    least, most = RANGE["count"]
    if not least <= count <= most:
        raise DrawError(f"count {count} is outside {least} to {most} ({RANGE_NAME})")

    if isinstance(taps, (str, bytes)) or not hasattr(taps, "__iter__"):
        raise DrawError(f"taps {taps!r} is not a list of unit numbers")
    taps = [whole_number("tap", tap) for tap in taps]
    for tap in taps:
        if not 1 <= tap <= count - 1:
            raise DrawError(f"tap {tap} is outside 1 to {count - 1}, the inner nodes of {count} units")
    for below, above in zip(taps, taps[1:]):
        if above <= below:
            raise DrawError(f"taps must be strictly increasing, and {above} follows {below}")

    if row is None:
        row = default_row(w, l, count)
    row = whole_number("row", row)
    least, most = RANGE["row"]
    if not least <= row <= most:
        raise DrawError(f"row {row} is outside {least} to {most} ({RANGE_NAME})")
    if row > count:
        raise DrawError(f"row {row} is longer than the {count} units of the ladder")
    if row < count:
        if row % 2 == 0:
            raise DrawError(f"row {row} is even; every full row must end at its top to turn into the next")
        if row < LEAST_ROW[w]:
            raise DrawError(f"row {row} is under {LEAST_ROW[w]}, the least row of w {w:g} um that keeps the "
                            f"tap ratios (ladder_ratio) clear of the turns between rows")

    width, height = outline(w, l, count, row)
    if max(width, height) > RANGE["side"] + 1e-9:
        raise DrawError(f"the cell would be {width:g} x {height:g} um, and no side may pass {RANGE['side']:g} um "
                        f"({RANGE_NAME}, which bounds the extraction of the body ring)")
    return w, l, count, taps, row


def unit_height(l):
    return snap(l + 2 * HEAD)


def outline(w, l, count, row):
    """Width and height of the cell in um, ring included."""
    ladder = _Ladder(w, l, count, row)
    return ladder.width(), ladder.full_height()


def default_row(w, l, count):
    """The odd row length that makes the array closest to square, or one row of every unit."""
    pitch = w + SPACE
    height = unit_height(l) + SPACE
    row = int(round(math.sqrt(count * height / pitch)))
    row = max(row, LEAST_ROW[w])
    if row >= count and count <= RANGE["row"][1]:
        return count
    row = min(row, RANGE["row"][1])
    if row % 2 == 0:
        row += 1 if row < RANGE["row"][1] else -1
    return row


class _Ladder:
    """Where every unit goes, in um with the corner of the ring's psdm at (0, 0)."""

    def __init__(self, w, l, count, row):
        self.w, self.l, self.count, self.row = w, l, count, row
        self.rows = -(-count // row)
        self.height = unit_height(l)
        self.margin = OUTSIDE

    def x(self, column):
        return snap(self.margin + column * (self.w + SPACE))

    def y(self, line):
        return snap(self.margin + line * (self.height + SPACE))

    def place(self, unit):
        """(row, column, entry at the bottom) of unit 1 to count."""
        line, position = divmod(unit - 1, self.row)
        column = 1 + position if line % 2 == 0 else self.row - position
        return line, column, position % 2 == 0

    def units_in(self, line):
        return min(self.row, self.count - line * self.row)

    def columns(self, line):
        """Columns of the first and last real unit of a row, left to right."""
        first, last = self.place(line * self.row + 1)[1], self.place(line * self.row + self.units_in(line))[1]
        return min(first, last), max(first, last)

    def head(self, line, column, top):
        """Head poly from the marker edge to the poly end."""
        x, y = self.x(column), self.y(line)
        if top:
            return kdb.DBox(x, snap(y + HEAD + self.l), snap(x + self.w), snap(y + self.height))
        return kdb.DBox(x, y, snap(x + self.w), snap(y + HEAD))

    def width(self):
        return snap(self.x(self.row + 2) - SPACE + self.margin)

    def full_height(self):
        return snap(self.y(self.rows) - SPACE + self.margin)


def _slots(drawing, box, top):
    """Head licons, long side along the unit, starting at the marker edge."""
    size, length = rule("licon.1b"), rule("licon.1c")
    count = int(math.floor((box.width() - 2 * SLOT_BORDER - size) / (size + SLOT_SPACE) + 1e-9)) + 1
    span = count * size + (count - 1) * SLOT_SPACE
    left = snap(box.left + half_down(box.width() - span))
    bottom = box.bottom if top else snap(box.top - length)
    for index in range(count):
        x = snap(left + index * (size + SLOT_SPACE))
        drawing.rect("licon", x, bottom, x + size, bottom + length)


def _unit(drawing, ladder, line, column):
    x, y = ladder.x(column), ladder.y(line)
    drawing.rect("poly", x, y, x + ladder.w, y + ladder.height)
    drawing.rect("poly_res", x, y + HEAD, x + ladder.w, y + HEAD + ladder.l)
    metal = []
    for top in (False, True):
        head = ladder.head(line, column, top)
        _slots(drawing, head, top)
        drawing.rect("li", head.left, head.bottom, head.right, head.top)
        cut_row(drawing, "mcon", head.left, head.right, head.bottom, head.top,
                rule("ct.1"), rule("ct.2"), rule("m1.5"), rule("m1.5"))
        metal.append(drawing.rect("met1", head.left, head.bottom, head.right, head.top))
    return metal


def _join(drawing, first, second):
    """met1 over two heads side by side or one above the other, and the gap between them."""
    box = first + second
    return drawing.rect("met1", box.left, box.bottom, box.right, box.top)


def draw(name, w=None, l=None, count=None, taps=(), row=None, kit="sky130A", **unknown):
    """A ladder of count units from BOT to TOP, tap k labelled T<k> on the met1 of the node after unit k, bodies on B."""
    check_kit(kit)
    if not isinstance(name, str) or not name:
        raise DrawError(f"cell name {name!r} is not a name")
    if unknown:
        raise DrawError(f"{name}: unknown parameters {', '.join(sorted(unknown))} of res_ladder")
    for parameter, value in (("w", w), ("l", l), ("count", count)):
        if value is None:
            raise DrawError(f"{name}: res_ladder needs {parameter}")
    w, l, count, taps, row = check_size(w, l, count, taps, row)
    ladder = _Ladder(w, l, count, row)
    drawing = Drawing(name)

    # real units, and the met1 of each node: node k joins unit k to unit k + 1
    heads = {}
    for unit in range(1, count + 1):
        line, column, up = ladder.place(unit)
        bottom, top = _unit(drawing, ladder, line, column)
        heads[unit] = (bottom, top) if up else (top, bottom)
    nodes = {unit: _join(drawing, heads[unit][1], heads[unit + 1][0]) for unit in range(1, count)}

    # dummies, both heads on the free head of the real unit beside them
    dummies = []
    bridges = {}
    for line in range(ladder.rows):
        first, last = ladder.columns(line)
        for column, neighbour in ((first - 1, first), (last + 1, last)):
            bottom, top = _unit(drawing, ladder, line, column)
            _join(drawing, bottom, top)
            node, upper = _free_node(ladder, line, neighbour, right=column > neighbour)
            side = ladder.head(line, neighbour, upper)
            bridges[node] = _join(drawing, top if upper else bottom, side)
            dummies.append(node)

    # marker over the whole array
    poly = drawing.region("poly").bbox()
    dbu = drawing.layout.dbu
    left, bottom, right, top = poly.left * dbu, poly.bottom * dbu, poly.right * dbu, poly.top * dbu
    for layer, grow in (("rpm", rule("rpm.3")), ("npc", rule("rpm.5"))):
        drawing.rect(layer, left - grow, bottom - grow, right + grow, top + grow)

    # body tap ring, and psdm over its whole opening: psdm drawn only rpm.4 around the array
    # would stand closer than psdm.1 to the ring's own psdm
    ring = guard_ring.ring(drawing, "ptap", left, bottom, right, top, width=RING_WIDTH, clearance=RING_CLEARANCE)
    drawing.rect("psdm", ring.inner.left, ring.inner.bottom, ring.inner.right, ring.inner.top)
    body = ring.met1[0]
    drawing.label("met1", "B", body.center().x, body.center().y)

    # BOT and TOP sit in the middle of their dummy's bridge, so the end units see half a join
    # of met1 at their outer heads as the inner units do at both heads.
    ports = ["BOT", "TOP"] + [f"T{tap}" for tap in taps] + ["B"]
    nodes[0], nodes[count] = bridges[0], bridges[count]
    for port, node in [("BOT", 0), ("TOP", count)] + [(f"T{tap}", tap) for tap in taps]:
        center = nodes[node].center()
        drawing.label("met1", port, center.x, center.y)

    nets = {0: "BOT", count: "TOP"}
    nets.update({tap: f"T{tap}" for tap in taps})

    def net(node):
        return nets.get(node, f"n{node}")

    model = PREFIX + WIDTHS[w]
    lines = [
        f"* {name}: {count} {model} units of l {l:g} um from BOT to TOP, {row} to a row in {ladder.rows} row(s),",
        "* tap k after unit k from BOT, and a dummy at each end of every row with both ends on the node beside it.",
        "* Every body is on B, the ptap ring around the array.",
        "* Generated by letra.cells.res_ladder.",
        f".subckt {name} {' '.join(ports)}",
    ]
    lines += [f"XR{unit} {net(unit)} {net(unit - 1)} B {model} l={l:g}" for unit in range(1, count + 1)]
    lines += [f"XD{index} {net(node)} {net(node)} B {model} l={l:g}" for index, node in enumerate(dummies, 1)]
    lines += [".ends", ""]
    note = f"{count} units in {ladder.rows} row(s) of {row}, {snap(ladder.width()):g} x {snap(ladder.full_height()):g} um"
    return Built(drawing, "\n".join(lines), ports, notes=[note])


def _free_node(ladder, line, column, right):
    """(node, on the top head) of the head of a row's end unit that no neighbour in the row joins.

    A row of one unit has two such heads: the dummy on its left takes the entry and the one on
    its right the exit.
    """
    first = line * ladder.row + 1
    last = first + ladder.units_in(line) - 1
    ends = [unit for unit in (first, last) if ladder.place(unit)[1] == column]
    if not ends:
        raise DrawError(f"column {column} of row {line} holds no end unit")
    unit = ends[0]
    if unit == first and not (first == last and right):
        # the entry head, at the bottom of every row's first unit
        return unit - 1, False
    return unit, ladder.place(unit)[2]
