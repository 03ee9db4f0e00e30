import re

import klayout.db as kdb
import pytest

from letra import build, rules, wiring
from letra.cells import guard_ring, mos_array, ringed_array
from letra.layout import Drawing, DrawError
from letra.rules import GRID, rule

import geometry


def region(box):
    return kdb.Region(box.to_itype(rules.DBU))


def loop_around(layer_shapes, box):
    return geometry.loop_around(layer_shapes, region(box))


def label_spots(drawing, name):
    labels = drawing.layout.layer(*rules.layer("met1_label"))
    spots = []
    for shape in drawing.top.shapes(labels).each():
        if shape.is_text() and shape.text.string == name:
            spots.append(kdb.Box(shape.text.trans.disp, shape.text.trans.disp).enlarged(1, 1))
    return spots


def met1_net(drawing, box):
    return drawing.region("met1").merged().interacting(region(box))


def clearance():
    return rule("nsdm.1") + rule("nsdm.enclosure")


def margin(tap, thick):
    """Ring clearance, width and outer layers beyond the tap, from the rules."""
    well = 0
    if tap == "ntap":
        well = rule("difftap.19") if thick else rule("difftap.10")
    outer = max(rule("nsdm.enclosure"), well, rule("hvi.enclosure") if thick else 0)
    return clearance() + guard_ring.default_width() + outer


def placed_alone(device, w, l, fingers, rows, **options):
    return mos_array.place(Drawing("reference"), device, w, l, fingers=fingers, rows=rows, **options)


class Nets:
    """Nets of a drawing through diffusion, tap, poly, li, met1 and met2 and their cuts, wells left out."""

    CONDUCTORS = ("sd", "tap", "poly", "li", "met1", "met2")
    CUTS = (("licon", ("sd", "tap", "poly", "li")), ("mcon", ("li", "met1")), ("via", ("met1", "met2")))

    def __init__(self, drawing):
        flat = kdb.Layout()
        flat.dbu = rules.DBU
        top = flat.create_cell("flat")
        shapes = {name: drawing.region(name) for name in ("tap", "poly", "li", "met1", "met2", "licon", "mcon", "via")}
        shapes["sd"] = drawing.region("diff") - drawing.region("poly")
        indices = {}
        for number, name in enumerate(shapes):
            indices[name] = flat.layer(1000 + number, 0)
            top.shapes(indices[name]).insert(shapes[name])
        self.netlist = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(flat, top, []))
        self.layers = {name: self.netlist.make_layer(index, name) for name, index in indices.items()}
        for name in self.CONDUCTORS:
            self.netlist.connect(self.layers[name])
        for cut, joined in self.CUTS:
            self.netlist.connect(self.layers[cut])
            for name in joined:
                self.netlist.connect(self.layers[cut], self.layers[name])
        self.netlist.extract_netlist()

    def at(self, layer, x, y):
        net = self.netlist.probe_net(self.layers[layer], kdb.DPoint(x, y))
        assert net is not None, f"nothing on {layer} at ({x}, {y})"
        return net.cluster_id


def array_taps(drawing, bbox):
    """Tap polygons inside the array's box, each as a point on it."""
    points = []
    for polygon in (drawing.region("tap") & region(bbox)).merged().each():
        center = polygon.bbox().center()
        points.append((center.x * rules.DBU, center.y * rules.DBU))
    return points


# array sizes, the library cell among them

SIZES = [
    ("pfet_01v8", 1.0, 0.15, 3, 1),
    ("nfet_01v8", 0.42, 0.15, 1, 1),
    ("nfet_01v8", 2.0, 0.5, 4, 2),
    ("pfet_01v8", 0.55, 0.35, 5, 2),
    ("pfet_g5v0d10v5", 2.0, 0.5, 2, 1),
    ("pfet_g5v0d10v5", 2.0, 0.5, 4, 2),
    ("nfet_g5v0d10v5", 1.0, 0.5, 3, 2),
    ("nfet_05v0_nvt", 1.0, 0.9, 2, 2),
]


@pytest.mark.parametrize("device, w, l, fingers, rows", SIZES)
def test_ringed_array(device, w, l, fingers, rows):
    built = ringed_array.draw("letra_ringed_test", device, w, l, fingers=fingers, rows=rows,
                                straps_given=wiring.Straps(1, w))
    drawing = built.drawing
    tap = "ntap" if device.startswith("pfet") else "ptap"
    thick = device not in ("nfet_01v8", "pfet_01v8")
    inner = placed_alone(device, w, l, fingers, rows).bbox
    assert drawing.bbox() == inner.enlarged(margin(tap, thick), margin(tap, thick))

    # the ring's own tap and li, outside the array, close round the clearance
    opening = inner.enlarged(clearance(), clearance())
    for layer in ("tap", "li"):
        own = drawing.region(layer) - region(inner)
        assert loop_around(own, opening) is None, layer
        assert (own & region(opening)).is_empty(), layer

    # met1 closes too, with the join reaching in to the array
    own = drawing.region("met1") - region(inner)
    assert loop_around(own, inner) is None
    assert (own & region(opening)).merged().count() == 1

    ring_tap = drawing.region("tap") - region(inner)
    assert (ring_tap - drawing.region(guard_ring.implant(tap))).is_empty()
    if tap == "ntap":
        assert drawing.region("nwell").merged().count() == 1
        assert (region(opening) - drawing.region("nwell")).is_empty()
    if thick:
        assert drawing.region("hvi").merged().count() == 1

    assert built.ports == ["D", "G", "S", "B"]
    for port in built.ports:
        spots = label_spots(drawing, port)
        assert len(spots) == 1, port
        assert not (drawing.region("met1") & kdb.Region(spots[0])).is_empty(), port

    array = mos_array.draw("letra_ringed_test", device, w, l, fingers=fingers, rows=rows).spice
    devices = [line for line in array.splitlines() if line.startswith("X")]
    assert [line for line in built.spice.splitlines() if line.startswith("X")] == devices
    assert ".subckt letra_ringed_test D G S B\n" in built.spice
    assert "Generated by letra.cells.ringed_array" in built.spice


@pytest.mark.parametrize("device, w, l, fingers, rows", SIZES)
def test_body_is_one_net_with_the_ring(device, w, l, fingers, rows):
    built = ringed_array.draw("letra_ringed_test", device, w, l, fingers=fingers, rows=rows,
                                straps_given=wiring.Straps(1, w))
    drawing = built.drawing
    placed = placed_alone(device, w, l, fingers, rows)
    nets = Nets(drawing)

    ring = drawing.region("tap") - region(placed.bbox)
    corner = ring.bbox()
    body = nets.at("tap", corner.left * rules.DBU + 0.01, corner.bottom * rules.DBU + 0.01)
    taps = array_taps(drawing, placed.bbox)
    assert len(taps) == rows + 1
    for x, y in taps:
        assert nets.at("tap", x, y) == body

    found = {}
    for port in ("D", "G", "S", "B"):
        center = placed.ports[port].center()
        found[port] = nets.at("met1", center.x, center.y)
    assert found["B"] == body
    assert len(set(found.values())) == 4


@pytest.mark.parametrize("device, w, l, fingers, rows", SIZES[:2] + SIZES[5:6])
def test_body_reaches_every_side_on_met1(device, w, l, fingers, rows):
    built = ringed_array.draw("letra_ringed_test", device, w, l, fingers=fingers, rows=rows,
                                straps_given=wiring.Straps(1, w))
    reference = Drawing("reference")
    placed = mos_array.place(reference, device, w, l, fingers=fingers, rows=rows)
    tap = "ntap" if device.startswith("pfet") else "ptap"
    placed_ring = guard_ring.around(reference, placed, tap, thick=device.endswith("g5v0d10v5"))

    body = met1_net(built.drawing, placed.ports["B"])
    for side in placed_ring.met1:
        assert not (body & region(side)).is_empty()
    for port in ("D", "G", "S"):
        assert (met1_net(built.drawing, placed.ports[port]) & body).is_empty(), port


def test_net_helper_sees_a_ring_left_unjoined():
    drawing = Drawing("unjoined")
    placed = mos_array.place(drawing, "nfet_01v8", 1.0, 0.15, fingers=2)
    guard_ring.around(drawing, placed, "ptap")
    nets = Nets(drawing)
    corner = (drawing.region("tap") - region(placed.bbox)).bbox()
    ring = nets.at("tap", corner.left * rules.DBU + 0.01, corner.bottom * rules.DBU + 0.01)
    center = placed.ports["B"].center()
    assert nets.at("met1", center.x, center.y) != ring


# several contact columns and widened source and drain

COLUMNED = [
    ("pfet_g5v0d10v5", 2.0, 0.5, 4, 2, dict(contact_columns=3)),
    ("nfet_01v8", 0.42, 0.15, 2, 2, dict(contact_columns=2, sd_height=1.02)),
    ("pfet_01v8", 0.42, 0.15, 1, 1, dict(contact_columns=4, sd_height=1.74)),
    ("nfet_05v0_nvt", 1.0, 0.9, 3, 1, dict(contact_columns=5)),
]


@pytest.mark.parametrize("device, w, l, fingers, rows, options", COLUMNED)
def test_columns_reach_the_array_and_keep_ports_and_bridge(device, w, l, fingers, rows, options):
    least = wiring.Straps(options.get("contact_columns", 1), options.get("sd_height", w))
    built = ringed_array.draw("letra_ringed_test", device, w, l, fingers=fingers, rows=rows, straps_given=least)
    drawing = built.drawing
    reference = Drawing("reference")
    placed = mos_array.place(reference, device, w, l, fingers=fingers, rows=rows, **options)
    tap = "ntap" if device.startswith("pfet") else "ptap"
    thick = device not in ("nfet_01v8", "pfet_01v8")
    assert drawing.bbox() == placed.bbox.enlarged(margin(tap, thick), margin(tap, thick))

    # the array inside the ring is the columned one, not the default
    inner = region(placed.bbox)
    for layer in ("licon", "diff"):
        assert ((drawing.region(layer) & inner) ^ reference.region(layer)).is_empty(), layer
    plain = mos_array.place(Drawing("plain"), device, w, l, fingers=fingers, rows=rows)
    assert plain.bbox != placed.bbox

    for port in built.ports:
        spots = label_spots(drawing, port)
        assert len(spots) == 1, port
        assert not (drawing.region("met1") & kdb.Region(spots[0])).is_empty(), port

    placed_ring = guard_ring.around(reference, placed, tap, thick=thick)
    body = met1_net(drawing, placed.ports["B"])
    for side in placed_ring.met1:
        assert not (body & region(side)).is_empty()
    for port in ("D", "G", "S"):
        assert (met1_net(drawing, placed.ports[port]) & body).is_empty(), port

    nets = Nets(drawing)
    found = {}
    for port in ringed_array.PORTS:
        center = placed.ports[port].center()
        found[port] = nets.at("met1", center.x, center.y)
    corner = (drawing.region("tap") - inner).bbox()
    assert found["B"] == nets.at("tap", corner.left * rules.DBU + 0.01, corner.bottom * rules.DBU + 0.01)
    assert len(set(found.values())) == 4

    bare = mos_array.draw("letra_ringed_test", device, w, l, fingers=fingers, rows=rows, **options).spice
    devices = [line for line in bare.splitlines() if line.startswith("X")]
    assert [line for line in built.spice.splitlines() if line.startswith("X")] == devices
    assert f"{options['contact_columns']} licon column(s)" in built.spice


@pytest.mark.parametrize("keyword, value, message", [
    ("contact_columns", 0, "contact_columns 0 is not a whole number"),
    ("contact_columns", 2.0, "contact_columns 2.0 is not a whole number"),
    ("contact_columns", "2", "contact_columns '2' is not a whole number"),
    ("sd_height", 1.0 - GRID, "sd_height 0.995 um is under w 1.0 um"),
    ("sd_height", 1.0 + GRID, "must exceed w 1.0 um by a multiple of 0.01 um"),
    ("sd_height", "wide", "sd_height 'wide' is not a length"),
])
def test_garbled_columns_and_heights(keyword, value, message):
    ringed_array.draw("letra_ringed_test", "nfet_01v8", 1.0, 0.15, fingers=2, contact_columns=2, sd_height=1.0)
    ringed_array.draw("letra_ringed_test", "nfet_01v8", 1.0, 0.15, fingers=2, contact_columns=2, sd_height=1.01)
    arguments = dict(device="nfet_01v8", w=1.0, l=0.15, fingers=2, contact_columns=2)
    arguments[keyword] = value
    with pytest.raises(DrawError, match=re.escape(message)):
        ringed_array.draw("letra_ringed_test", **arguments)


# joining B to the ring

class StandRing:
    """A ptap ring round (0, 0) to (x2, y2) with 0.5 um clearance, its inner tap edge at -0.5 um."""

    def __init__(self, drawing, x2=6, y2=6):
        placed = guard_ring.ring(drawing, "ptap", 0, 0, x2, y2, clearance=0.5)
        self.__dict__.update(placed.__dict__)


@pytest.mark.parametrize("port, side", [
    ((1.0, 0.2, 5.0, 0.6), "bottom"),
    ((1.0, 5.4, 5.0, 5.8), "top"),
    ((0.2, 1.0, 0.6, 5.0), "left"),
    ((5.4, 1.0, 5.8, 5.0), "right"),
])
def test_join_takes_the_nearest_side(port, side):
    drawing = Drawing("join")
    placed_ring = StandRing(drawing)
    port = drawing.rect("met1", *port)
    bridge = ringed_array.join_body(drawing, port, placed_ring)
    inner = placed_ring.inner
    reached = {"bottom": bridge.bottom < inner.bottom, "top": bridge.top > inner.top,
               "left": bridge.left < inner.left, "right": bridge.right > inner.right}
    assert [name for name, hit in reached.items() if hit] == [side]
    if side in ("bottom", "top"):
        assert (bridge.left, bridge.right) == (port.left, port.right)
    else:
        assert (bridge.bottom, bridge.top) == (port.bottom, port.top)
    assert met1_net(drawing, port).count() == 1
    assert not (met1_net(drawing, port) & region(placed_ring.met1[0])).is_empty()


def test_join_goes_round_another_net():
    drawing = Drawing("join")
    placed_ring = StandRing(drawing)
    port = drawing.rect("met1", 0.3, 1.0, 0.7, 5.0)
    drawing.rect("met1", -0.2, 2.5, 0.15, 3.0)
    bridge = ringed_array.join_body(drawing, port, placed_ring)
    assert bridge.bottom < placed_ring.inner.bottom
    assert bridge.left == port.left


@pytest.mark.parametrize("space, side", [(rule("m1.2"), "left"), (rule("m1.2") - GRID, "bottom")])
def test_join_keeps_m1_2(space, side):
    drawing = Drawing("join")
    placed_ring = StandRing(drawing)
    port = drawing.rect("met1", 0.2, 1.0, 0.6, 5.0)
    drawing.rect("met1", -0.3, 0.5 - space, 0.0, 1.0 - space)
    bridge = ringed_array.join_body(drawing, port, placed_ring)
    if side == "left":
        assert bridge.left < placed_ring.inner.left
    else:
        assert bridge.bottom < placed_ring.inner.bottom


@pytest.mark.parametrize("width, space, side", [
    (3.0, rule("m1.2"), "left"),
    (3.0 + GRID, rule("m1.2"), "right"),
    (3.0 + GRID, rule("m1.3ab") - GRID, "right"),
    (3.0 + GRID, rule("m1.3ab"), "left"),
])
def test_join_keeps_m1_3ab_to_wide_metal(width, space, side):
    drawing = Drawing("join")
    placed_ring = StandRing(drawing, x2=10, y2=30)
    port = drawing.rect("met1", 3.5, 8.0, 3.9, 10.5)
    drawing.rect("met1", -0.3, 8.0 - space - 3.2, -0.3 + width, 8.0 - space)
    bridge = ringed_array.join_body(drawing, port, placed_ring)
    if side == "left":
        assert bridge.left < placed_ring.inner.left
    else:
        assert bridge.right > placed_ring.inner.right


@pytest.mark.parametrize("space, side", [(rule("m1.3ab") - GRID, "right"), (rule("m1.3ab"), "left")])
def test_a_wide_join_keeps_m1_3ab(space, side):
    drawing = Drawing("join")
    placed_ring = StandRing(drawing, x2=10, y2=30)
    port = drawing.rect("met1", 3.5, 8.0, 3.9, 22.0)
    drawing.rect("met1", -0.3, 8.0 - space - 1.0, 1.0, 8.0 - space)
    bridge = ringed_array.join_body(drawing, port, placed_ring)
    assert min(bridge.width(), bridge.height()) > ringed_array.WIDE_METAL
    if side == "left":
        assert bridge.left < placed_ring.inner.left
    else:
        assert bridge.right > placed_ring.inner.right

def test_join_refuses_when_every_side_is_blocked():
    drawing = Drawing("join")
    placed_ring = StandRing(drawing)
    port = drawing.rect("met1", 2.5, 2.5, 3.5, 3.5)
    drawing.rect("met1", 1.0, 1.0, 5.0, 1.5)
    drawing.rect("met1", 1.0, 4.5, 5.0, 5.0)
    drawing.rect("met1", 1.0, 1.7, 1.5, 4.3)
    drawing.rect("met1", 4.5, 1.7, 5.0, 4.3)
    before = drawing.region("met1").count()
    with pytest.raises(DrawError, match=r"no straight met1 path from B to the ring in join keeps m1\.2"):
        ringed_array.join_body(drawing, port, placed_ring)
    assert drawing.region("met1").count() == before


@pytest.mark.parametrize("port", [None, (0, 0, 1, 1), kdb.DBox()])
def test_join_refuses_a_garbled_landing(port):
    drawing = Drawing("join")
    placed_ring = StandRing(drawing)
    before = drawing.region("met1").count()
    with pytest.raises(DrawError, match="B landing"):
        ringed_array.join_body(drawing, port, placed_ring)
    assert drawing.region("met1").count() == before


# bad input

def test_unknown_kit():
    with pytest.raises(ValueError, match="nokit"):
        ringed_array.draw("letra_ringed_test", "pfet_01v8", 1, 0.15, kit="nokit")


def test_unknown_device():
    with pytest.raises(DrawError, match="unknown device type 'pfet_nokit'"):
        ringed_array.draw("letra_ringed_test", "pfet_nokit", 1, 0.15)


@pytest.mark.parametrize("name", ["", None, 3])
def test_garbled_name(name):
    with pytest.raises(DrawError, match="cell name"):
        ringed_array.draw(name, "nfet_01v8", 1.0, 0.15)


@pytest.mark.parametrize("w, l", [(0.42 - GRID, 0.15), (1.0, 0.15 - GRID)])
def test_size_just_under_the_rules(w, l):
    ringed_array.draw("letra_ringed_test", "nfet_01v8", 0.42, 0.15)
    with pytest.raises(DrawError, match=r"difftap\.2|poly\.1a"):
        ringed_array.draw("letra_ringed_test", "nfet_01v8", w, l)


@pytest.mark.parametrize("keyword, value", [("fingers", 0), ("fingers", 1.5), ("rows", None), ("w", None)])
def test_garbled_sizes(keyword, value):
    arguments = dict(device="nfet_01v8", w=1.0, l=0.15, fingers=2, rows=1)
    arguments[keyword] = value
    with pytest.raises(DrawError, match=keyword):
        ringed_array.draw("letra_ringed_test", **arguments)


def test_library_cell_builds():
    entries = [entry for entry in build.read_library() if entry["name"] == "letra_ringed_pfet_g5v0d10v5"]
    built = build.draw(entries[0])
    assert built.ports == ["D", "G", "S", "B"]
    assert all(label_spots(built.drawing, port) for port in built.ports)
    assert "sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5" in built.spice
    twin = [entry for entry in build.read_library() if entry["name"] == "letra_mos_pfet_g5v0d10v5_multi"]
    assert [entries[0]["contact_columns"]] == [entry["contact_columns"] for entry in twin]
    assert f"{twin[0]['contact_columns']} licon column(s)" in built.spice



def test_every_ring_variant_is_listed_around_an_array():
    """ptap and ntap, thin and thick oxide, small and large opening, each with devices inside for LVS."""
    entries = [entry for entry in build.read_library() if entry["generator"] == "ringed_array"]
    variants = set()
    for entry in entries:
        facts = ringed_array.device_facts(entry["device"])
        size = "small" if entry["name"].endswith("_small") else "large" if entry["name"].endswith("_large") else None
        if size:
            variants.add((ringed_array.body_tap(facts), facts.thick, size))
    assert variants == {(tap, thick, size) for tap in ("ptap", "ntap") for thick in (False, True)
                        for size in ("small", "large")}
