"""Self-cascode current mirror in two common-centroid rows, inside the tap ring of its body type.

Every gate is on IN, so the input needs one gate-source drop, and the cascodes M3 and M4 hold the
drains of M1 and M2 at the same voltage. The bottom row is M2a M1 M2b and the top row M4a M3 M4b,
each piece a mos_array with its own end dummies and body taps, wired by met1 stubs to met2 tracks
in a channel below, between and above the rows.
"""

import klayout.db as kdb

from letra.cells import guard_ring, mos_array, ringed_array
from letra.layout import Built, Drawing, DrawError, cut_row
from letra.rules import check_kit, rule, snap

PORTS = ("IN", "OUT", "S", "B")

# Beyond the kit's minima every limit is ours, and every size inside them is drawn clean. Ratio and
# fingers stop at 4 to keep the extracted ratio error under 1 %. At 0.3 uA per square of M1 the drop
# along an output half grows with its fingers and its current. In signoff run with pex and spec
# (parasitics rc) 10/0.15 um nfet_01v8 at ff, -40 C reads 0.69 % at ratio 4 with 4 fingers, 1.25 %
# at ratio 4 with 8 and 1.14 % at ratio 8 with 2.
RANGE = {
    "w": mos_array.RANGE["w"],
    "l": mos_array.RANGE["l"],
    "ratio": 4,
    "fingers": 4,
}
RANGE_NAME = "the accepted range of cascode_mirror"

# Cascode W/L at least this share of the mirror device's. Every gate is on IN, so a cascode much
# weaker than its mirror device lifts IN towards the rail: 10/0.15 nfet_01v8 under 0.42/8 cascodes
# put IN at 2.91 V, where the bench's ideal source still met the ratio.
CASCODE_SHARE = 0.5
DEVICES = ("nfet_01v8", "pfet_01v8", "nfet_g5v0d10v5", "pfet_g5v0d10v5")

# met2 track width, space between tracks and from a track to the pieces, and the piece gap in a row.
# The S track is wider, because all of the mirror's current runs along it to the label in the middle,
# past M1 and out to both halves of M2, and each mV of difference there moves the ratio.
TRACK = 1.0
S_TRACK = 4.0
TRACK_SPACE = 0.3
CLEARANCE = 0.4
PIECE_GAP = 0.5

# inner nodes: drain of M1 under M3, drain of M2 under M4
MID_REF = "mid_ref"
MID_OUT = "mid_out"


def check_params(device, w, l, ratio, fingers, cascode_w, cascode_l):
    """Device name without prefix and the checked sizes, or a DrawError naming the rule or the range."""
    if not isinstance(device, str) or device.removeprefix(mos_array.PREFIX) not in DEVICES:
        raise DrawError(f"unknown device type {device!r}, expected one of {', '.join(DEVICES)}")
    device = device.removeprefix(mos_array.PREFIX)
    for name, value in (("ratio", ratio), ("fingers", fingers)):
        if isinstance(value, bool) or not isinstance(value, int):
            raise DrawError(f"{name} {value!r} is not a whole number")
        if not 1 <= value <= RANGE[name]:
            raise DrawError(f"{name} {value} is outside 1 to {RANGE[name]} ({RANGE_NAME})")
    if ratio * fingers % 2:
        raise DrawError(f"ratio {ratio} times fingers {fingers} is odd, so the output device can't be split "
                        f"evenly on both sides of the reference ({RANGE_NAME})")
    cascode_w = w if cascode_w is None else cascode_w
    cascode_l = l if cascode_l is None else cascode_l
    sizes = []
    for what, (width, length) in (("mirror", (w, l)), ("cascode", (cascode_w, cascode_l))):
        try:
            _, width, length, *_ = mos_array.check_size(device, width, length, fingers=ratio * fingers // 2)
        except DrawError as error:
            raise DrawError(f"{what} device: {error}") from None
        sizes += [width, length]
    w, l, cascode_w, cascode_l = sizes
    if cascode_w / cascode_l < CASCODE_SHARE * w / l - 1e-9:
        raise DrawError(f"cascode W/L {cascode_w:g}/{cascode_l:g} is under {CASCODE_SHARE:g} of the mirror "
                        f"device's {w:g}/{l:g}, which lifts IN out of the supply ({RANGE_NAME})")
    return (device, *sizes)


class _Piece:
    """One mos_array placed in a row, its spines and device lines."""

    def __init__(self, drawing, device, w, l, fingers, x, y, nets, prefix):
        self.array = mos_array.place(drawing, device, w, l, fingers=fingers, x=x, y=y)
        self.lines = self.array.lines(nets, prefix)

    def spine(self, port):
        return self.array.ports[port]


def _measure(device, w, l, fingers):
    scratch = Drawing("measure")
    return mos_array.place(scratch, device, w, l, fingers=fingers).bbox


def _row(drawing, device, w, l, fingers, ratio, center, y, nets, prefixes):
    """Output half, reference, output half with the reference centred on x center."""
    half = ratio * fingers // 2
    side = _measure(device, w, l, half).width()
    middle = _measure(device, w, l, fingers).width()
    left = snap(center - middle / 2 - PIECE_GAP - side)
    xs = (left, snap(left + side + PIECE_GAP), snap(left + side + PIECE_GAP + middle + PIECE_GAP))
    counts = (half, fingers, half)
    roles = ("output", "reference", "output")
    return [_Piece(drawing, device, w, l, count, x, y, nets[role], prefixes[index])
            for index, (count, x, role) in enumerate(zip(counts, xs, roles))]


def _via(drawing, box, enclosure_x, enclosure_y):
    cut_row(drawing, "via", box.left, box.right, box.bottom, box.top,
            rule("via.1a"), rule("via.2"), enclosure_x, enclosure_y)


def _stub(drawing, spine, track, from_top):
    """met1 from a spine's end to the far edge of its track, joined to the track by vias."""
    if from_top:
        stub = drawing.rect("met1", spine.left, track.bottom, spine.right, spine.bottom)
    else:
        stub = drawing.rect("met1", spine.left, spine.top, spine.right, track.top)
    landing = kdb.DBox(spine.left, track.bottom, spine.right, track.top)
    # G spines are one via wide, so they keep the least met1 enclosure across
    narrow = spine.width() < rule("via.1a") + 2 * rule("via.5a") + 1e-9
    _via(drawing, landing, rule("via.4a") if narrow else rule("via.5a"), rule("via.5a"))
    return stub


def _track(drawing, y, left, right, width=TRACK):
    return drawing.rect("met2", left, y, right, y + width)


def _reach(spine, y, from_top):
    """The met1 that a stub from spine to the track at y will take."""
    if from_top:
        return kdb.DBox(spine.left, y, spine.right, spine.bottom)
    return kdb.DBox(spine.left, spine.top, spine.right, y + TRACK)


def _clear(box, plan, own):
    """True when box keeps m1.2 from every stub of the plan outside the tracks in own."""
    space = rule("m1.2") - 1e-6
    for key, (y, below, above, _) in plan.items():
        if key in own:
            continue
        others = [_reach(spine, y, False) for spine in below] + [_reach(spine, y, True) for spine in above]
        for other in others:
            if (other.left < box.right + space and box.left < other.right + space
                    and other.bottom < box.top + space and box.bottom < other.top + space):
                return False
    return True


def draw(name, device, w, l, ratio, fingers=1, cascode_w=None, cascode_l=None, kit="sky130A"):
    check_kit(kit)
    if not isinstance(name, str) or not name:
        raise DrawError(f"cell name {name!r} is not a name")
    device, w, l, cascode_w, cascode_l = check_params(device, w, l, ratio, fingers, cascode_w, cascode_l)
    facts = mos_array.DEVICES[device]
    tap = ringed_array.body_tap(facts)
    drawing = Drawing(name)

    # channel and row heights, from the bottom up
    mirror_height = _measure(device, w, l, fingers).height()
    cascode_height = _measure(device, cascode_w, cascode_l, fingers).height()
    pitch = TRACK + TRACK_SPACE
    s_track = 0.0
    bottom_row = snap(s_track + S_TRACK + CLEARANCE)
    middle = snap(bottom_row + mirror_height + CLEARANCE)
    in_low, ref_low, out_low, out_high, ref_high = (snap(middle + k * pitch) for k in range(5))
    top_row = snap(ref_high + TRACK + CLEARANCE)
    out_track = snap(top_row + cascode_height + CLEARANCE)
    in_track = snap(out_track + pitch)

    # rows: M2a M1 M2b below, M4a M3 M4b above, every gate on IN
    mirror = _row(drawing, device, w, l, fingers, ratio, 0, bottom_row,
                  {"output": {"D": MID_OUT, "G": "IN"}, "reference": {"D": MID_REF, "G": "IN"}},
                  ("M2a_", "M1_", "M2b_"))
    cascode = _row(drawing, device, cascode_w, cascode_l, fingers, ratio, 0, top_row,
                   {"output": {"D": "OUT", "G": "IN", "S": MID_OUT},
                    "reference": {"D": "IN", "G": "IN", "S": MID_REF}},
                   ("M4a_", "M3_", "M4b_"))
    reference, cascode_reference = mirror[1], cascode[1]
    outputs, cascode_outputs = (mirror[0], mirror[2]), (cascode[0], cascode[2])

    # ends of the middle channel: the IN riser outermost on the left, then the mid_ref jumper;
    # the mid_out jumper on the right
    pieces = mirror + cascode
    ref_end = snap(min(piece.array.bbox.left for piece in pieces) - CLEARANCE - TRACK)
    riser = snap(ref_end - TRACK_SPACE - TRACK)
    out_end = snap(max(piece.array.bbox.right for piece in pieces) + CLEARANCE)

    # tracks: (y, spines reaching it from below, spines reaching it from above, x it must reach)
    plan = {
        "S": (s_track, [], [piece.spine("S") for piece in mirror], []),
        "in_low": (in_low, [piece.spine("G") for piece in mirror], [], [riser]),
        "ref_low": (ref_low, [reference.spine("D")], [], [ref_end]),
        "out_low": (out_low, [piece.spine("D") for piece in outputs], [], [out_end + TRACK]),
        "out_high": (out_high, [], [piece.spine("S") for piece in cascode_outputs], [out_end + TRACK]),
        "ref_high": (ref_high, [], [cascode_reference.spine("S")], [ref_end]),
        "OUT": (out_track, [piece.spine("D") for piece in cascode_outputs], [], []),
        "IN": (in_track, [piece.spine("G") for piece in cascode] + [cascode_reference.spine("D")], [], [riser]),
    }

    # Join mid_ref beside M1 and M3 as well, by taking M1's drain stub on up to ref_high or else
    # M3's source stub down to ref_low, whichever keeps clear of the mid_out stubs. Through the end
    # jumper alone the reference current runs out past M2a and back.
    link = reference.spine("D")
    if _clear(_reach(link, ref_high, False), plan, ("ref_low", "ref_high")):
        plan["ref_high"][1].append(link)
    else:
        link = cascode_reference.spine("S")
        if _clear(_reach(link, ref_low, True), plan, ("ref_low", "ref_high")):
            plan["ref_low"][2].append(link)

    tracks = {}
    for key, (y, below, above, reach) in plan.items():
        spines = below + above
        left = min([box.left for box in spines] + reach)
        right = max([box.right for box in spines] + reach)
        tracks[key] = _track(drawing, y, left, right, S_TRACK if key == "S" else TRACK)
        for spine in below:
            _stub(drawing, spine, tracks[key], from_top=False)
        for spine in above:
            _stub(drawing, spine, tracks[key], from_top=True)
    for low, high, x in (("ref_low", "ref_high", ref_end), ("out_low", "out_high", out_end),
                         ("in_low", "IN", riser)):
        jumper = drawing.rect("met1", x, tracks[low].bottom, x + TRACK, tracks[high].top)
        for key in (low, high):
            _via(drawing, kdb.DBox(jumper.left, tracks[key].bottom, jumper.right, tracks[key].top),
                 rule("via.5a"), rule("via.5a"))
    in_bus, out_bus, s_label = tracks["IN"], tracks["OUT"], tracks["S"]

    # The two mid_out tracks are adjacent and no stub crosses between them, so the gap is filled
    # and mid_out becomes one strip. Each output half then reaches its cascode across its own width,
    # where through the end jumper alone M2a's current runs to the right end and back.
    low, high = tracks["out_low"], tracks["out_high"]
    drawing.rect("met2", min(low.left, high.left), low.bottom, max(low.right, high.right), high.top)

    # ring, then every piece's body taps joined to it on met1
    placed_ring = guard_ring.around(drawing, drawing.bbox(), tap, thick=facts.thick)
    for piece in mirror + cascode:
        ringed_array.join_body(drawing, piece.spine("B"), placed_ring)

    for port, box in (("IN", in_bus), ("OUT", out_bus), ("S", s_label)):
        center = box.center()
        drawing.label("met2", port, center.x, center.y)
    bottom = placed_ring.met1[0]
    drawing.label("met1", "B", bottom.center().x, bottom.center().y)

    model = mos_array.PREFIX + device
    half = ratio * fingers // 2
    lines = [
        f"* {name}: self-cascode mirror of {model} in its {tap} guard ring on B, ratio {ratio}, every gate on IN.",
        f"* M1 {fingers} finger(s) of w {w:g} um, l {l:g} um, between two halves of M2 of {half} each;",
        f"* cascodes M3 over M1 and M4 over M2 of w {cascode_w:g} um, l {cascode_l:g} um, placed likewise.",
        "* Every piece has one dummy at each end with every terminal on B.",
        "* Generated by letra.cells.cascode_mirror.",
        f".subckt {name} {' '.join(PORTS)}",
    ]
    for piece in mirror + cascode:
        lines += piece.lines
    lines += [".ends", ""]
    return Built(drawing, "\n".join(lines), PORTS)
