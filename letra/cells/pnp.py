"""Vertical pnp_05v5 (p+ emitter, nwell base with an ntap ring, ptap collector ring), alone or in a 1 to 8 group."""

import math

import klayout.db as kdb

from letra.cells import guard_ring
from letra.layout import Built, Drawing, DrawError, cut_row
from letra.rules import check_kit, rule, snap

PORTS = ("C", "B", "E")
GROUP_PORTS = ("C", "B", "E1", "E8")
GROUPS = ("3x3",)
PREFIX = "sky130_fd_pr__pnp_05v5_"

# Emitter sides (um) that the kit models, each as its own subcircuit. Magic names the device from
# the emitter area, so the square must be exact.
EMITTERS = {
    0.68: "W0p68L0p68",
    3.4: "W3p40L3p40",
}


def modelled():
    return ", ".join(f"{side:g}" for side in EMITTERS)


def device_name(emitter):
    return PREFIX + EMITTERS[check_emitter(emitter)]


def check_emitter(emitter):
    if emitter is None:
        raise DrawError(f"emitter is missing: give the emitter side in um, one of {modelled()}")
    if isinstance(emitter, bool) or not isinstance(emitter, (int, float)) or not math.isfinite(emitter):
        raise DrawError(f"emitter {emitter!r} is not a length in um (modelled sides: {modelled()})")
    for side in EMITTERS:
        if abs(emitter - side) < 1e-9:
            return side
    raise DrawError(f"emitter {emitter:g} um is not a size that the kit models as pnp_05v5; "
                    f"modelled sides: {modelled()} um")


def check_group(group):
    if group is None or group in GROUPS:
        return group
    raise DrawError(f"group {group!r} is not drawn: leave it out for one device, or give one of "
                    f"{', '.join(repr(known) for known in GROUPS)}")


class Placed:
    """What place() drew: the emitter's diffusion and met1, and the two rings."""

    def __init__(self, emitter, emitter_met1, base, collector, well):
        self.emitter = emitter
        self.emitter_met1 = emitter_met1
        self.base = base
        self.collector = collector
        self.well = well


def _inside(drawing, layer, box):
    """Box round the shapes of a layer that lie within box."""
    found = drawing.region(layer) & kdb.Region(box.to_itype(drawing.layout.dbu))
    return found.bbox().to_dtype(drawing.layout.dbu)


def _device(drawing, emitter, x, y):
    """Emitter and base ring of one device centred on (x, y); returns the emitter, its met1 and the base ring."""
    side = check_emitter(emitter)
    half = side / 2
    diff = drawing.rect("diff", x - half, y - half, x + half, y + half)

    # emitter contacts: li and met1 sit on the cut arrays, so they stay clear of the base ring
    cut_row(drawing, "licon", diff.left, diff.right, diff.bottom, diff.top,
            rule("licon.1"), rule("licon.2"), rule("licon.5c"))
    li = _inside(drawing, "licon", diff).enlarged(rule("li.5"), rule("li.5"))
    drawing.rect("li", li.left, li.bottom, li.right, li.top)
    cut_row(drawing, "mcon", li.left, li.right, li.bottom, li.top,
            rule("ct.1"), rule("ct.2"), rule("m1.5"))
    met1 = _inside(drawing, "mcon", li).enlarged(rule("m1.5"), rule("m1.5"))
    drawing.rect("met1", met1.left, met1.bottom, met1.right, met1.top)

    # base: ntap ring at the diffusion spacing, its nwell filled over the emitter
    base = guard_ring.ring(drawing, "ntap", diff.left, diff.bottom, diff.right, diff.top,
                           clearance=rule("difftap.3"))

    # The emitter's psdm is grown out to the ring's nsdm, so that no sliver of unimplanted gap is left.
    implant = base.inner.enlarged(-rule("nsdm.enclosure"), -rule("nsdm.enclosure"))
    drawing.rect("psdm", implant.left, implant.bottom, implant.right, implant.top)
    return diff, met1, base


def _well(base):
    return base.tap_outer.enlarged(rule("difftap.10"), rule("difftap.10"))


def _collector(drawing, well):
    """ptap collector ring on the substrate at the p+ tap to nwell spacing, and the PNPID marker over it all."""
    collector = guard_ring.ring(drawing, "ptap", well.left, well.bottom, well.right, well.top,
                                clearance=rule("difftap.11"))

    # Magic reads the nwell under PNPID as its pnp base layer. The marker covers both rings.
    marker = collector.tap_outer
    drawing.rect("pnp", marker.left, marker.bottom, marker.right, marker.top)
    return collector


def place(drawing, emitter, x=0.0, y=0.0):
    """Draw one device with its emitter centred on (x, y)."""
    diff, met1, base = _device(drawing, emitter, x, y)
    well = _well(base)
    collector = _collector(drawing, well)
    return Placed(diff, met1, base, collector, well)


class Group:
    """What place_group() drew: the nine devices by (column, row), the collector ring, and the E1 and E8 met2."""

    def __init__(self, devices, collector, pitch, unit_wire, group_wire):
        self.devices = devices
        self.collector = collector
        self.pitch = pitch
        self.unit_wire = unit_wire
        self.group_wire = group_wire


# met2 width of the E1 and E8 wiring
WIRE = 0.4


def _via_pad(drawing, met1):
    """Vias over an emitter's met1, and the met2 pad over them."""
    cut_row(drawing, "via", met1.left, met1.right, met1.bottom, met1.top,
            rule("via.1a"), rule("via.2"), rule("via.5a"))
    pad = _inside(drawing, "via", met1).enlarged(rule("m2.5"), rule("m2.5"))
    return drawing.rect("met2", pad.left, pad.bottom, pad.right, pad.top)


def _wire(drawing, x1, y1, x2, y2):
    half = WIRE / 2
    return drawing.rect("met2", min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def place_group(drawing, emitter):
    """A 3 by 3 group centred on the origin: the unit in the middle, the eight around it joined on met2."""
    # Each device keeps its own nwell, because Magic makes one pnp of each nwell under PNPID.
    # Neighbours therefore sit one nwell spacing apart.
    probe = Drawing("probe")
    pitch = snap(_well(_device(probe, emitter, 0, 0)[2]).width() + rule("nwell.2a"))
    devices = {}
    for row in (-1, 0, 1):
        for column in (-1, 0, 1):
            devices[column, row] = _device(drawing, emitter, column * pitch, row * pitch)

    # bases joined on met1 across each gap between neighbouring ntap rings
    for (column, row), (_, _, base) in devices.items():
        if column < 1:
            right, left = base.met1[3], devices[column + 1, row][2].met1[2]
            drawing.rect("met1", right.right, right.center().y - base.width / 2,
                         left.left, right.center().y + base.width / 2)
        if row < 1:
            top, bottom = base.met1[1], devices[column, row + 1][2].met1[0]
            drawing.rect("met1", top.center().x - base.width / 2, top.top,
                         top.center().x + base.width / 2, bottom.bottom)

    wells = kdb.DBox()
    for _, _, base in devices.values():
        wells += _well(base)
    collector = _collector(drawing, wells)

    # E8: a met2 loop through the eight outer emitters, left open at the top right for E1
    for _, met1, _ in devices.values():
        _via_pad(drawing, met1)
    group_wire = [
        _wire(drawing, -pitch, -pitch, pitch, -pitch),
        _wire(drawing, -pitch, -pitch, -pitch, pitch),
        _wire(drawing, pitch, -pitch, pitch, pitch),
        _wire(drawing, -pitch, pitch, 0, pitch),
    ]

    # E1 leaves the middle between the top row's middle and right devices, over the nwell gap
    middle = pitch / 2
    unit_wire = [
        _wire(drawing, 0, 0, middle, 0),
        drawing.rect("met2", middle - WIRE / 2, 0, middle + WIRE / 2, collector.tap_outer.top),
    ]
    return Group(devices, collector, pitch, unit_wire, group_wire)


def _draw_group(name, emitter, device):
    drawing = Drawing(name)
    group = place_group(drawing, emitter)
    top = group.unit_wire[1]
    drawing.label("met2", "E1", top.center().x, top.top - WIRE / 2)
    bottom = group.group_wire[0]
    drawing.label("met2", "E8", bottom.center().x, bottom.center().y)
    base = group.devices[0, 0][2].met1[0].center()
    drawing.label("met1", "B", base.x, base.y)
    collector = group.collector.met1[0].center()
    drawing.label("met1", "C", collector.x, collector.y)

    lines = [
        f"* {name}: 3 by 3 group of vertical {device}, emitter {check_emitter(emitter):g} um square,",
        "* the middle device on E1 and the eight around it on E8, bases joined, one ptap collector ring.",
        "* Generated by letra.cells.pnp.",
        f".subckt {name} {' '.join(GROUP_PORTS)}",
    ]
    number = 0
    for row in (-1, 0, 1):
        for column in (-1, 0, 1):
            number += 1
            emitter_net = "E1" if (column, row) == (0, 0) else "E8"
            lines.append(f"XQ{number} C B {emitter_net} {device}")
    lines += [".ends", ""]
    return Built(drawing, "\n".join(lines), GROUP_PORTS)


def draw(name, emitter=None, group=None, kit="sky130A"):
    """One pnp_05v5 of a modelled emitter side (um), ports C, B and E labelled on met1, or with
    group = "3x3" a 1 to 8 group of them, ports C, B, E1 and E8."""
    check_kit(kit)
    if not isinstance(name, str) or not name:
        raise DrawError(f"cell name {name!r} is not a name")
    device = device_name(emitter)
    if check_group(group) is not None:
        return _draw_group(name, emitter, device)

    drawing = Drawing(name)
    placed = place(drawing, emitter)
    center = placed.emitter_met1.center()
    drawing.label("met1", "E", center.x, center.y)
    for port, ring in (("B", placed.base), ("C", placed.collector)):
        bottom = ring.met1[0].center()
        drawing.label("met1", port, bottom.x, bottom.y)

    lines = [
        f"* {name}: vertical {device}, emitter {check_emitter(emitter):g} um square in an nwell base",
        "* with an ntap ring, inside a ptap collector ring on the substrate.",
        "* Generated by letra.cells.pnp.",
        f".subckt {name} {' '.join(PORTS)}",
        f"XQ1 C B E {device}",
        ".ends",
        "",
    ]
    return Built(drawing, "\n".join(lines), PORTS)
