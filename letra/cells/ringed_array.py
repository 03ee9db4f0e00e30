"""One MOS finger array inside the tap ring of its body type."""

import klayout.db as kdb

from letra.cells import guard_ring, mos_array
from letra.layout import Built, Drawing, DrawError
from letra.rules import check_kit, rule

PORTS = ("D", "G", "S", "B")


def device_facts(device):
    name = device.removeprefix(mos_array.PREFIX) if isinstance(device, str) else device
    if name not in mos_array.DEVICES:
        raise DrawError(f"unknown device type {device!r}, expected one of {', '.join(mos_array.DEVICES)}")
    return mos_array.DEVICES[name]


def body_tap(facts):
    return "ntap" if facts.polarity == "p" else "ptap"


def _region(box):
    return kdb.Region(kdb.DBox(box).to_itype(0.001))


def _bridges(port, inner, ring_width):
    """met1 strips from the B landing to each side of the ring, nearest side first."""
    reach = ring_width / 2
    candidates = [
        (port.left - inner.left, kdb.DBox(inner.left - reach, port.bottom, port.right, port.top)),
        (inner.right - port.right, kdb.DBox(port.left, port.bottom, inner.right + reach, port.top)),
        (port.bottom - inner.bottom, kdb.DBox(port.left, inner.bottom - reach, port.right, port.top)),
        (inner.top - port.top, kdb.DBox(port.left, port.bottom, port.right, inner.top + reach)),
    ]
    return [bridge for _, bridge in sorted(candidates, key=lambda candidate: candidate[0])]


def join_body(drawing, port, placed_ring):
    """Join the array's B to the ring on met1 along the first side whose path is clear of other nets."""
    metal = drawing.region("met1").merged()
    ring_metal = kdb.Region()
    for side in placed_ring.met1:
        ring_metal += _region(side)
    body = metal.interacting(_region(port)) + metal.interacting(ring_metal)
    others = metal - body
    space = round(rule("m1.2") / 0.001)
    for bridge in _bridges(port, placed_ring.inner, placed_ring.width):
        halo = _region(bridge).sized(space - 1)
        if others.interacting(halo).is_empty():
            drawing.rect("met1", bridge.left, bridge.bottom, bridge.right, bridge.top)
            return bridge
    raise DrawError(f"no met1 path from B to the ring in {drawing.name} keeps m1.2 to the other nets")


def draw(name, device, w, l, fingers=1, rows=1, kit="sky130A"):
    check_kit(kit)
    facts = device_facts(device)
    tap = body_tap(facts)

    drawing = Drawing(name)
    placed = mos_array.place(drawing, device, w, l, fingers=fingers, rows=rows)
    missing = [port for port in PORTS if port not in placed.ports]
    if missing:
        raise DrawError(f"the array in {name} has no port {', '.join(missing)}")
    placed_ring = guard_ring.around(drawing, placed, tap, thick=facts.thick)
    join_body(drawing, placed.ports["B"], placed_ring)

    for port in ("D", "G", "S"):
        center = placed.ports[port].center()
        drawing.label("met1", port, center.x, center.y)
    bottom = placed_ring.met1[0]
    drawing.label("met1", "B", bottom.center().x, bottom.center().y)

    # the ring is a wire on B, so the schematic is the array's own
    spice = mos_array.draw(name, device, w, l, fingers=fingers, rows=rows, kit=kit).spice
    return Built(drawing, spice, PORTS)
