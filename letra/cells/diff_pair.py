"""Common-centroid differential pair: a cross-coupled quad of finger arrays in one guard ring.

Each device is split into two equal arrays of mos_array, placed on a diagonal of a 2 x 2 quad
(B A over A B). The four arrays are mirror images of one
another about the quad's centre lines, so the source spine in the middle and every finger's path to it
are the same for A and B. Drains and gates cross over in a channel between the rows on met3 with met2
jogs, laid out so that each net has the same length, width and cuts as its partner.
"""

import klayout.db as kdb

from letra.cells import guard_ring, mos_array
from letra.cells.ringed_array import body_tap, device_facts, join_body
from letra.layout import Built, DrawError, Drawing, cut_row, whole_number
from letra.rules import DBU, check_kit, rule, snap

PORTS = ("DA", "DB", "GA", "GB", "S", "B")

# fingers are per device, rows per quarter array
RANGE = {
    "w": mos_array.RANGE["w"],
    "l": mos_array.RANGE["l"],
    "fingers": 32,
    "rows": 4,
}
RANGE_NAME = "the accepted range of diff_pair"

# routing channel between the two rows of the quad (um)
TRACK = 0.4
PITCH = 0.8
MARGIN = 0.5
TRACKS = 8
JOG_STEP = 0.8

# quarters as (device, copy, transformation of the bottom-right array): A B in the bottom row, B A on top
QUARTERS = (
    ("A", "1", kdb.DTrans.M90),
    ("B", "1", kdb.DTrans.R0),
    ("B", "2", kdb.DTrans.R180),
    ("A", "2", kdb.DTrans.M0),
)


def check_size(device, w, l, fingers, rows):
    """Device name without prefix, sizes, and the fingers of one row of a quarter array."""
    fingers = whole_number("fingers", fingers)
    rows = whole_number("rows", rows)
    if rows < 1:
        raise DrawError(f"rows {rows} is under 1 ({RANGE_NAME})")
    if rows > RANGE["rows"]:
        raise DrawError(f"rows {rows} is over {RANGE['rows']} ({RANGE_NAME})")
    if fingers < 2:
        raise DrawError(f"fingers {fingers} is under 2, one for each array of the device ({RANGE_NAME})")
    if fingers > RANGE["fingers"]:
        raise DrawError(f"fingers {fingers} is over {RANGE['fingers']} ({RANGE_NAME})")
    if fingers % (2 * rows):
        raise DrawError(f"fingers {fingers} does not split into two arrays of {rows} equal row(s) "
                        f"({RANGE_NAME}: fingers must be a multiple of 2 x rows)")
    per_row = fingers // (2 * rows)

    # nfet_05v0_nvt keeps to the kit's modelled sizes, whose l runs to 25 um, as mos_array does.
    facts = device_facts(device)
    for key, value in (("w", w), ("l", l)):
        number = isinstance(value, (int, float)) and not isinstance(value, bool)
        if number and value > RANGE[key] + 1e-9 and not (key == "l" and facts.native):
            raise DrawError(f"{key} {value} um of {device} is over {RANGE[key]:g} um ({RANGE_NAME})")
    device, w, l, per_row, rows, _, _ = mos_array.check_size(device, w, l, per_row, rows)
    return device, w, l, per_row, rows


def _copy(source, target, trans):
    """Every shape of source's top cell into target's, through trans (um)."""
    shift = trans.to_itype(DBU)
    for index in source.layout.layer_indexes():
        info = source.layout.get_info(index)
        layer = target.layout.layer(info)
        shapes = target.top.shapes(layer)
        for shape in source.top.shapes(index).each():
            shapes.insert(shape, shift)


class _Router:
    """Cuts and metal of the crossing channel, drawn into one drawing."""

    def __init__(self, drawing):
        self.drawing = drawing

    def rect(self, layer, box):
        return self.drawing.rect(layer, box.left, box.bottom, box.right, box.top)

    def vias(self, layer, box, enclosure_x, enclosure_y):
        size, space = {"via": ("via.1a", "via.2"), "via2": ("via2.1a", "via2.2")}[layer]
        cut_row(self.drawing, layer, box.left, box.right, box.bottom, box.top, rule(size), rule(space),
                enclosure_x, enclosure_y)

    def landing(self, column, y):
        """A met1 column taken to track y and stacked up to met3; returns the met2 and met3 pad."""
        half = TRACK / 2
        if y > column.top:
            self.rect("met1", kdb.DBox(column.left, column.top, column.right, y + half))
        else:
            self.rect("met1", kdb.DBox(column.left, y - half, column.right, column.bottom))
        cut = kdb.DBox(column.left, y - half, column.right, y + half)
        self.vias("via", cut, rule("via.4a"), rule("via.5a"))
        middle = snap(column.center().x)
        pad = kdb.DBox(min(column.left, middle - half), y - half, max(column.right, middle + half), y + half)
        self.rect("met2", pad)
        self.vias("via2", pad, mos_array.VIA2_ENCLOSURE, mos_array.VIA2_ENCLOSURE)
        return pad

    def jog(self, x, low, high):
        """A met2 jog at x from track low to track high, with via2 to the bars at both ends."""
        half = TRACK / 2
        pads = [kdb.DBox(x - half, y - half, x + half, y + half) for y in (low, high)]
        self.rect("met2", kdb.DBox(x - half, low - half, x + half, high + half))
        for pad in pads:
            self.vias("via2", pad, mos_array.VIA2_ENCLOSURE, mos_array.VIA2_ENCLOSURE)
        return pads

    def cross(self, first, second, jog_x):
        """One net from (column, track) first to second, on met3 bars joined by a met2 jog.

        Returns the met3 of the bar on the second track, where the port is labelled.
        """
        (column_a, track_a), (column_b, track_b) = first, second
        pad_a = self.landing(column_a, track_a)
        pad_b = self.landing(column_b, track_b)
        jog_a, jog_b = self.jog(jog_x, min(track_a, track_b), max(track_a, track_b))
        if track_a > track_b:
            jog_a, jog_b = jog_b, jog_a
        self.rect("met3", pad_a + jog_a)
        return self.rect("met3", pad_b + jog_b)


def _quarter(device, w, l, per_row, rows):
    """The bottom-right array, its source spine centred on x 0 and its metal top at y 0."""
    part = Drawing("quarter")
    array = mos_array.place(part, device, w, l, fingers=per_row, rows=rows, x=-mos_array.SPINE / 2)
    lift = -array.ports["S"].top
    moved = kdb.DTrans(0, lift)
    placed = Drawing("quarter")
    _copy(part, placed, moved)
    array.bbox = array.bbox.transformed(moved)
    array.ports = {port: box.transformed(moved) for port, box in array.ports.items()}
    return placed, array


def draw(name, device, w, l, fingers=2, rows=1, kit="sky130A"):
    """Two devices of fingers each (w, l per finger) in a cross-coupled quad inside the body's tap ring."""
    check_kit(kit)
    if not isinstance(name, str) or not name:
        raise DrawError(f"cell name {name!r} is not a name")
    device, w, l, per_row, rows = check_size(device, w, l, fingers, rows)
    facts = device_facts(device)
    tap = body_tap(facts)

    part, base = _quarter(device, w, l, per_row, rows)
    half = snap((2 * MARGIN + (TRACKS - 1) * PITCH + TRACK) / 2)
    below = kdb.DTrans(0, -half)

    drawing = Drawing(name)
    arrays = {}
    for kind, copy, mirror in QUARTERS:
        trans = kdb.DTrans(mirror) * below
        _copy(part, drawing, trans)
        arrays[kind + copy] = {port: box.transformed(trans) for port, box in base.ports.items()}
    content = kdb.DBox()
    for _, _, mirror in QUARTERS:
        content += base.bbox.transformed(kdb.DTrans(mirror) * below)

    # source spine through the channel, met1 and met2
    spine = base.ports["S"].transformed(below)
    through = kdb.DBox(spine.left, -half, spine.right, half)
    drawing.rect("met1", through.left, through.bottom, through.right, through.top)
    drawing.rect("met2", through.left, through.bottom, through.right, through.top)
    cut_row(drawing, "via", through.left, through.right, through.bottom, through.top,
            rule("via.1a"), rule("via.2"), rule("via.5a"))

    # crossings: drains on the four lower tracks, gates on the four upper ones
    tracks = [snap(-half + MARGIN + TRACK / 2 + k * PITCH) for k in range(TRACKS)]
    gate_right = arrays["B1"]["G"]
    jog = snap(gate_right.right + JOG_STEP)
    if arrays["B1"]["D"].left - rule("m2.2") < jog + TRACK / 2 - 1e-9:
        raise DrawError(f"no room for the drain jogs of {name} between the gates and the drains")

    router = _Router(drawing)
    bars = {
        "DA": router.cross((arrays["A1"]["D"], tracks[0]), (arrays["A2"]["D"], tracks[2]), -jog),
        "DB": router.cross((arrays["B1"]["D"], tracks[1]), (arrays["B2"]["D"], tracks[3]), jog),
        "GA": router.cross((arrays["A1"]["G"], tracks[4]), (arrays["A2"]["G"], tracks[6]), jog),
        "GB": router.cross((arrays["B1"]["G"], tracks[5]), (arrays["B2"]["G"], tracks[7]), -jog),
    }

    placed_ring = guard_ring.around(drawing, content, tap, thick=facts.thick)
    for ports in arrays.values():
        join_body(drawing, ports["B"], placed_ring)

    for port, bar in bars.items():
        x = bar.left + TRACK / 2 if bar.center().x < 0 else bar.right - TRACK / 2
        drawing.label("met3", port, x, bar.center().y)
    drawing.label("met1", "S", 0, 0)
    bottom = placed_ring.met1[0]
    drawing.label("met1", "B", bottom.center().x, bottom.center().y)

    model = mos_array.PREFIX + device
    lines = [
        f"* {name}: two {model} devices of {fingers} finger(s) of w {w:g} um, l {l:g} um in common centroid,",
        f"* each as two arrays of {rows} row(s) of {per_row} on a diagonal of the quad, in one {tap} ring on B.",
        "* Every row has one dummy at each end with every terminal on B.",
        "* Generated by letra.cells.diff_pair.",
        f".subckt {name} {' '.join(PORTS)}",
    ]
    for key in arrays:
        lines += base.lines({"D": f"D{key[0]}", "G": f"G{key[0]}"}, key)
    lines += [".ends", ""]
    return Built(drawing, "\n".join(lines), PORTS)
