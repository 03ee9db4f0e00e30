import klayout.db as kdb
import pytest

from letra import build, rules
from letra.cells import guard_ring, mos_array, ringed_array
from letra.layout import Drawing, DrawError
from letra.rules import rule

UM = 1000


def region(box):
    return kdb.Region(kdb.DBox(box).to_itype(rules.DBU))


def loop_around(drawing, layer, box):
    """None when the layer is one polygon with one hole that holds the box, else what is wrong."""
    merged = drawing.region(layer).merged()
    if merged.count() != 1:
        return f"{layer} is {merged.count()} polygons"
    polygon = next(iter(merged.each()))
    if polygon.holes() != 1:
        return f"{layer} has {polygon.holes()} holes"
    hole = kdb.Region(kdb.Polygon(list(polygon.each_point_hole(0))))
    if not (region(box) - hole).is_empty():
        return f"{layer} hole does not hold the box"
    return None


def label_spots(drawing, name):
    labels = drawing.layout.layer(*rules.layer("met1_label"))
    spots = []
    for shape in drawing.top.shapes(labels).each():
        if shape.is_text() and shape.text.string == name:
            spots.append(kdb.Box(shape.text.trans.disp, shape.text.trans.disp).enlarged(1, 1))
    return spots


def net_of(drawing, box):
    metal = drawing.region("met1").merged()
    return metal.interacting(region(box))


def margin(tap, thick):
    """Ring clearance, width and outer layers beyond the tap, from the rules."""
    clearance = rule("nsdm.1") + rule("nsdm.enclosure")
    well = 0
    if tap == "ntap":
        well = rule("difftap.19") if thick else rule("difftap.10")
    outer = max(rule("nsdm.enclosure"), well, rule("hvi.enclosure") if thick else 0)
    return clearance + guard_ring.default_width() + outer


def array_box(device, w, l, fingers, rows):
    return mos_array.place(Drawing("reference"), device, w, l, fingers=fingers, rows=rows).bbox


# sizes beyond the signed-off cell

SIZES = [
    ("pfet_01v8", 1.0, 0.15, 3, 1),
    ("nfet_01v8", 0.42, 0.15, 1, 1),
    ("nfet_01v8", 2.0, 0.5, 4, 2),
    ("pfet_01v8", 0.55, 0.35, 5, 2),
    ("pfet_g5v0d10v5", 2.0, 0.5, 2, 1),
    ("nfet_g5v0d10v5", 1.0, 0.5, 3, 2),
    ("nfet_05v0_nvt", 1.0, 0.9, 2, 2),
]


@pytest.mark.parametrize("device, w, l, fingers, rows", SIZES)
def test_ringed_array(device, w, l, fingers, rows):
    built = ringed_array.draw("letra_ringed_test", device, w, l, fingers=fingers, rows=rows)
    drawing = built.drawing
    tap = "ntap" if device.startswith("pfet") else "ptap"
    thick = device != "nfet_01v8" and device != "pfet_01v8"
    inner = array_box(device, w, l, fingers, rows)

    grow = margin(tap, thick)
    assert drawing.bbox() == inner.enlarged(grow, grow)

    ring_inner = inner.enlarged(rule("nsdm.1") + rule("nsdm.enclosure"), rule("nsdm.1") + rule("nsdm.enclosure"))
    assert loop_around(drawing, "tap", ring_inner) is None
    ring_tap = drawing.region("tap") & (region(drawing.bbox()) - region(ring_inner))
    implant = drawing.region(guard_ring.implant(tap))
    assert (ring_tap - implant).is_empty()
    for layer in ("li", "met1"):
        assert drawing.region(layer).merged().interacting(region(ring_inner)).count() >= 1
    if tap == "ntap":
        assert drawing.region("nwell").merged().count() == 1
    if thick:
        assert drawing.region("hvi").merged().count() == 1

    assert built.ports == ["D", "G", "S", "B"]
    for port in built.ports:
        spots = label_spots(drawing, port)
        assert len(spots) == 1, port
        assert not (drawing.region("met1") & kdb.Region(spots[0])).is_empty(), port

    assert built.spice == mos_array.draw("letra_ringed_test", device, w, l, fingers=fingers, rows=rows).spice


@pytest.mark.parametrize("device, w, l, fingers, rows", SIZES[:3] + SIZES[4:5])
def test_body_joins_the_ring_and_nothing_else(device, w, l, fingers, rows):
    built = ringed_array.draw("letra_ringed_test", device, w, l, fingers=fingers, rows=rows)
    reference = Drawing("reference")
    placed = mos_array.place(reference, device, w, l, fingers=fingers, rows=rows)
    tap = "ntap" if device.startswith("pfet") else "ptap"
    placed_ring = guard_ring.around(reference, placed, tap, thick=device.endswith("g5v0d10v5"))

    body = net_of(built.drawing, placed.ports["B"])
    for side in placed_ring.met1:
        assert not (body & region(side)).is_empty()
    for port in ("D", "G", "S"):
        assert (net_of(built.drawing, placed.ports[port]) & body).is_empty(), port


# joining B to the ring

class StandRing:
    def __init__(self, drawing):
        placed = guard_ring.ring(drawing, "ptap", 0, 0, 6, 6, clearance=0.5)
        self.__dict__.update(placed.__dict__)


def test_join_takes_the_nearest_side():
    drawing = Drawing("join")
    placed_ring = StandRing(drawing)
    port = drawing.rect("met1", 1.0, 0.2, 5.0, 0.6)
    bridge = ringed_array.join_body(drawing, port, placed_ring)
    assert bridge.bottom < placed_ring.inner.bottom
    assert bridge.left == port.left and bridge.right == port.right


def test_join_takes_the_nearest_side_either_way_round():
    drawing = Drawing("join")
    placed_ring = StandRing(drawing)
    port = drawing.rect("met1", 1.0, 5.4, 5.0, 5.8)
    bridge = ringed_array.join_body(drawing, port, placed_ring)
    assert bridge.top > placed_ring.inner.top


def test_join_goes_round_another_net():
    drawing = Drawing("join")
    placed_ring = StandRing(drawing)
    port = drawing.rect("met1", 0.3, 1.0, 0.7, 5.0)
    drawing.rect("met1", -0.2, 2.5, 0.15, 3.0)
    bridge = ringed_array.join_body(drawing, port, placed_ring)
    assert bridge.left >= port.left - 1e-9
    assert bridge.bottom < placed_ring.inner.bottom or bridge.top > placed_ring.inner.top


def test_join_refuses_when_every_side_is_blocked():
    drawing = Drawing("join")
    placed_ring = StandRing(drawing)
    port = drawing.rect("met1", 2.5, 2.5, 3.5, 3.5)
    drawing.rect("met1", 1.0, 1.0, 5.0, 1.5)
    drawing.rect("met1", 1.0, 4.5, 5.0, 5.0)
    drawing.rect("met1", 1.0, 1.7, 1.5, 4.3)
    drawing.rect("met1", 4.5, 1.7, 5.0, 4.3)
    before = drawing.region("met1").count()
    with pytest.raises(DrawError, match=r"m1\.2"):
        ringed_array.join_body(drawing, port, placed_ring)
    assert drawing.region("met1").count() == before


# bad input

def test_unknown_kit():
    with pytest.raises(ValueError, match="nokit"):
        ringed_array.draw("letra_ringed_test", "pfet_01v8", 1, 0.15, kit="nokit")


def test_unknown_device():
    with pytest.raises(DrawError, match="unknown device type 'pfet_nokit'"):
        ringed_array.draw("letra_ringed_test", "pfet_nokit", 1, 0.15)


@pytest.mark.parametrize("w, l", [(0.1, 0.15), (1.0, 0.1)])
def test_size_under_the_rules(w, l):
    with pytest.raises(DrawError):
        ringed_array.draw("letra_ringed_test", "nfet_01v8", w, l)


@pytest.mark.parametrize("keyword, value", [("fingers", 0), ("fingers", 1.5), ("rows", None), ("w", None)])
def test_garbled_sizes(keyword, value):
    arguments = dict(device="nfet_01v8", w=1.0, l=0.15, fingers=2, rows=1)
    arguments[keyword] = value
    with pytest.raises(DrawError):
        ringed_array.draw("letra_ringed_test", **arguments)


def test_library_cell_builds():
    entries = [entry for entry in build.read_library() if entry["generator"] == "ringed_array"]
    assert len(entries) == 1
    built = build.draw(entries[0])
    assert built.ports == ["D", "G", "S", "B"]
    assert all(label_spots(built.drawing, port) for port in built.ports)
