"""MOS finger arrays with a dummy finger at each end of every row, their own body taps and met1/met2 straps."""

from dataclasses import dataclass

import klayout.db as kdb

from letra.layout import Built, Drawing, DrawError, cut_count, cut_row, grid_length, grid_up, half_down
from letra.rules import GRID, check_kit, rule, snap

PREFIX = "sky130_fd_pr__"
PORTS = ("D", "G", "S", "B")


@dataclass(frozen=True)
class Device:
    polarity: str
    thick: bool
    native: bool
    min_w: float
    min_l: float
    w_rule: str
    l_rule: str


NVT_RULE = "the kit's nfet_05v0_nvt models, whose shortest bin is 0.9 um"

DEVICES = {
    "nfet_01v8": Device("n", False, False, rule("difftap.2"), rule("poly.1a"), "difftap.2", "poly.1a"),
    "pfet_01v8": Device("p", False, False, rule("difftap.2"), rule("poly.1a"), "difftap.2", "poly.1a"),
    "nfet_g5v0d10v5": Device("n", True, False, rule("difftap.2"), rule("poly.1b"), "difftap.2", "poly.1b"),
    "pfet_g5v0d10v5": Device("p", True, False, rule("difftap.2"), rule("poly.1b"), "difftap.2", "poly.1b"),
    "nfet_05v0_nvt": Device("n", True, True, rule("difftap.2"), 0.9, "difftap.2", NVT_RULE),
}

# The kit models nfet_05v0_nvt only at these finger sizes (w, l in um).
NVT_SIZES = {
    (0.42, 0.9), (0.42, 1.0), (0.7, 0.9),
    (1.0, 0.9), (1.0, 2.0), (1.0, 4.0), (1.0, 8.0), (1.0, 25.0),
    (10.0, 0.9), (10.0, 2.0), (10.0, 4.0),
}

# S and D spine width, set by the wiring loss of the mos bench
SPINE = 1.0

# Stripes stop at this width, because wider met1 would take m1.3ab to the G strap and the taps.
WIDE_METAL = 3.0

# Accepted range beyond the kit's minima. The upper limits are ours: they bound the size of
# one cell (the regulator's pass array is the largest user) and the extraction time, and every
# size inside them is drawn clean.
RANGE = {
    "w": 10.0,
    "l": 8.0,
    "fingers": 32,
    "rows": 8,
    "contact_columns": 8,
    "widening": 2.0,
}
RANGE_NAME = "the accepted range of mos_array"

# Straps beyond the least, which the chooser of letra.wiring sets: a met2 bus up to this wide
# (None is the least that the band holds), S and D spines from SPINE up to this wide, and met3
# over the buses and spines.
STRAP_RANGE = {"bus": 4.0, "spine": 4.0}

# via2 sits 0.085 um inside both met2 and met3 on every side, which meets via2.4, via2.5 and m3.4.
VIA2_ENCLOSURE = 0.085


@dataclass
class Array:
    """What place() drew, in the drawing's own um."""

    device: str
    w: float
    l: float
    fingers: int
    rows: int
    contact_columns: int
    sd_height: float
    bbox: kdb.DBox
    well: kdb.DBox
    ports: dict
    devices: list

    def lines(self, nets=None, prefix=""):
        """Device lines with D, G, S and B renamed (nets={"D": "out"}) and a prefix after each X."""
        nets = dict(nets or {})
        renamed = []
        for line in self.devices:
            name, *terminals, model, w, l = line.split()
            terminals = [nets.get(terminal, terminal) for terminal in terminals]
            renamed.append(" ".join([f"X{prefix}{name[1:]}", *terminals, model, w, l]))
        return renamed


# argument checks

def _check_device(device):
    if not isinstance(device, str) or device.removeprefix(PREFIX) not in DEVICES:
        raise DrawError(f"unknown device type {device!r}, expected one of {', '.join(DEVICES)}")
    return device.removeprefix(PREFIX)


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise DrawError(f"{name} {value!r} is not a whole number of at least 1")
    return value


def check_size(device, w, l, fingers=1, rows=1, contact_columns=1, sd_height=None):
    """The device name without prefix and the sizes, checked against the kit's minima."""
    device = _check_device(device)
    facts = DEVICES[device]
    w = grid_length("w", w)
    l = grid_length("l", l)
    if w < facts.min_w - 1e-9:
        raise DrawError(f"w {w} um of {device} is under {facts.min_w} um ({facts.w_rule})")
    if l < facts.min_l - 1e-9:
        raise DrawError(f"l {l} um of {device} is under {facts.min_l} um ({facts.l_rule})")
    if w > RANGE["w"] + 1e-9:
        raise DrawError(f"w {w} um of {device} is over {RANGE['w']:g} um ({RANGE_NAME})")
    if l > RANGE["l"] + 1e-9 and not facts.native:
        raise DrawError(f"l {l} um of {device} is over {RANGE['l']:g} um ({RANGE_NAME})")
    if facts.native and (w, l) not in NVT_SIZES:
        sizes = ", ".join(f"{a:g}/{b:g}" for a, b in sorted(NVT_SIZES))
        raise DrawError(f"{device} has no kit model at w {w} um, l {l} um; the modelled w/l are {sizes}")

    # The widening is split evenly above and below the gate, so it must halve onto the grid.
    sd_height = w if sd_height is None else grid_length("sd_height", sd_height)
    if sd_height < w - 1e-9:
        raise DrawError(f"sd_height {sd_height} um is under w {w} um")
    if abs((sd_height - w) / (2 * GRID) - round((sd_height - w) / (2 * GRID))) > 1e-6:
        raise DrawError(f"sd_height {sd_height} um must exceed w {w} um by a multiple of {2 * GRID:g} um")
    if sd_height > w + RANGE["widening"] + 1e-9:
        raise DrawError(f"sd_height {sd_height} um exceeds w {w} um by more than {RANGE['widening']:g} um "
                        f"({RANGE_NAME})")

    counts = (_count("fingers", fingers), _count("rows", rows), _count("contact_columns", contact_columns))
    for name, value in zip(("fingers", "rows", "contact_columns"), counts):
        if value > RANGE[name]:
            raise DrawError(f"{name} {value} is over {RANGE[name]} ({RANGE_NAME})")
    return (device, w, l, *counts, sd_height)


def check_straps(bus=None, spine=SPINE, met3=False):
    """The bus width, spine width and met3 choice, checked against STRAP_RANGE."""
    if not isinstance(met3, bool):
        raise DrawError(f"met3 {met3!r} is not true or false")
    if bus is not None:
        bus = grid_length("bus", bus)
        if not least_bus(met3) - 1e-9 <= bus <= STRAP_RANGE["bus"] + 1e-9:
            raise DrawError(f"bus {bus} um is outside {least_bus(met3):g} to {STRAP_RANGE['bus']:g} um ({RANGE_NAME})")
    spine = grid_length("spine", spine)
    if not SPINE - 1e-9 <= spine <= STRAP_RANGE["spine"] + 1e-9:
        raise DrawError(f"spine {spine} um is outside {SPINE:g} to {STRAP_RANGE['spine']:g} um ({RANGE_NAME})")
    return bus, spine, met3


# dimensions

def contact_space():
    """Source and drain licons sit at the mcon pitch, so every licon carries its own mcon.

    At licon.2 Magic merges neighbouring cuts into one contact area, and its resistance
    extraction then gave wide contact areas more resistance, not less.
    """
    return max(rule("licon.2"), rule("ct.2"))


def contact_width(contact_columns=1):
    return snap(contact_columns * rule("licon.1") + (contact_columns - 1) * contact_space())


def least_piece(device=None):
    """Narrowest diffusion that a widened source or drain may stand out as.

    Magic grows its hvntm implant 0.185 um around thick-oxide n diffusion and checks it against
    hvntm.1, so the pieces of a thick NMOS must be wider than diff/tap.14 alone asks.
    """
    if device is None or not DEVICES[device].thick:
        return rule("difftap.1")
    if DEVICES[device].polarity == "n":
        return max(rule("difftap.14"), rule("hvntm.1") - 2 * rule("hvntm.3"))
    return rule("difftap.14")


def contact_gap(widened=False, contact_columns=1, device=None):
    """Gate to its nearest licon column: licon.11, or poly.4 to a widened region and licon.5a inside it."""
    if not widened:
        return rule("licon.11")
    inside = max(rule("licon.5a"), grid_up((least_piece(device) - contact_width(contact_columns)) / 2))
    return snap(rule("poly.4") + inside)


def sd_space(contact_columns=1, widened=False, device=None):
    """Contacted source or drain between two gates."""
    return snap(contact_width(contact_columns) + 2 * contact_gap(widened, contact_columns, device))


def end_space(contact_columns=1, widened=False, device=None):
    """Diffusion beyond an outer gate, with its contact columns."""
    contacted = contact_gap(widened, contact_columns, device) + contact_width(contact_columns) + rule("licon.5a")
    piece = rule("poly.4") + least_piece(device) if widened else 0
    return snap(max(rule("poly.7"), contacted, piece))


def tap_height():
    return snap(rule("licon.1") + 2 * rule("licon.5c"))


def rail_width():
    """met1 width of the G and B spines."""
    return snap(rule("via.1a") + 2 * rule("via.4a"))


def bus_height():
    """Least met2 bus that holds a via row with via.5a and m2.5 above and below."""
    return snap(rule("via.1a") + 2 * rule("via.5a"))


def dummy_space(device):
    return rule("difftap.15a") if DEVICES[device].thick else rule("difftap.3")


def tap_space(device):
    return rule("difftap.15b") if DEVICES[device].thick else rule("difftap.3")


def well_enclosure(device):
    return rule("difftap.17") if DEVICES[device].thick else rule("difftap.8")


def bus_space(met3=False):
    """Space between the S and D buses of a row: m2.3ab, or m3.3cd where met3 runs over them."""
    return rule("m3.3cd") if met3 else rule("m2.3ab")


def least_bus(met3=False):
    """Least bus: a via row with via.5a and m2.5, and with met3 over it a via2 row in 0.085 um of both metals."""
    if met3:
        return snap(max(bus_height(), rule("via2.1a") + 2 * VIA2_ENCLOSURE, rule("m3.1")))
    return bus_height()


def band_height(sd_height, bus=None, met3=False):
    """Height of the met1 stripes of a row, which carry the S bus below and the D bus above."""
    bus = least_bus(met3) if bus is None else max(bus, least_bus(met3))
    return snap(max(sd_height, 2 * bus + bus_space(met3)))


def band_reach(w, sd_height, bus=None, met3=False):
    """How far the stripe band reaches below and above the gate diffusion, on the grid."""
    band = band_height(sd_height, bus, met3)
    below = snap((sd_height - w) / 2 + half_down(band - sd_height))
    return below, snap(band - w - below)


def bus_width(sd_height, bus=None, met3=False):
    """Height of the S and D buses, which keep bus_space between them however wide they grow."""
    return half_down(band_height(sd_height, bus, met3) - bus_space(met3))


def gate_gap(device, w, sd_height=None, bus=None, met3=False):
    """Gate diffusion to the gate bus: poly end cap, poly licon to diffusion, and the G strap clear of the stripes."""
    sd_height = w if sd_height is None else sd_height
    widening = snap((sd_height - w) / 2)
    gap = max(rule("poly.8"), widening + rule("licon.14") - rule("licon.8a"),
              band_reach(w, sd_height, bus, met3)[1] + rule("m1.2") + rule("m1.4") - rule("licon.8a"))
    if DEVICES[device].polarity == "p":
        gap = max(gap, widening + rule("licon.9") + rule("nsdm.enclosure") - rule("licon.8a"))
    return snap(gap)


def tap_gap(device, w, sd_height=None, bus=None, met3=False):
    """Tap strip to the gate diffusion above it, keeping the met1 stripes clear of the tap's met1."""
    sd_height = w if sd_height is None else sd_height
    widening = snap((sd_height - w) / 2)
    return snap(max(widening + tap_space(device), rule("m1.2") + band_reach(w, sd_height, bus, met3)[0]))


def row_pitch(device, w, sd_height=None, bus=None, met3=False):
    """Bottom of one tap strip to the bottom of the next."""
    clearance = rule("licon.14")
    if DEVICES[device].polarity == "n":
        # The tap strip above an n row is P+, so its psdm (not the tap itself) sets the gap to the poly licons.
        clearance = max(clearance, rule("licon.9") + rule("nsdm.enclosure"))
    above = gate_gap(device, w, sd_height, bus, met3) + rule("licon.8a") + rule("licon.1") + clearance
    return snap(tap_height() + tap_gap(device, w, sd_height, bus, met3) + w + above)


def stripe_metal(device, l, contact_columns=1, widened=False):
    """met1 on a source or drain stripe: as wide as the stripe pitch allows, short of the dummy."""
    widest = contact_width(contact_columns) + 2 * dummy_space(device)
    pitch = l + sd_space(contact_columns, widened, device)
    return snap(max(rule("via.1a") + 2 * rule("via.4a"), min(widest, pitch - rule("m1.2"), WIDE_METAL)))


def diff_width(fingers, l, contact_columns=1, widened=False, device=None):
    end, sd = end_space(contact_columns, widened, device), sd_space(contact_columns, widened, device)
    return snap(2 * end + fingers * l + (fingers - 1) * sd)


def dummy_width(l):
    return snap(2 * end_space() + l)


def columns(device, w, l, fingers, contact_columns=1, widened=False, spine=SPINE):
    """x of the S spine, G spine, left dummy, array, right dummy, B spine and D spine, and the total width."""
    spine_space = rule("m1.3ab")
    x_gate = spine + spine_space
    x_left = x_gate + rail_width() + rule("m1.2")
    x_array = x_left + dummy_width(l) + dummy_space(device)
    x_right = x_array + diff_width(fingers, l, contact_columns, widened, device) + dummy_space(device)
    x_body = x_right + dummy_width(l) + rule("m1.2")
    x_drain = x_body + rail_width() + spine_space
    return [snap(x) for x in (0, x_gate, x_left, x_array, x_right, x_body, x_drain, x_drain + spine)]


def outer_grow(device):
    """How far implants, well and marker reach beyond the tap strips."""
    facts = DEVICES[device]
    grow = rule("nsdm.enclosure")
    if facts.polarity == "p":
        grow = max(grow, well_enclosure(device))
    if facts.thick:
        grow = max(grow, rule("hvi.enclosure"))
    return grow


def _box(x1, y1, x2, y2):
    return kdb.DBox(snap(x1), snap(y1), snap(x2), snap(y2))


CUTS = {
    "licon": ("licon.1", "licon.2"),
    "mcon": ("ct.1", "ct.2"),
    "via": ("via.1a", "via.2"),
    "via2": ("via2.1a", "via2.2"),
}


class _Plan:
    """Every shape of one array with the bottom tap strip at y 0 and the S spine at x 0."""

    def __init__(self, device, w, l, fingers, rows, contact_columns, sd_height, bus=None, spine=SPINE, met3=False):
        self.device = device
        self.bus, self.spine, self.met3 = bus, spine, met3
        self.facts = DEVICES[device]
        self.w, self.l, self.fingers, self.rows = w, l, fingers, rows
        self.contact_columns, self.sd_height = contact_columns, sd_height
        self.widened = sd_height > w + 1e-9
        self.gap = contact_gap(self.widened, contact_columns, device)
        self.contact = contact_width(contact_columns)
        self.model = PREFIX + device
        self.shapes = []
        self.cuts = []
        self.real = []
        self.dummies = []
        self.diffs = []
        self.stripes = []
        self.buses = []

        (self.x_source, self.x_gate, self.x_left, self.x_array, self.x_right,
         self.x_body, self.x_drain, self.width) = columns(device, w, l, fingers, contact_columns, self.widened, spine)
        self.pitch = row_pitch(device, w, sd_height, bus, met3)
        self.height = snap(rows * self.pitch + tap_height())
        self._draw()

    def add(self, layer, x1, y1, x2, y2):
        box = _box(x1, y1, x2, y2)
        self.shapes.append((layer, box))
        return box

    def cut(self, layer, box, enclosure_x, enclosure_y, space=None):
        size, least = (rule(name) for name in CUTS[layer])
        space = least if space is None else space
        if not cut_count(box.width(), size, space, enclosure_x) or not cut_count(box.height(), size, space, enclosure_y):
            raise DrawError(f"no room for a {layer} cut in {box} of a {self.device} array")
        self.cuts.append((layer, box, size, space, enclosure_x, enclosure_y))

    def _draw(self):
        rail = rail_width()
        tap_h = tap_height()

        # body tap strips under every row and over the last
        self.taps = []
        for index in range(self.rows + 1):
            y = index * self.pitch
            strip = self.add("tap", self.x_left, y, self.x_body + rail, y + tap_h)
            self.add("li", strip.left, strip.bottom, strip.right, strip.top)
            self.add("met1", strip.left, strip.bottom, strip.right, strip.top)
            self.cut("licon", strip, rule("licon.7"), rule("licon.5c"))
            self.cut("mcon", strip, rule("m1.5"), rule("m1.4"))
            self.taps.append(strip)

        # S and D spines on met1 and met2, B spine on met1
        self.spine_s = self.add("met1", self.x_source, 0, self.x_source + self.spine, self.height)
        self.spine_d = self.add("met1", self.x_drain, 0, self.x_drain + self.spine, self.height)
        for spine in (self.spine_s, self.spine_d):
            self.add("met2", spine.left, spine.bottom, spine.right, spine.top)
            self.cut("via", spine, rule("via.5a"), rule("via.5a"))
            if self.met3:
                self._over(spine)
        self.spine_b = self.add("met1", self.x_body, 0, self.x_body + rail, self.height)

        straps = [self._row(row) for row in range(self.rows)]
        self.spine_g = self.add("met1", self.x_gate, straps[0].bottom, self.x_gate + rail, straps[-1].top)

        # implants, well and markers
        grow = rule("nsdm.enclosure")
        diff_implant, tap_implant = ("nsdm", "psdm") if self.facts.polarity == "n" else ("psdm", "nsdm")
        for strip in self.taps:
            self.add(tap_implant, strip.left - grow, strip.bottom - grow, strip.right + grow, strip.top + grow)
        for box in self.diffs:
            self.add(diff_implant, box.left - grow, box.bottom - grow, box.right + grow, box.top + grow)
            if self.facts.native:
                lvtn = rule("lvtn.4b")
                self.add("lvtn", box.left - lvtn, box.bottom - lvtn, box.right + lvtn, box.top + lvtn)

        front = kdb.DBox(self.taps[0].left, 0, self.taps[0].right, self.height)
        self.well = None
        marker = front.enlarged(rule("hvi.enclosure"), rule("hvi.enclosure"))
        if self.facts.polarity == "p":
            enclosure = well_enclosure(self.device)
            self.well = self.add("nwell", front.left - enclosure, front.bottom - enclosure,
                                 front.right + enclosure, front.top + enclosure)
            marker = self.well
        if self.facts.thick:
            self.add("hvi", marker.left, marker.bottom, marker.right, marker.top)

    def _over(self, box, left=None, right=None):
        """met3 over a met2 bus or spine, joined to it by via2 from left to right (all along if not given)."""
        self.add("met3", box.left, box.bottom, box.right, box.top)
        left = box.left if left is None else left
        right = box.right if right is None else right
        self.cut("via2", _box(left, box.bottom, right, box.top), VIA2_ENCLOSURE, VIA2_ENCLOSURE)

    def _row(self, row):
        """One row over tap strip number row; returns its G strap."""
        w, l, n, c, height = self.w, self.l, self.fingers, self.contact_columns, self.sd_height
        licon = rule("licon.1")
        contact = contact_width(c)
        end, sd = end_space(c, self.widened, self.device), sd_space(c, self.widened, self.device)
        gap = contact_gap(self.widened, c, self.device)
        bottom = self.taps[row].top + tap_gap(self.device, w, height, self.bus, self.met3)
        top = bottom + w
        widening = snap((height - w) / 2)
        sd_bottom, sd_top = bottom - widening, top + widening
        reach_below, reach_above = band_reach(w, height, self.bus, self.met3)
        band_bottom, band_top = bottom - reach_below, top + reach_above
        bus = bus_width(height, self.bus, self.met3)
        gate_bottom = top + gate_gap(self.device, w, height, self.bus, self.met3)
        cut_bottom = gate_bottom + rule("licon.8a")
        cut_top = cut_bottom + licon
        gate_top = cut_top + rule("licon.8a")
        size = f"w={w:g} l={l:g}"

        array = self.add("diff", self.x_array, bottom,
                         self.x_array + diff_width(n, l, c, self.widened, self.device), top)
        islands = [self.add("diff", x, bottom, x + dummy_width(l), top) for x in (self.x_left, self.x_right)]
        self.diffs.append(_box(islands[0].left, sd_bottom, islands[1].right, sd_top))
        gates = [array.left + end + k * (l + sd) for k in range(n)]

        # Widened source and drain regions stop poly.4 short of the gates, so every gate keeps its drawn w.
        if self.widened:
            edges = [array.left] + [x - rule("poly.4") for x in gates]
            edges += [x + l + rule("poly.4") for x in gates] + [array.right]
            edges.sort()
            for left, right in zip(edges[::2], edges[1::2]):
                self.add("diff", left, sd_bottom, right, sd_top)

        # source and drain stripes: every licon and mcon that fits, li, and met1 over the band
        contacts = [gates[0] - gap - contact] + [x + l + gap for x in gates]
        low, high = self._contact_span(sd_bottom, sd_top)
        metal = stripe_metal(self.device, l, c, self.widened)
        stripes = {"S": [], "D": []}
        for k, x in enumerate(contacts):
            self.cut("licon", _box(x, sd_bottom, x + contact, sd_top), 0, rule("licon.5c"), contact_space())
            self.add("li", x, low - rule("li.5"), x + contact, high + rule("li.5"))
            self.cut("mcon", _box(x, low, x + contact, high), 0, 0)
            left = x + half_down(contact - metal)
            stripe = self.add("met1", left, band_bottom, left + metal, band_top)
            stripes["S" if k % 2 == 0 else "D"].append(stripe)
            self.stripes.append((row, "S" if k % 2 == 0 else "D", stripe, low, high))

        # S bus along the bottom of the band out to the S spine, D bus along the top out to the D spine
        s_bus = self.add("met2", self.x_source, band_bottom, stripes["S"][-1].right, band_bottom + bus)
        d_bus = self.add("met2", stripes["D"][0].left, band_top - bus, self.width, band_top)
        self.buses += [(row, "S", s_bus), (row, "D", d_bus)]
        for net, bus_box in (("S", s_bus), ("D", d_bus)):
            for stripe in stripes[net]:
                self.cut("via", _box(stripe.left, bus_box.bottom, stripe.right, bus_box.top),
                         rule("via.4a"), rule("via.5a"))
        if self.met3:
            # The spines carry their own via2, so the buses' rows of via2 stop via2.2 clear of them.
            margin = snap(rule("via2.2") - 2 * VIA2_ENCLOSURE)
            self._over(s_bus, left=self.spine_s.right + margin)
            self._over(d_bus, right=self.spine_d.left - margin)

        # gates joined by a poly bus above the row, contacted along its length to the G strap
        for x in gates:
            self.add("poly", x, bottom - rule("poly.8"), x + l, gate_bottom)
        left, right = _pad(gates[0], gates[-1] + l)
        poly_bus = self.add("poly", left, gate_bottom, right, gate_top)
        self.cut("licon", poly_bus, rule("licon.8"), rule("licon.8a"))
        li_bus = self.add("li", poly_bus.left + rule("licon.8") - rule("li.5"), cut_bottom,
                          poly_bus.right - rule("licon.8") + rule("li.5"), cut_top)
        self.cut("mcon", li_bus, 0, 0)
        strap = self.add("met1", self.x_gate, cut_bottom - rule("m1.4"), li_bus.right + rule("m1.5"),
                         cut_top + rule("m1.4"))

        # dummies: gate, source and drain joined on li and taken down to the tap strip
        pads = []
        for island in islands:
            x = island.left + end_space()
            self.add("poly", x, bottom - rule("poly.8"), x + l, gate_bottom)
            left, right = _pad(x, x + l)
            pad = self.add("poly", left, gate_bottom, right, gate_top)
            self.cut("licon", pad, rule("licon.8"), rule("licon.8a"))
            pads.append(pad)
            outer = island.left + rule("licon.5a")
            inner = island.right - rule("licon.5a") - licon
            for column in (outer, inner):
                self.cut("licon", _box(column, bottom, column + licon, top), 0, rule("licon.5c"))
                self.add("li", column, self.taps[row].top, column + licon, cut_top)
            self.add("li", outer, cut_bottom, inner + licon, cut_top)

        grow = rule("npc.enclosure")
        self.add("npc", pads[0].left + rule("licon.8") - grow, cut_bottom - grow,
                 pads[1].right - rule("licon.8") + grow, cut_top + grow)

        first = row * n
        self.real += [f"XM{first + k + 1} D G S B {self.model} {size}" for k in range(n)]
        self.dummies += [f"XD{2 * row + k + 1} B B B B {self.model} {size}" for k in range(2)]
        return strap

    @staticmethod
    def _contact_span(bottom, top):
        """y span of a licon column centred on diffusion from bottom to top."""
        licon, space = rule("licon.1"), contact_space()
        count = cut_count(top - bottom, licon, space, rule("licon.5c"))
        height = count * licon + (count - 1) * space
        low = snap(bottom + half_down(top - bottom - height))
        return low, snap(low + height)


def plan(device, w, l, fingers=1, rows=1, straps=None):
    """Every shape of an array with the given straps, without drawing it."""
    contact_columns, sd_height = (1, None) if straps is None else (straps.contact_columns, straps.sd_height)
    device, w, l, fingers, rows, contact_columns, sd_height = check_size(
        device, w, l, fingers, rows, contact_columns, sd_height)
    bus, spine, met3 = (None, SPINE, False) if straps is None else (straps.bus, straps.spine, straps.met3)
    return _Plan(device, w, l, fingers, rows, contact_columns, sd_height, *check_straps(bus, spine, met3))


def _pad(left, right):
    """Poly under a gate contact: the gates' span, widened to hold one licon with licon.8."""
    need = max(0, snap(rule("licon.1") + 2 * rule("licon.8") - (right - left)))
    below = half_down(need)
    return snap(left - below), snap(right + need - below)


def describe(chosen):
    bus = "least" if chosen.bus is None else f"{chosen.bus:g} um"
    return (f"{chosen.contact_columns} column(s), sd_height {chosen.sd_height:g} um, bus {bus}, "
            f"spine {chosen.spine:g} um" + (", met3 over buses and spines" if chosen.met3 else ""))


def straps(device, w, l, fingers=1, rows=1, contact_columns=None, sd_height=None, given=None, met3=True):
    """Contacts and straps of an array, and a line on its predicted wiring loss.

    With neither contact_columns nor sd_height, all are chosen from the size. Contacts given by
    hand (one column or sd_height w for the one left out) are drawn with the least straps while
    the model puts them under the limit, and otherwise the straps are chosen around them. given, a letra.wiring.Straps, sets everything by
    hand and excludes the other two. met3 False keeps the chooser off met3.
    """
    from letra import wiring

    if not isinstance(met3, bool):
        raise DrawError(f"met3 {met3!r} is not true or false")
    if given is not None:
        if contact_columns is not None or sd_height is not None:
            raise DrawError("straps are given whole, so contact_columns and sd_height must not be given beside them")
        if not isinstance(given, wiring.Straps):
            raise DrawError(f"straps {given!r} are not a letra.wiring.Straps")
        check_straps(given.bus, given.spine, given.met3)
        check_size(device, w, l, fingers, rows, given.contact_columns, given.sd_height)
        loss, corner = wiring.worst(wiring.predict(device, w, l, fingers, rows, given))
        return given, _note(f"straps given by hand ({describe(given)})", loss, corner)

    columns = 1 if contact_columns is None else contact_columns
    device, w, l, fingers, rows, _, _ = check_size(device, w, l, fingers, rows, columns, sd_height)
    if contact_columns is None and sd_height is None:
        choice, _ = wiring.choose(device, w, l, fingers, rows, met3=met3)
        loss, corner = wiring.worst(choice.losses)
        return choice.straps, _note(f"chosen {describe(choice.straps)}", loss, corner, chosen=describe(choice.straps))

    least = wiring.Straps(columns, w if sd_height is None else sd_height)
    loss, corner = wiring.worst(wiring.predict(device, w, l, fingers, rows, least))
    if loss <= wiring.LIMIT:
        return least, _note(f"contacts given by hand ({describe(least)})", loss, corner)
    choice, _ = wiring.choose(device, w, l, fingers, rows, contact_columns=least.contact_columns,
                              sd_height=least.sd_height, met3=met3)
    loss, corner = wiring.worst(choice.losses)
    what = (f"contacts given by hand over {wiring.LIMIT:g} % with the least straps, straps chosen "
            f"({describe(choice.straps)})")
    return choice.straps, _note(what, loss, corner)


def _note(what, loss, corner, chosen=None):
    """The build's line on a choice, by how far its prediction is from the limit.

    chosen is the description of a choice that the chooser made whole, and None where anything
    was given by hand.
    """
    from letra import wiring

    prediction = f"predicted wiring loss {loss:.2f} % at {corner}"
    verdict = wiring.verdict(loss)
    if verdict == "met":
        return f"{what}: {prediction}"
    if verdict == "marginal":
        return (f"marginal: {what}: {prediction} is under {wiring.LIMIT:g} % by less than the model's "
                f"error, so extraction decides")
    if verdict == "doubtful":
        return (f"{'doubtful' if chosen else 'warning'}: {what}: {prediction} is over {wiring.LIMIT:g} % "
                f"but within the model's error, so extraction decides")
    if chosen is None:
        return f"warning: {what}: {prediction} is over {wiring.LIMIT:g} %"
    return f"unreachable: no choice meets {wiring.LIMIT:g} %, best {chosen} with a {prediction}"


def place(drawing, device, w, l, fingers=1, rows=1, x=0, y=0, contact_columns=1, sd_height=None, bus=None,
          spine=SPINE, met3=False):
    """Draw an array into drawing with the lower-left of everything drawn at (x, y)."""
    device, w, l, fingers, rows, contact_columns, sd_height = check_size(
        device, w, l, fingers, rows, contact_columns, sd_height)
    x, y = grid_length("x", x), grid_length("y", y)
    plan = _Plan(device, w, l, fingers, rows, contact_columns, sd_height, *check_straps(bus, spine, met3))

    grow = outer_grow(device)
    dx, dy = snap(x - plan.x_source), snap(y + grow)

    def moved(box):
        return None if box is None else box.moved(dx, dy)

    for layer, box in plan.shapes:
        box = moved(box)
        drawing.rect(layer, box.left, box.bottom, box.right, box.top)
    for layer, box, size, space, enclosure_x, enclosure_y in plan.cuts:
        box = moved(box)
        cut_row(drawing, layer, box.left, box.right, box.bottom, box.top, size, space, enclosure_x, enclosure_y)

    bbox = kdb.DBox()
    for _, box in plan.shapes:
        bbox += moved(box)
    ports = {"D": moved(plan.spine_d), "G": moved(plan.spine_g), "S": moved(plan.spine_s), "B": moved(plan.spine_b)}
    return Array(device, w, l, fingers, rows, contact_columns, sd_height, bbox, moved(plan.well), ports,
                 plan.real + plan.dummies)


def draw(name, device, w, l, fingers=1, rows=1, contact_columns=None, sd_height=None, met3=True, kit="sky130A",
         straps_given=None):
    """One array on its own, ports D G S B labelled on met1.

    Contacts and straps are chosen from the size unless contact_columns or sd_height, or the whole
    straps_given (a letra.wiring.Straps, for studies), are given by hand. met3 False keeps met3 out.
    """
    check_kit(kit)
    if not isinstance(name, str) or not name:
        raise DrawError(f"cell name {name!r} is not a name")
    chosen, note = straps(device, w, l, fingers, rows, contact_columns, sd_height, straps_given, met3)
    device, w, l, fingers, rows, contact_columns, sd_height = check_size(
        device, w, l, fingers, rows, chosen.contact_columns, chosen.sd_height)

    drawing = Drawing(name)
    array = place(drawing, device, w, l, fingers=fingers, rows=rows, contact_columns=contact_columns,
                  sd_height=sd_height, bus=chosen.bus, spine=chosen.spine, met3=chosen.met3)
    for port in PORTS:
        center = array.ports[port].center()
        drawing.label("met1", port, center.x, center.y)

    lines = [
        f"* {name}: {device} finger array, {fingers} finger(s) in {rows} row(s) of w {w:g} um, l {l:g} um,",
        f"* {contact_columns} licon column(s) on every source and drain of height {sd_height:g} um,",
        "* and one dummy at each end of every row with every terminal on B.",
        f"* Contacts: {note}.",
        "* Generated by letra.cells.mos_array.",
        f".subckt {name} {' '.join(PORTS)}",
        *array.devices,
        ".ends",
        "",
    ]
    return Built(drawing, "\n".join(lines), PORTS, notes=[note])
