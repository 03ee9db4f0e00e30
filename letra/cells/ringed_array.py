"""One MOS finger array inside the tap ring of its body type."""

import klayout.db as kdb

from letra.cells import guard_ring, mos_array
from letra.layout import Built, Drawing, DrawError, half_down
from letra.rules import DBU, check_kit, rule

PORTS = mos_array.PORTS

# m1.3ab applies to met1 wider than this (um)
WIDE_METAL = 3.0


def device_facts(device):
    name = device.removeprefix(mos_array.PREFIX) if isinstance(device, str) else device
    if name not in mos_array.DEVICES:
        raise DrawError(f"unknown device type {device!r}, expected one of {', '.join(mos_array.DEVICES)}")
    return mos_array.DEVICES[name]


def body_tap(facts):
    return "ntap" if facts.polarity == "p" else "ptap"


def _region(box):
    return kdb.Region(box.to_itype(DBU))


def _dbu(length):
    return round(length / DBU)


def _wide(metal):
    """The parts of a met1 region wider than WIDE_METAL, found by shrinking and growing back."""
    half = _dbu(WIDE_METAL / 2)
    return metal.sized(-half).sized(half)


def _bridges(port, inner, ring_width):
    """Straight met1 strips from the B landing into each side of the ring, nearest side first."""
    reach = half_down(ring_width)
    candidates = [
        (port.left - inner.left, kdb.DBox(inner.left - reach, port.bottom, port.right, port.top)),
        (inner.right - port.right, kdb.DBox(port.left, port.bottom, inner.right + reach, port.top)),
        (port.bottom - inner.bottom, kdb.DBox(port.left, inner.bottom - reach, port.right, port.top)),
        (inner.top - port.top, kdb.DBox(port.left, port.bottom, port.right, inner.top + reach)),
    ]
    return [bridge for _, bridge in sorted(candidates, key=lambda candidate: candidate[0])]


def _clear(bridge, port, others, wide_others):
    """True when the new part of a bridge keeps m1.2 to every other net and m1.3ab to wide metal."""
    narrow, wide = _dbu(rule("m1.2")), _dbu(rule("m1.3ab"))
    if min(bridge.width(), bridge.height()) > WIDE_METAL:
        # a bridge off a tall landing is wide metal itself
        narrow = wide
    added = _region(bridge) - _region(port)
    if not others.interacting(added.sized(narrow - 1)).is_empty():
        return False
    return wide_others.interacting(added.sized(wide - 1)).is_empty()


def join_body(drawing, port, placed_ring):
    """Join B to the ring on met1 along the nearest side whose straight path is clear of other nets."""
    if not isinstance(port, kdb.DBox) or port.empty():
        raise DrawError(f"B landing {port!r} in {drawing.name} is not a box")
    metal = drawing.region("met1").merged()
    ring_metal = kdb.Region()
    for side in placed_ring.met1:
        ring_metal.insert(side.to_itype(DBU))
    body = metal.interacting(_region(port)) + metal.interacting(ring_metal)
    others = metal - body
    wide_others = _wide(metal) & others

    for bridge in _bridges(port, placed_ring.inner, placed_ring.width):
        if _clear(bridge, port, others, wide_others):
            drawing.rect("met1", bridge.left, bridge.bottom, bridge.right, bridge.top)
            return bridge
    raise DrawError(f"no straight met1 path from B to the ring in {drawing.name} keeps m1.2 "
                    f"(m1.3ab to wide metal) to the other nets")


def draw(name, device, w, l, fingers=1, rows=1, contact_columns=None, sd_height=None, met3=True, kit="sky130A",
         straps_given=None):
    check_kit(kit)
    if not isinstance(name, str) or not name:
        raise DrawError(f"cell name {name!r} is not a name")
    facts = device_facts(device)
    tap = body_tap(facts)

    chosen, note = mos_array.straps(device, w, l, fingers, rows, contact_columns, sd_height, straps_given, met3)

    drawing = Drawing(name)
    placed = mos_array.place(drawing, device, w, l, fingers=fingers, rows=rows, contact_columns=chosen.contact_columns,
                             sd_height=chosen.sd_height, bus=chosen.bus, spine=chosen.spine,
                             met3=chosen.met3)
    missing = [port for port in PORTS if port not in placed.ports]
    if missing:
        raise DrawError(f"the array in {name} has no port {', '.join(missing)}")
    placed_ring = guard_ring.around(drawing, placed, tap, thick=facts.thick)

    # LVS ties the ring to the array's taps through the well or substrate even with no metal
    # between them, so a missing join shows only in letra.layout_check and our own net tests.
    join_body(drawing, placed.ports["B"], placed_ring)

    for port in ("D", "G", "S"):
        center = placed.ports[port].center()
        drawing.label("met1", port, center.x, center.y)
    bottom = placed_ring.met1[0]
    drawing.label("met1", "B", bottom.center().x, bottom.center().y)

    # the ring is a wire on B, so the devices are the array's own
    model = mos_array.PREFIX + placed.device
    lines = [
        f"* {name}: {model} finger array in its {tap} guard ring on B, {fingers} finger(s) in {rows} row(s)",
        f"* of w {placed.w:g} um, l {placed.l:g} um, {placed.contact_columns} licon column(s) on every source and drain",
        f"* of height {placed.sd_height:g} um, and one dummy at each end of every row with every terminal on B.",
        f"* Contacts: {note}.",
        "* Generated by letra.cells.ringed_array.",
        f".subckt {name} {' '.join(PORTS)}",
        *placed.devices,
        ".ends",
        "",
    ]
    return Built(drawing, "\n".join(lines), PORTS, notes=[note])
