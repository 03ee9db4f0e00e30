import random
import re
import tomllib
from collections import deque
from pathlib import Path

import klayout.db as kdb
import pytest

from letra import build, layout_check, rules
from letra.cells import res_ladder
from letra.layout import DrawError
from letra.rules import rule, snap

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "res_ladder"
LIBRARY_LIST = ROOT / "letra" / "library" / "res_ladder.toml"

# Drawn sizes from the kit's rules, worked out here rather than taken from the generator:
# poly.9 between units and rows and from the poly to the ring's tap, a ring of licon.1 with
# licon.7 either side and its psdm nsd.5a beyond, and each unit its body plus two heads
# reaching rpm.head beyond the body less the 0.08 um that Magic's contact takes from it.
SPACE = 0.48
RING_CLEARANCE = 0.48
RING = 0.17 + 2 * 0.12
MARGIN = RING_CLEARANCE + RING + 0.125
HEAD = 2.08
WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
SIDE = 500.0


def listed():
    return tomllib.loads(LIBRARY_LIST.read_text())["cell"]


def params(entry):
    return {key: value for key, value in entry.items() if key not in ("name", "generator")}


def expected_box(w, l, count, row):
    rows = -(-count // row)
    width = 2 * MARGIN + (row + 2) * w + (row + 1) * SPACE
    height = 2 * MARGIN + rows * (l + 2 * HEAD) + (rows - 1) * SPACE
    return snap(width), snap(height), rows


def labels(drawing):
    found = {}
    index = drawing.layout.layer(*rules.layer("met1_label"))
    for shape in drawing.top.shapes(index).each():
        if shape.is_text():
            assert shape.text.string not in found, f"{shape.text.string} labelled twice"
            found[shape.text.string] = shape.text.trans.disp
    return found


def chain(drawing):
    """Walk the ladder on its own shapes: met1 islands are nodes, each poly strip joins the islands over its two ends.

    Returns the distance in units from BOT of each labelled port, the number of real units and of
    dummies (strips with both ends on one island).
    """
    islands = [polygon.dup() for polygon in drawing.region("met1").merged().each()]
    strips = [polygon.dup() for polygon in drawing.region("poly").merged().each()]
    head = round(HEAD / rules.DBU)

    def island(point):
        hits = [index for index, polygon in enumerate(islands) if polygon.inside(point)]
        assert len(hits) == 1, f"{len(hits)} met1 islands at {point}"
        return hits[0]

    edges = {index: [] for index in range(len(islands))}
    real = dummies = 0
    for strip in strips:
        box = strip.bbox()
        middle = (box.left + box.right) // 2
        low = island(kdb.Point(middle, box.bottom + head // 2))
        high = island(kdb.Point(middle, box.top - head // 2))
        if low == high:
            dummies += 1
            continue
        real += 1
        edges[low].append(high)
        edges[high].append(low)
    assert all(len(ends) <= 2 for ends in edges.values()), "a node joins more than two units"

    ports = labels(drawing)
    start = island(kdb.Point(ports["BOT"].x, ports["BOT"].y))
    distance = {start: 0}
    queue = deque([start])
    while queue:
        node = queue.popleft()
        for other in edges[node]:
            if other not in distance:
                distance[other] = distance[node] + 1
                queue.append(other)
    where = {name: distance.get(island(kdb.Point(spot.x, spot.y))) for name, spot in ports.items()}
    return where, real, dummies


def um(box):
    return tuple(snap(value * rules.DBU) for value in (box.left, box.bottom, box.right, box.top))


def ring_problems(drawing):
    return layout_check.passive_cell(layout_check.CellShapes(drawing.layout, drawing.top), [])


def check_ring(drawing):
    """One closed ptap ring, contacted on licon, li, mcon and met1, poly.9 from the poly, B on its met1."""
    assert ring_problems(drawing) == []
    taps = list(drawing.region("tap").merged().each())
    assert len(taps) == 1 and taps[0].holes() == 1
    opening = um(layout_check.holes(taps[0]).bbox())
    poly = um(drawing.region("poly").bbox())
    assert [snap(poly[index] - opening[index]) for index in (0, 1)] == [RING_CLEARANCE] * 2
    assert [snap(opening[index] - poly[index]) for index in (2, 3)] == [RING_CLEARANCE] * 2

    # one psdm over the array and the ring, so no psdm.1 gap between them
    psdm = drawing.region("psdm").merged()
    assert psdm.count() == 1 and psdm[0].holes() == 0
    assert (drawing.region("tap") - psdm).is_empty()

    spot = labels(drawing)["B"]
    ring_metal = drawing.region("met1").merged().interacting(drawing.region("tap"))
    assert ring_metal.count() == 1
    assert ring_metal[0].inside(kdb.Point(spot.x, spot.y))


def check_drawn(built, w, l, count, taps, row=None, walk=True):
    drawing = built.drawing
    box = drawing.bbox()
    assert (snap(box.left), snap(box.bottom)) == (0, 0)
    width, height = snap(box.width()), snap(box.height())
    if row is None:
        row = round((width - 2 * MARGIN + SPACE) / (w + SPACE)) - 2
        assert row == count or (row % 2 == 1 and res_ladder.LEAST_ROW[w] <= row < count), f"width {width} fits no row"
    expected_width, expected_height, rows = expected_box(w, l, count, row)
    assert (width, height) == pytest.approx((expected_width, expected_height), abs=1e-6)

    ports = ["BOT", "TOP"] + [f"T{tap}" for tap in taps] + ["B"]
    assert built.ports == ports
    assert set(labels(drawing)) == set(ports)
    assert f".subckt {drawing.name} {' '.join(ports)}" in built.spice

    markers = [polygon.dup() for polygon in drawing.region("poly_res").merged().each()]
    assert len(markers) == count + 2 * rows
    assert {(snap(m.bbox().width() * rules.DBU), snap(m.bbox().height() * rules.DBU)) for m in markers} == {(w, l)}
    check_ring(drawing)

    if walk:
        where, real, dummies = chain(drawing)
        assert (real, dummies) == (count, 2 * rows)
        assert where["BOT"] == 0 and where["TOP"] == count
        assert where["B"] is None
        for tap in taps:
            assert where[f"T{tap}"] == tap


@pytest.mark.parametrize("entry", listed(), ids=lambda entry: entry["name"])
def test_listed_sizes(entry):
    built = res_ladder.draw(entry["name"], **params(entry))
    check_drawn(built, entry["w"], entry["l"], entry["count"], entry.get("taps", []),
                walk=entry["count"] <= 100)


def random_size(chooser):
    while True:
        w = chooser.choice(WIDTHS)
        l = snap(chooser.randrange(102, 4001) * 0.005)
        count = chooser.randint(1, 120)
        rows = [row for row in range(res_ladder.LEAST_ROW[w], count, 2)] + [count]
        row = chooser.choice([None, chooser.choice(rows)])
        if row is None or max(expected_box(w, l, count, row)[:2]) <= SIDE:
            break
    taps = sorted(chooser.sample(range(1, count), min(count - 1, chooser.randint(0, 6))))
    return w, l, count, taps, row


@pytest.mark.parametrize("seed", range(8))
def test_random_sizes(seed):
    w, l, count, taps, row = random_size(random.Random(seed))
    built = res_ladder.draw(f"ladder_{seed}", w=w, l=l, count=count, taps=taps, row=row)
    check_drawn(built, w, l, count, taps, row)


@pytest.mark.parametrize("w, l, count, taps, row", [
    (0.35, 0.51, 1, [], None),
    (5.73, 20.0, 2, [1], 2),
    (5.73, 0.51, 30, [1, 29], 9),
    (0.35, 20.0, 3, [1, 2], 1),
    (0.35, 0.51, 255, [1, 254], 255),
    (2.85, 0.51, 9, [8], 3),
    (0.35, 11.975, 30, [1, 29], 1),
    (5.73, 0.51, 155, [1, 154], 77),
])
def test_range_corners(w, l, count, taps, row):
    built = res_ladder.draw("corner", w=w, l=l, count=count, taps=taps, row=row)
    check_drawn(built, w, l, count, taps, row)


def test_largest_count():
    built = res_ladder.draw("largest", w=0.35, l=1, count=2000, taps=[1, 1999])
    check_drawn(built, 0.35, 1, 2000, [1, 1999], walk=False)


def test_side_limit_is_met_exactly():
    # 30 rows of one unit of l 11.975 um: 30 x (11.975 + 2 x 2.08) + 29 x 0.48 + 2 x 1.015 = 500 um
    assert expected_box(0.35, 11.975, 30, 1)[1] == pytest.approx(SIDE)
    assert res_ladder.RANGE["side"] == SIDE


def test_least_length_is_the_rule():
    assert res_ladder.RANGE["l"][0] == pytest.approx(rule("P+poly.1a") + 0.16)


@pytest.mark.parametrize("sizes, says", [
    (dict(w=0.35, l=0.505, count=4), "P+poly.1a"),
    (dict(w=0.5, l=1, count=4), "modelled width"),
    (dict(w=0.33, l=1, count=4), "modelled width"),
    (dict(w=0.35, l=20.005, count=4), "accepted range"),
    (dict(w=0.35, l=1.002, count=4), "grid"),
    (dict(w=0.35, l=1, count=0), "accepted range"),
    (dict(w=0.35, l=1, count=2001), "accepted range"),
    (dict(w=0.35, l=1, count=4.0), "whole number"),
    (dict(w=0.35, l=1, count=9, row=4), "even"),
    (dict(w=0.35, l=1, count=9, row=11), "longer than"),
    (dict(w=0.35, l=1, count=300, row=257), "accepted range"),
    (dict(w=5.73, l=1, count=30, row=7), "least row of w 5.73"),
    (dict(w=2.85, l=1, count=30, row=1), "least row of w 2.85"),
    (dict(w=0.35, l=11.98, count=30, row=1), "4.04 x 500.15 um, and no side may pass 500 um"),
    (dict(w=5.73, l=0.51, count=159, row=79), "504.56 x 17 um, and no side may pass 500 um"),
    (dict(w=5.73, l=20, count=2000), "no side may pass 500 um"),
])
def test_sizes_outside_the_range(sizes, says):
    with pytest.raises(DrawError, match=re.escape(says)):
        res_ladder.draw("bad", **sizes)


@pytest.mark.parametrize("taps, says", [
    ([0], "outside 1 to 15"),
    ([16], "outside 1 to 15"),
    ([5, 5], "strictly increasing"),
    ([8, 4], "strictly increasing"),
    ([2.0], "whole number"),
    ([True], "whole number"),
    ("4", "not a list"),
    (4, "not a list"),
])
def test_bad_taps(taps, says):
    with pytest.raises(DrawError, match=says):
        res_ladder.draw("bad", w=0.35, l=1, count=16, taps=taps)


def test_missing_and_unknown_parameters():
    with pytest.raises(DrawError, match="needs count"):
        res_ladder.draw("bad", w=0.35, l=1)
    with pytest.raises(DrawError, match="unknown parameters tap"):
        res_ladder.draw("bad", w=0.35, l=1, count=16, tap=[4])


def test_parameter_file_without_count():
    (entry,) = build.read_library(CASES / "no_count")
    with pytest.raises(DrawError, match="needs count"):
        build.draw(entry)


def test_garbled_and_missing_parameter_files(tmp_path):
    with pytest.raises(build.LibraryError, match="res_ladder.toml"):
        build.read_library(CASES / "garbled")
    with pytest.raises(build.LibraryError, match="no cell list"):
        build.read_library(tmp_path)


def test_spice_lists_every_unit():
    built = res_ladder.draw("ladder", w=0.69, l=2, count=5, taps=[2], row=3)
    lines = built.spice.splitlines()
    units = [line for line in lines if line.startswith("XR")]
    dummies = [line for line in lines if line.startswith("XD")]
    assert ".subckt ladder BOT TOP T2 B" in lines
    assert units[0] == "XR1 n1 BOT B sky130_fd_pr__res_high_po_0p69 l=2"
    assert units[1] == "XR2 T2 n1 B sky130_fd_pr__res_high_po_0p69 l=2"
    assert units[-1] == "XR5 TOP n4 B sky130_fd_pr__res_high_po_0p69 l=2"
    assert len(units) == 5 and len(dummies) == 4
    assert all(line.split()[1] == line.split()[2] and line.split()[3] == "B" for line in dummies)
    assert not any("m=" in line for line in lines)


def test_ring_clearance_is_the_rule():
    assert res_ladder.RING_CLEARANCE == rule("poly.9")
    built = res_ladder.draw("ring", w=0.35, l=1, count=4, taps=[2])
    spacing = built.drawing.region("poly").separation_check(built.drawing.region("tap"),
                                                             round(rule("poly.9") / rules.DBU))
    assert spacing.is_empty()


def test_tap_just_inside_the_rule_is_seen():
    # a tap 0.005 um closer to the poly than poly.9 must show in the same measure
    built = res_ladder.draw("ring", w=0.35, l=1, count=4, taps=[2])
    drawing = built.drawing
    poly = um(drawing.region("poly").bbox())
    near = snap(poly[0] - rule("poly.9") + 0.005)
    drawing.rect("tap", near - 0.2, poly[1], near, poly[3])
    spacing = drawing.region("poly").separation_check(drawing.region("tap"), round(rule("poly.9") / rules.DBU))
    assert not spacing.is_empty()


@pytest.mark.parametrize("layer", ["met1", "li", "tap"])
def test_open_ring_fails(layer):
    built = res_ladder.draw("ring", w=0.35, l=1, count=4, taps=[2])
    drawing = built.drawing
    index = drawing.layer_index(layer)
    ring = drawing.region(layer).merged().interacting(drawing.region("licon" if layer == "tap" else "mcon"))
    outer = um(ring.bbox())
    middle = snap((outer[1] + outer[3]) / 2)
    gap = kdb.DBox(outer[0] - 0.1, middle, outer[0] + RING + 0.1, middle + 0.3)
    cut = kdb.Region(drawing.top.shapes(index)) - kdb.Region(gap.to_itype(rules.DBU))
    drawing.top.shapes(index).clear()
    drawing.top.shapes(index).insert(cut)
    assert any("open" in problem for problem in ring_problems(drawing))
