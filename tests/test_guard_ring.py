import klayout.db as kdb
import pytest

from letra import build, rules
from letra.cells import guard_ring
from letra.layout import Drawing, DrawError
from letra.rules import GRID, rule

import geometry

UM = 1000


def dbox(x1, y1, x2, y2):
    return kdb.Box(round(x1 * UM), round(y1 * UM), round(x2 * UM), round(y2 * UM))


def loop_around(drawing, layer, box):
    problem = geometry.loop_around(drawing.region(layer), kdb.Region(box))
    return None if problem is None else f"{layer}: {problem}"


def port_on_met1(drawing, name):
    labels = drawing.layout.layer(*rules.layer("met1_label"))
    metal = drawing.region("met1")
    for shape in drawing.top.shapes(labels).each():
        if shape.is_text() and shape.text.string == name:
            spot = kdb.Box(shape.text.trans.disp, shape.text.trans.disp).enlarged(1, 1)
            if not (metal & kdb.Region(spot)).is_empty():
                return True
    return False


# closure helper

def test_helper_finds_a_gap():
    drawing = Drawing("open")
    placed = guard_ring.ring(drawing, "ptap", 0, 0, 3, 3)
    assert loop_around(drawing, "met1", dbox(0, 0, 3, 3)) is None
    opened = Drawing("open_met1")
    for side in placed.met1[:3]:
        opened.rect("met1", side.left, side.bottom, side.right, side.top)
    assert "0 holes" in loop_around(opened, "met1", dbox(0, 0, 3, 3))


def test_helper_finds_a_box_outside_the_hole():
    drawing = Drawing("small")
    guard_ring.ring(drawing, "ntap", 0, 0, 1, 1)
    assert "does not hold" in loop_around(drawing, "tap", dbox(0, 0, 1.6, 1))


def test_helper_finds_two_rings():
    drawing = Drawing("two")
    guard_ring.ring(drawing, "ptap", 0, 0, 1, 1)
    guard_ring.ring(drawing, "ptap", 10, 0, 11, 1)
    assert "2 polygons" in loop_around(drawing, "li", dbox(0, 0, 1, 1))


# standalone rings beyond the listed sizes

SIZES = [
    ("ptap", False, 0.63, 5.0),
    ("ntap", False, 37.5, 3.3),
    ("ntap", True, 1.0, 9.0),
    ("ptap", True, 14.2, 0.8),
    ("ntap", False, 0.63, 0.63),
]


@pytest.mark.parametrize("tap, thick, width, height", SIZES)
def test_standalone_ring(tap, thick, width, height):
    built = guard_ring.draw("letra_ring_test", tap, width, height, thick=thick)
    drawing = built.drawing
    opening = dbox(0, 0, width, height)
    for layer in ("tap", "li", "met1"):
        assert loop_around(drawing, layer, opening) is None, layer
    inset = round(rule("nsdm.enclosure") * UM)
    assert loop_around(drawing, guard_ring.implant(tap), opening.enlarged(-inset, -inset)) is None

    ring_width = guard_ring.default_width()
    tap_box = drawing.region("tap").bbox()
    assert tap_box == dbox(-ring_width, -ring_width, width + ring_width, height + ring_width)

    well = 0
    if tap == "ntap":
        well = rule("difftap.19") if thick else rule("difftap.10")
        assert drawing.region("nwell").merged().count() == 1
        assert drawing.region("nwell").bbox() == tap_box.enlarged(round(well * UM), round(well * UM))
    else:
        assert drawing.region("nwell").is_empty()
    if thick:
        marker = max(well, rule("hvi.enclosure"))
        assert drawing.region("hvi").bbox() == tap_box.enlarged(round(marker * UM), round(marker * UM))
    else:
        assert drawing.region("hvi").is_empty()

    implant_edge = round(rule("nsdm.enclosure") * UM)
    outer = max(implant_edge, round(well * UM), round(marker * UM) if thick else 0)
    assert drawing.top.bbox() == tap_box.enlarged(outer, outer)

    assert built.ports == ["B"]
    assert port_on_met1(drawing, "B")
    assert ".subckt letra_ring_test B\n.ends" in built.spice


def test_contacts_all_round():
    built = guard_ring.draw("letra_ring_test", "ptap", 4, 3)
    drawing = built.drawing
    for cut, metal in (("licon", "tap"), ("mcon", "met1")):
        cuts = drawing.region(cut)
        assert (cuts - drawing.region(metal)).is_empty()
        for side in guard_ring.ring(Drawing("sides"), "ptap", 0, 0, 4, 3, clearance=0).met1:
            assert not (cuts & kdb.Region(dbox(side.left, side.bottom, side.right, side.top))).is_empty()


def test_wider_ring():
    built = guard_ring.draw("letra_ring_test", "ntap", 3, 3, width=1.2)
    assert built.drawing.region("tap").bbox() == dbox(-1.2, -1.2, 4.2, 4.2)
    assert loop_around(built.drawing, "met1", dbox(0, 0, 3, 3)) is None


# rings around a box

@pytest.mark.parametrize("tap, thick, rule_name", [
    ("ptap", False, "difftap.3"),
    ("ntap", False, "difftap.3"),
    ("ntap", True, "difftap.15a"),
    ("ptap", True, "difftap.15b"),
])
def test_default_clearance(tap, thick, rule_name):
    drawing = Drawing("around")
    placed = guard_ring.ring(drawing, tap, 1.0, 2.0, 7.5, 4.25, thick=thick)
    clearance = rule(rule_name)
    assert placed.inner == kdb.DBox(1.0 - clearance, 2.0 - clearance, 7.5 + clearance, 4.25 + clearance)
    assert loop_around(drawing, "tap", dbox(1.0, 2.0, 7.5, 4.25)) is None
    assert drawing.bbox() == placed.outer
    assert len(placed.met1) == 4


def test_off_grid_box_rounds_outward():
    drawing = Drawing("off_grid")
    placed = guard_ring.ring(drawing, "ptap", 0.0012, 0.0012, 3.0012, 2.0012, clearance=0.3)
    assert placed.inner.left <= 0.0012 - 0.3
    assert placed.inner.right >= 3.0012 + 0.3
    assert placed.inner.bottom <= 0.0012 - 0.3
    assert placed.inner.top >= 2.0012 + 0.3


def test_own_clearance():
    drawing = Drawing("around")
    placed = guard_ring.ring(drawing, "ptap", 0, 0, 2, 2, clearance=0.76)
    assert placed.inner == kdb.DBox(-0.76, -0.76, 2.76, 2.76)


# limits

def test_smallest_opening_passes():
    smallest = guard_ring.min_opening("ntap")
    built = guard_ring.draw("letra_ring_test", "ntap", smallest, smallest)
    assert loop_around(built.drawing, "tap", dbox(0, 0, smallest, smallest)) is None


@pytest.mark.parametrize("tap, width, height", [
    ("ntap", 0.625, 3.0),
    ("ntap", 3.0, 0.625),
    ("ptap", 0.625, 3.0),
    ("ptap", 3.0, 0.625),
])
def test_opening_under_the_rules(tap, width, height):
    with pytest.raises(DrawError, match=rf"{guard_ring.implant(tap)}\.1"):
        guard_ring.draw("letra_ring_test", tap, width, height)


def test_box_too_small_for_its_clearance():
    with pytest.raises(DrawError, match=r"nsdm\.1"):
        guard_ring.ring(Drawing("tiny"), "ntap", 0, 0, 0.05, 2)


def test_width_limits():
    smallest = guard_ring.min_width()
    built = guard_ring.draw("letra_ring_test", "ptap", 2, 2, width=smallest)
    assert loop_around(built.drawing, "met1", dbox(0, 0, 2, 2)) is None
    with pytest.raises(DrawError, match=r"licon\.5a"):
        guard_ring.draw("letra_ring_test", "ptap", 2, 2, width=smallest - 0.005)


def test_unknown_tap():
    with pytest.raises(DrawError, match="unknown tap type 'nokit'"):
        guard_ring.draw("letra_ring_test", "nokit", 2, 2)


@pytest.mark.parametrize("width, height, name", [
    (-2, 2, "inner_width"),
    (2, -2, "inner_height"),
    (0, 2, "inner_width"),
    ("2um", 2, "inner_width"),
    (2, None, "inner_height"),
    (float("nan"), 2, "inner_width"),
    (True, 2, "inner_width"),
])
def test_garbled_size(width, height, name):
    with pytest.raises(DrawError, match=name):
        guard_ring.draw("letra_ring_test", "ptap", width, height)


def test_garbled_thick():
    with pytest.raises(DrawError, match="thick"):
        guard_ring.draw("letra_ring_test", "ptap", 2, 2, thick="yes")


def test_inverted_box():
    with pytest.raises(DrawError, match="inverted"):
        guard_ring.ring(Drawing("inverted"), "ptap", 3, 0, 0, 2)


def test_negative_clearance():
    with pytest.raises(DrawError, match="clearance"):
        guard_ring.ring(Drawing("negative"), "ptap", 0, 0, 2, 2, clearance=-0.1)


def test_library_cells_build():
    entries = [entry for entry in build.read_library() if entry["generator"] == "guard_ring"]
    assert len(entries) >= 4
    assert any(entry.get("thick") for entry in entries)
    for entry in entries:
        built = build.draw(entry)
        assert built.ports == ["B"]
        assert port_on_met1(built.drawing, "B")


# rings around a placed cell

class Placed:
    def __init__(self, bbox, well=None, thick=None):
        self.bbox = bbox
        if well is not False:
            self.well = well
        if thick is not None:
            self.thick = thick


def cell_with_layers(drawing, x, y, well):
    """A small stand-in cell: one p+ diffusion in an nwell, or one n+ diffusion, with its implant."""
    diff = drawing.rect("diff", x + 0.3, y + 0.3, x + 1.3, y + 0.8)
    implant = "psdm" if well else "nsdm"
    drawing.rect(implant, diff.left - 0.125, diff.bottom - 0.125, diff.right + 0.125, diff.top + 0.125)
    if well:
        return drawing.rect("nwell", diff.left - 0.18, diff.bottom - 0.18, diff.right + 0.18, diff.top + 0.18)
    return drawing.bbox()


@pytest.mark.parametrize("tap, thick", [("ptap", False), ("ntap", False), ("ptap", True), ("ntap", True)])
def test_around_a_box(tap, thick):
    box = kdb.DBox(1.0, -2.0, 4.5, 3.25)
    drawing = Drawing("around")
    placed = guard_ring.around(drawing, box, tap, thick=thick)
    clearance = rule("nsdm.1") + rule("nsdm.enclosure")
    assert guard_ring.around_clearance(tap, thick) == pytest.approx(clearance)
    assert placed.inner == kdb.DBox(1.0 - clearance, -2.0 - clearance, 4.5 + clearance, 3.25 + clearance)
    for layer in ("tap", "li", "met1"):
        assert loop_around(drawing, layer, dbox(1.0, -2.0, 4.5, 3.25)) is None, layer

    ring_width = guard_ring.default_width()
    well = 0
    if tap == "ntap":
        well = rule("difftap.19") if thick else rule("difftap.10")
    outer = max(rule("nsdm.enclosure"), well, rule("hvi.enclosure") if thick else 0)
    grow = clearance + ring_width + outer
    assert drawing.bbox() == kdb.DBox(1.0 - grow, -2.0 - grow, 4.5 + grow, 3.25 + grow)


@pytest.mark.parametrize("tap, well", [("ptap", False), ("ntap", True)])
def test_around_a_placed_cell(tap, well):
    drawing = Drawing("around_cell")
    cell_box = cell_with_layers(drawing, 2.0, 1.0, well)
    cell = Placed(drawing.bbox(), well=cell_box if well else None)
    placed = guard_ring.around(drawing, cell, tap)
    assert loop_around(drawing, "tap", dbox(cell.bbox.left, cell.bbox.bottom, cell.bbox.right, cell.bbox.top)) is None

    # the ring's implant keeps its spacing to the cell's implant of either type
    ring_implant = drawing.region(guard_ring.implant(tap)) - drawing.region(guard_ring.implant(tap)).interacting(
        drawing.region("diff"))
    for layer in ("nsdm", "psdm"):
        inner = drawing.region(layer).interacting(drawing.region("diff"))
        assert ring_implant.separation_check(inner, round(rule("nsdm.1") * UM)).is_empty(), layer
    assert drawing.region("tap").separation_check(drawing.region("diff"), round(rule("difftap.3") * UM)).is_empty()
    if tap == "ntap":
        assert drawing.region("nwell").merged().count() == 1
        opening = dbox(placed.inner.left, placed.inner.bottom, placed.inner.right, placed.inner.top)
        assert (kdb.Region(opening) - drawing.region("nwell")).is_empty()
    else:
        assert drawing.region("tap").separation_check(
            drawing.region("nwell"), round(rule("difftap.11") * UM)).is_empty()


def test_around_takes_the_clearance_asked_for():
    drawing = Drawing("wide")
    placed = guard_ring.around(drawing, kdb.DBox(0, 0, 2, 2), "ptap", clearance=1.2)
    assert placed.inner == kdb.DBox(-1.2, -1.2, 3.2, 3.2)


@pytest.mark.parametrize("tap, thick, name", [
    ("ptap", False, r"psdm\.1"),
    ("ntap", False, r"nsdm\.1"),
    ("ptap", True, r"psdm\.1"),
    ("ntap", True, r"nsdm\.1"),
])
def test_around_clearance_just_under_the_rule(tap, thick, name):
    least = guard_ring.around_clearance(tap, thick)
    guard_ring.around(Drawing("at"), kdb.DBox(0, 0, 2, 2), tap, thick=thick, clearance=least)
    with pytest.raises(DrawError, match=name):
        guard_ring.around(Drawing("under"), kdb.DBox(0, 0, 2, 2), tap, thick=thick, clearance=least - GRID)


def test_thick_ptap_limits_name_their_rules():
    names = [name for _, name in guard_ring.around_limits("ptap", True)]
    assert "difftap.20" in names and "difftap.15b" in names
    values = dict((name, value) for value, name in guard_ring.around_limits("ptap", True))
    assert values["difftap.20"] == pytest.approx(rule("difftap.20") - rule("difftap.17"))


def test_ntap_ring_refuses_a_cell_without_nwell():
    cell = Placed(kdb.DBox(0, 0, 2, 2), well=None)
    with pytest.raises(DrawError, match="no nwell"):
        guard_ring.around(Drawing("no_well"), cell, "ntap")
    guard_ring.around(Drawing("no_well"), cell, "ptap")


@pytest.mark.parametrize("ring_thick, cell_thick", [(False, True), (True, False)])
def test_oxide_must_match(ring_thick, cell_thick):
    cell = Placed(kdb.DBox(0, 0, 2, 2), well=kdb.DBox(0, 0, 2, 2), thick=cell_thick)
    with pytest.raises(DrawError, match="oxide"):
        guard_ring.around(Drawing("mixed"), cell, "ntap", thick=ring_thick)


@pytest.mark.parametrize("content, message", [
    (None, "neither"),
    ((0, 0, 2, 2), "neither"),
    (kdb.Box(0, 0, 2000, 2000), "neither"),
    (kdb.DBox(), "no area"),
    (kdb.DBox(0, 0, 0, 2), "no area"),
    (Placed(kdb.DBox(0, 0, 2, 2), well="nwell"), "well"),
])
def test_around_garbled_content(content, message):
    drawing = Drawing("garbled")
    with pytest.raises(DrawError, match=message):
        guard_ring.around(drawing, content, "ptap")
    assert drawing.region("tap").is_empty()


@pytest.mark.parametrize("keyword, value, message", [
    ("tap", "nokit", "unknown tap type"),
    ("thick", 1, "thick"),
    ("clearance", "wide", "clearance"),
    ("clearance", float("inf"), "clearance"),
    ("width", 0.2, r"licon\.5a"),
])
def test_around_garbled_arguments(keyword, value, message):
    arguments = dict(tap="ptap", thick=False)
    arguments[keyword] = value
    with pytest.raises(DrawError, match=message):
        guard_ring.around(Drawing("garbled"), kdb.DBox(0, 0, 2, 2), **arguments)


def test_unknown_kit():
    with pytest.raises(ValueError, match="nokit"):
        guard_ring.draw("letra_ring_test", "ptap", 2, 2, kit="nokit")
