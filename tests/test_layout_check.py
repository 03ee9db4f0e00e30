import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from letra import layout_check, wiring
from letra.cells import guard_ring, mos_array, ringed_array
from letra.layout import Drawing

ROOT = Path(__file__).resolve().parent.parent
PITCH = 0.5
ROW_HEIGHT = 2.5


# test arrays
#
# Drawn to be read, not to pass DRC. Each row has a dummy on its own diffusion island
# at each end and the real fingers on one strip between them, all vertical poly. A
# dummy's poly licon and the licons on its diffusion either side are joined by an li
# comb, which a tie carries on to the tap. The real fingers are left loose.

ISLAND = 0.9
DUMMY = 0.375


def dummy(drawing, left, bottom):
    """A dummy island at x left with its li comb; returns the comb's outer x on each side."""
    gate = left + DUMMY
    drawing.rect("diff", left, bottom, left + ISLAND, bottom + 1)
    drawing.rect("poly", gate, bottom - 0.13, gate + 0.15, bottom + 1.4)
    drawing.rect("licon", gate - 0.01, bottom + 1.15, gate + 0.16, bottom + 1.32)
    for column in (left + 0.1, left + 0.63):
        drawing.rect("licon", column, bottom + 0.4, column + 0.17, bottom + 0.57)
        drawing.rect("li", column - 0.05, bottom + 0.36, column + 0.22, bottom + 1.36)
    drawing.rect("li", left + 0.05, bottom + 1.11, left + ISLAND - 0.05, bottom + 1.36)
    return left + 0.05, left + ISLAND - 0.05


def draw_array(drawing, fingers=1, rows=1, x=0.0, y=0.0, left=True, right=True, implant="nsdm"):
    """Rows of fingers between two dummies; returns the box and a tie (side, bottom, comb edge, tied) per dummy."""
    strip = 0.3 + (fingers - 1) * PITCH + 0.15 + 0.3 if fingers else 0
    start = x + ISLAND + 0.3
    end = start + strip + 0.3 if fingers else start
    ties = []
    for row in range(rows):
        bottom = y + row * ROW_HEIGHT
        if fingers:
            drawing.rect("diff", start, bottom, start + strip, bottom + 1)
        for finger in range(fingers):
            gate = start + 0.3 + finger * PITCH
            drawing.rect("poly", gate, bottom - 0.13, gate + 0.15, bottom + 1.4)
        ties.append(("left", bottom, dummy(drawing, x, bottom)[0], left))
        ties.append(("right", bottom, dummy(drawing, end, bottom)[1], right))
    box = kdb.DBox(x, y - 0.13, end + ISLAND, y + (rows - 1) * ROW_HEIGHT + 1.4)
    drawing.rect(implant, box.left - 0.125, box.bottom - 0.125, box.right + 0.125, box.top + 0.125)
    return box, ties


def tie(drawing, ties, inner, reach=0.1):
    """li from each dummy comb to the ring's inner edge, on into the tap when tied and short of it when not."""
    for side, bottom, edge, tied in ties:
        step = reach if tied else -0.2
        if side == "left":
            drawing.rect("li", inner.left - step, bottom + 1.11, edge, bottom + 1.36)
        else:
            drawing.rect("li", edge, bottom + 1.11, inner.right + step, bottom + 1.36)


def ringed(name, tap="ptap", **array):
    drawing = Drawing(name)
    box, ties = draw_array(drawing, implant="nsdm" if tap == "ptap" else "psdm", **array)
    placed = guard_ring.ring(drawing, tap, box.left, box.bottom, box.right, box.top)
    tie(drawing, ties, placed.inner)
    return drawing, placed


def cut(drawing, layer, box):
    """Open a gap in one layer of a drawing."""
    index = drawing.layer_index(layer)
    kept = drawing.region(layer) - kdb.Region(box.to_itype(drawing.layout.dbu))
    drawing.top.shapes(index).clear()
    drawing.top.shapes(index).insert(kept)


def right_side_gap(placed, gap=0.3):
    middle = placed.inner.center().y
    return kdb.DBox(placed.inner.right - 0.01, middle - gap / 2, placed.tap_outer.right + 0.01, middle + gap / 2)


def write(drawing, tmp_path):
    path = tmp_path / f"{drawing.name}.gds"
    drawing.write(path)
    return path


def problems(drawing, tmp_path, ring=True):
    return layout_check.check_file(write(drawing, tmp_path), ring=ring)


def joined(found):
    return "\n".join(found)


# rings on their own

@pytest.mark.parametrize("tap", ["ptap", "ntap"])
def test_ring_cell_passes(tmp_path, tap):
    built = guard_ring.draw("ring", tap, 4, 3)
    assert problems(built.drawing, tmp_path) == []


@pytest.mark.parametrize("tap, layer", [("ptap", "tap"), ("ntap", "met1"), ("ptap", "li")])
def test_ring_cell_with_a_gap_in_one_layer_fails(tmp_path, tap, layer):
    drawing = Drawing(f"gap_{layer}")
    placed = guard_ring.ring(drawing, tap, 0, 0, 3, 2, clearance=0)
    cut(drawing, layer, right_side_gap(placed))
    found = problems(drawing, tmp_path)
    assert len(found) == 1 and f"open {layer} ring" in found[0]
    assert found[0].startswith(str(tmp_path / f"gap_{layer}.gds"))


@pytest.mark.parametrize("layer, expected", [("tap", "open tap ring"), ("li", "open li ring"), ("met1", "open met1 ring")])
def test_ring_cell_with_a_gap_of_two_nm_fails(tmp_path, layer, expected):
    drawing = Drawing(f"step_{layer}")
    placed = guard_ring.ring(drawing, "ptap", 0, 0, 3, 2, clearance=0)
    cut(drawing, layer, right_side_gap(placed, gap=0.002))
    assert expected in joined(problems(drawing, tmp_path))


def test_ring_cell_of_abutting_pieces_passes(tmp_path):
    drawing = Drawing("pieces")
    placed = guard_ring.ring(drawing, "ptap", 0, 0, 3, 2, clearance=0)
    middle = placed.inner.center().y
    for layer in ("tap", "li", "met1"):
        region = drawing.region(layer)
        upper = region & kdb.Region(kdb.DBox(-10, middle, 10, 10).to_itype(drawing.layout.dbu))
        lower = region - upper
        drawing.top.shapes(drawing.layer_index(layer)).clear()
        for piece in (upper, lower):
            drawing.top.shapes(drawing.layer_index(layer)).insert(piece)
    assert problems(drawing, tmp_path) == []


def test_ring_cell_without_licon_fails(tmp_path):
    drawing = Drawing("no_licon")
    guard_ring.ring(drawing, "ptap", 0, 0, 3, 2, clearance=0)
    drawing.top.shapes(drawing.layer_index("licon")).clear()
    assert "has no licon" in joined(problems(drawing, tmp_path))


def test_ring_cell_without_mcon_fails(tmp_path):
    drawing = Drawing("no_mcon")
    guard_ring.ring(drawing, "ptap", 0, 0, 3, 2, clearance=0)
    drawing.top.shapes(drawing.layer_index("mcon")).clear()
    assert "has no mcon" in joined(problems(drawing, tmp_path))


def test_two_rings_in_one_ring_cell_fail(tmp_path):
    drawing = Drawing("two_rings")
    guard_ring.ring(drawing, "ptap", 0, 0, 2, 2, clearance=0)
    guard_ring.ring(drawing, "ptap", 10, 0, 12, 2, clearance=0)
    assert "2 polygon(s)" in joined(problems(drawing, tmp_path))


def test_cell_with_neither_gate_nor_tap_fails(tmp_path):
    drawing = Drawing("metal_only")
    drawing.rect("met1", 0, 0, 1, 1)
    assert "neither a MOS gate nor a tap ring" in joined(problems(drawing, tmp_path))


# arrays in rings

@pytest.mark.parametrize("fingers, rows", [(1, 1), (4, 1), (3, 2)])
def test_ringed_array_passes(tmp_path, fingers, rows):
    drawing, _ = ringed("ringed", fingers=fingers, rows=rows)
    assert problems(drawing, tmp_path) == []


def test_ringed_array_in_ntap_passes(tmp_path):
    drawing, _ = ringed("ringed_ntap", tap="ntap", fingers=5)
    assert problems(drawing, tmp_path) == []


def test_missing_left_dummy_fails(tmp_path):
    drawing, _ = ringed("no_left", fingers=4, left=False)
    found = problems(drawing, tmp_path)
    assert len(found) == 1
    assert "row at y 0.000 to 1.000 um has no dummy at its left end: the gate at (0.450, 0.500) um has its poly" in found[0]


def test_missing_right_dummy_fails(tmp_path):
    drawing, _ = ringed("no_right", fingers=4, right=False)
    found = problems(drawing, tmp_path)
    assert len(found) == 1
    assert "has no dummy at its right end: the gate at (4.200, 0.500) um has its poly" in found[0]


@pytest.mark.parametrize("loose, box, expected", [
    ("poly", (0.36, 1.15, 0.54, 1.32), "has its poly loose from every ptap"),
    ("outer diffusion", (0.1, 0.4, 0.27, 0.57), "has its diffusion at (0.187, 0.500) um loose"),
    ("inner diffusion", (0.63, 0.4, 0.8, 0.57), "has its diffusion at (0.712, 0.500) um loose"),
])
def test_dummy_with_one_terminal_loose_fails(tmp_path, loose, box, expected):
    drawing, _ = ringed("one_loose", fingers=2)
    cut(drawing, "licon", kdb.DBox(*box))
    found = problems(drawing, tmp_path)
    assert len(found) == 1
    assert "no dummy at its left end" in found[0] and expected in found[0]


@pytest.mark.parametrize("reach, passes", [(0.0, True), (-0.005, False)])
def test_dummy_tie_that_just_reaches_the_ring(tmp_path, reach, passes):
    drawing = Drawing("reach")
    box, ties = draw_array(drawing, fingers=2)
    placed = guard_ring.ring(drawing, "ptap", box.left, box.bottom, box.right, box.top)
    tie(drawing, ties, placed.inner, reach=reach)
    found = problems(drawing, tmp_path)
    if passes:
        assert found == []
    else:
        assert len(found) == 2 and "left end" in found[0] and "right end" in found[1]


@pytest.mark.parametrize("implant, tap, body", [("nsdm", "ntap", "ptap"), ("psdm", "ptap", "ntap")])
def test_dummies_tied_to_a_tap_of_the_wrong_type_fail(tmp_path, implant, tap, body):
    drawing = Drawing("wrong_body")
    box, ties = draw_array(drawing, fingers=2, implant=implant)
    placed = guard_ring.ring(drawing, tap, box.left, box.bottom, box.right, box.top)
    tie(drawing, ties, placed.inner)
    found = problems(drawing, tmp_path)
    assert len(found) == 2
    assert all(f"loose from every {body}" in problem for problem in found)


def test_gate_without_a_select_implant_fails(tmp_path):
    drawing, _ = ringed("no_implant", fingers=2)
    drawing.top.shapes(drawing.layer_index("nsdm")).clear()
    found = problems(drawing, tmp_path)
    assert len(found) == 2
    assert all("covered by neither nsdm nor psdm, so its body tap can't be told" in problem for problem in found)


def test_missing_dummy_in_the_second_row_only_fails(tmp_path):
    drawing = Drawing("second_row")
    box, ties = draw_array(drawing, fingers=4, rows=2)
    placed = guard_ring.ring(drawing, "ptap", box.left, box.bottom, box.right, box.top)
    ties[3] = ties[3][:3] + (False,)
    tie(drawing, ties, placed.inner)
    found = problems(drawing, tmp_path)
    assert len(found) == 1 and "row at y 2.500 to 3.500 um has no dummy at its right end" in found[0]


def test_row_of_two_gates_fails(tmp_path):
    drawing, _ = ringed("two_gates", fingers=0)
    found = problems(drawing, tmp_path)
    assert len(found) == 1 and "has 2 gate(s), too few for a finger between two dummies" in found[0]


def test_horizontal_fingers_fail(tmp_path):
    drawing, _ = ringed("turned", fingers=3)
    drawing.top.transform(kdb.Trans(kdb.Trans.R90))
    found = problems(drawing, tmp_path)
    assert len(found) == 5
    assert all("is not a vertical finger" in problem and "its row can't be read" in problem for problem in found)


def test_ringed_array_with_a_gap_in_tap_only_fails(tmp_path):
    drawing, placed = ringed("array_gap_tap", fingers=4)
    cut(drawing, "tap", right_side_gap(placed))
    found = joined(problems(drawing, tmp_path))
    assert "open tap ring at (-0.680, -0.810) to (5.330, 2.080) um around 6 gate(s)" in found
    assert "open met1" not in found


def test_ringed_array_with_a_gap_in_met1_only_fails(tmp_path):
    drawing, placed = ringed("array_gap_met1", fingers=4)
    cut(drawing, "met1", right_side_gap(placed))
    found = problems(drawing, tmp_path)
    assert len(found) == 1 and "open met1 ring" in found[0]


def test_array_outside_its_ring_fails(tmp_path):
    drawing = Drawing("outside")
    box, ties = draw_array(drawing, fingers=3)
    guard_ring.ring(drawing, "ptap", box.left + 20, box.bottom, box.right + 20, box.top)
    found = joined(problems(drawing, tmp_path))
    assert "5 gate(s) outside every tap ring, the first at (0.450, 0.500) um" in found
    assert "no dummy at its left end" in found and "no dummy at its right end" in found


def test_one_array_in_its_ring_and_one_outside_fails(tmp_path):
    drawing, _ = ringed("half", fingers=3)
    draw_array(drawing, fingers=3, x=30, left=False, right=False)
    found = problems(drawing, tmp_path)
    assert len(found) == 3
    assert "5 gate(s) outside every tap ring, the first at (30.450, 0.500) um" in found[0]
    assert "no dummy at its left end: the gate at (30.450, 0.500) um" in found[1]
    assert "no dummy at its right end: the gate at (33.700, 0.500) um" in found[2]


@pytest.mark.parametrize("inner_first", [True, False])
@pytest.mark.parametrize("opened, expected", [("inner", "open met1 ring"), ("outer", "open met1 ring"), (None, None)])
def test_nested_rings_are_both_judged(tmp_path, inner_first, opened, expected):
    drawing = Drawing("nested")
    box, ties = draw_array(drawing, fingers=3)
    order = [("inner", 0.27), ("outer", 3.0)]
    if not inner_first:
        order.reverse()
    placed = {name: guard_ring.ring(drawing, "ptap", box.left, box.bottom, box.right, box.top, clearance=clearance)
              for name, clearance in order}
    tie(drawing, ties, placed["inner"].inner)
    if opened:
        cut(drawing, "met1", right_side_gap(placed[opened]))
    found = problems(drawing, tmp_path)
    if expected is None:
        assert found == []
    else:
        assert len(found) == 1 and expected in found[0]
        around = "5 gate(s)" if opened == "inner" else "its opening"
        assert found[0].endswith(around)


@pytest.mark.parametrize("inner_first", [True, False])
def test_wide_inner_ring_holds_the_gates(tmp_path, inner_first):
    # the inner ring has more tap area than the outer one, so only its outline tells them apart
    drawing = Drawing("wide_inner")
    box, ties = draw_array(drawing, fingers=3)
    order = [("inner", 0.27, 2.0), ("outer", 3.0, None)]
    if not inner_first:
        order.reverse()
    placed = {name: guard_ring.ring(drawing, "ptap", box.left, box.bottom, box.right, box.top,
                                    clearance=clearance, width=width)
              for name, clearance, width in order}
    assert drawing.region("tap").merged().count() == 2
    tie(drawing, ties, placed["inner"].inner)
    cut(drawing, "met1", right_side_gap(placed["inner"]))
    found = problems(drawing, tmp_path)
    assert len(found) == 1 and "open met1 ring" in found[0] and found[0].endswith("around 5 gate(s)")


# taps inside a ring

ROOMY = 2.0


def roomy(name, tap="ptap"):
    """A test array in a ring with room for taps between them; returns the drawing, the ring and the array box."""
    drawing = Drawing(name)
    box, ties = draw_array(drawing, fingers=2, implant="nsdm" if tap == "ptap" else "psdm")
    placed = guard_ring.ring(drawing, tap, box.left, box.bottom, box.right, box.top, clearance=ROOMY)
    tie(drawing, ties, placed.inner)
    return drawing, placed, box


def inner_tap(drawing, x, y, implant="psdm", join=None, reach=0.1):
    """A 1 by 0.4 um tap island at (x, y) with a licon under an li pad, run on li into join's left edge if given."""
    drawing.rect("tap", x, y, x + 1.0, y + 0.4)
    if implant:
        drawing.rect(implant, x - 0.125, y - 0.125, x + 1.125, y + 0.525)
    drawing.rect("licon", x + 0.4, y + 0.115, x + 0.57, y + 0.285)
    drawing.rect("li", x + 0.3, y + 0.05, x + 0.67, y + 0.35)
    if join is not None:
        drawing.rect("li", join.left - reach, y + 0.05, x + 0.67, y + 0.35)
    return f"({x:.3f}, {y:.3f}) to ({x + 1.0:.3f}, {y + 0.4:.3f}) um"


def ring_span(placed):
    box = placed.tap_outer
    return f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um"


def checked(drawing, tmp_path):
    notes = []
    found = layout_check.check_file(write(drawing, tmp_path), notes=notes)
    return found, notes


@pytest.mark.parametrize("reach, passes", [(0.0, True), (-0.005, False)])
def test_inner_tap_bridge_that_just_reaches_the_ring(tmp_path, reach, passes):
    drawing, placed, box = roomy("bridge_reach")
    where = inner_tap(drawing, box.left, box.bottom - 1.5, join=placed.inner, reach=reach)
    found, notes = checked(drawing, tmp_path)
    if passes:
        assert found == []
        assert notes[0].endswith(f"ptap ring at {ring_span(placed)} joins 1 of 1 inner ptap(s): pass")
    else:
        assert len(found) == 1
        assert found[0].endswith(f"the ptap at {where} inside the ptap ring at {ring_span(placed)} "
                                 f"is not joined to the ring through licon, li, mcon and metal")
        assert notes[0].endswith("joins 0 of 1 inner ptap(s): FAIL")


def test_inner_tap_joined_on_met1_passes(tmp_path):
    drawing, placed, box = roomy("bridge_met1")
    x, y = box.left, box.bottom - 1.5
    inner_tap(drawing, x, y)
    drawing.rect("mcon", x + 0.4, y + 0.115, x + 0.57, y + 0.285)
    drawing.rect("met1", placed.inner.left - 0.1, y + 0.02, x + 0.7, y + 0.38)
    found, notes = checked(drawing, tmp_path)
    assert found == [] and notes[0].endswith("joins 1 of 1 inner ptap(s): pass")


@pytest.mark.parametrize("tap, implant, required", [
    ("ptap", "nsdm", False), ("ptap", "psdm", True), ("ntap", "psdm", False), ("ntap", "nsdm", True)])
def test_only_inner_taps_of_the_ring_type_must_join(tmp_path, tap, implant, required):
    # the ntap ring fills its nwell over the loose tap, and that well must not count as a join
    drawing, placed, box = roomy("other_type", tap=tap)
    where = inner_tap(drawing, box.left, box.bottom - 1.5, implant=implant)
    found, notes = checked(drawing, tmp_path)
    if required:
        assert len(found) == 1 and found[0].endswith(f"the {tap} at {where} inside the {tap} ring at "
                                                     f"{ring_span(placed)} is not joined to the ring through "
                                                     f"licon, li, mcon and metal")
        assert notes[0].endswith(f"joins 0 of 1 inner {tap}(s): FAIL")
    else:
        assert found == []
        assert notes[0].endswith(f"{tap} ring at {ring_span(placed)} holds no inner {tap}: pass")


@pytest.mark.parametrize("loose_first", [True, False])
@pytest.mark.parametrize("loose_side", ["left", "right"])
def test_two_inner_taps_with_one_loose_fail(tmp_path, loose_first, loose_side):
    drawing, placed, box = roomy("one_of_two")
    y = box.bottom - 1.5
    spots = {"left": box.left, "right": box.right - 1.0}
    order = [(loose_side, None), ("right" if loose_side == "left" else "left", placed.inner)]
    if not loose_first:
        order.reverse()
    where = {}
    for side, join in order:
        if join is not None and side == "right":
            # the right tap joins the right side of the ring, so its li does not cross the left tap
            where[side] = inner_tap(drawing, spots[side], y)
            drawing.rect("li", spots[side] + 0.3, y + 0.05, placed.inner.right + 0.1, y + 0.35)
        else:
            where[side] = inner_tap(drawing, spots[side], y, join=join)
    found, notes = checked(drawing, tmp_path)
    assert len(found) == 1
    assert f"the ptap at {where[loose_side]} inside the ptap ring" in found[0]
    assert notes[0].endswith("joins 1 of 2 inner ptap(s): FAIL")


@pytest.mark.parametrize("inner_first", [True, False])
def test_inner_taps_are_judged_by_the_innermost_ring(tmp_path, inner_first):
    drawing = Drawing("nested_taps")
    box, ties = draw_array(drawing, fingers=2)
    order = [("inner", ROOMY), ("outer", 5.0)]
    if not inner_first:
        order.reverse()
    placed = {name: guard_ring.ring(drawing, "ptap", box.left, box.bottom, box.right, box.top, clearance=clearance)
              for name, clearance in order}
    tie(drawing, ties, placed["inner"].inner)
    inner_tap(drawing, box.left, box.bottom - 1.5, join=placed["inner"].inner)
    between = inner_tap(drawing, box.left, box.bottom - 4.0)
    found, notes = checked(drawing, tmp_path)

    # the rings are not joined to each other, and the tap inside the inner one needs only that one
    assert len(found) == 1
    assert found[0].endswith(f"the ptap at {between} inside the ptap ring at {ring_span(placed['outer'])} "
                             f"is not joined to the ring through licon, li, mcon and metal")
    lines = sorted(note.split(": ", 2)[2] for note in notes)
    assert lines == sorted([f"ptap ring at {ring_span(placed['inner'])} joins 1 of 1 inner ptap(s): pass",
                            f"ptap ring at {ring_span(placed['outer'])} joins 0 of 1 inner ptap(s): FAIL"])


def test_inner_tap_with_no_select_implant_fails(tmp_path):
    drawing, placed, box = roomy("untyped_tap")
    where = inner_tap(drawing, box.left, box.bottom - 1.5, implant=None, join=placed.inner)
    found, notes = checked(drawing, tmp_path)
    assert len(found) == 1
    assert found[0].endswith(f"the tap at {where} inside the ptap ring at {ring_span(placed)} is covered by "
                             f"neither nsdm nor psdm, so it can't be told whether it must join the ring")
    assert notes[0].endswith("holds no inner ptap: FAIL")


def test_ring_whose_net_cannot_be_traced_fails(tmp_path, monkeypatch):
    drawing, placed, box = roomy("untraced")
    inner_tap(drawing, box.left, box.bottom - 1.5, join=placed.inner)
    monkeypatch.setattr(layout_check.CellShapes, "net_at", lambda shapes, layer, point: None)
    found, notes = checked(drawing, tmp_path)
    assert found[-1].endswith(f"the net of the ptap ring at {ring_span(placed)} can't be traced")
    assert notes[0].endswith("has no net: FAIL")


def test_ring_with_no_select_implant_fails(tmp_path):
    drawing, placed, box = roomy("untyped_ring")
    inner_tap(drawing, box.left, box.bottom - 1.5, join=placed.inner)
    drawing.top.shapes(drawing.layer_index("psdm")).clear()
    found, notes = checked(drawing, tmp_path)
    assert any(problem.endswith(f"the tap ring at {ring_span(placed)} is covered by neither nsdm nor psdm, "
                                f"so its inner taps can't be judged") for problem in found)
    assert notes[0].endswith(f"tap ring at {ring_span(placed)} has no select implant: FAIL")


# bare arrays

def body_tap(drawing, box, ties):
    """Tap strips either side of a bare array, with every requested tie run to the nearer one on li."""
    for side, bottom, edge, tied in ties:
        if side == "left":
            tap = kdb.DBox(box.left - 1.0, box.bottom, box.left - 0.6, box.top)
            strip = (tap.right - 0.05, edge)
        else:
            tap = kdb.DBox(box.right + 0.6, box.bottom, box.right + 1.0, box.top)
            strip = (edge, tap.left + 0.05)
        drawing.rect("tap", tap.left, tap.bottom, tap.right, tap.top)
        drawing.rect("psdm", tap.left - 0.125, tap.bottom - 0.125, tap.right + 0.125, tap.top + 0.125)
        drawing.rect("licon", tap.left + 0.1, tap.bottom + 0.1, tap.left + 0.27, tap.bottom + 0.27)
        drawing.rect("li", tap.left, tap.bottom, tap.right, tap.top)
        if tied:
            drawing.rect("li", strip[0], bottom + 1.11, strip[1], bottom + 1.36)


@pytest.mark.parametrize("left, right, expected", [
    (True, True, None), (False, True, "left end"), (True, False, "right end")])
def test_bare_array_with_no_ring(tmp_path, left, right, expected):
    drawing = Drawing("bare")
    box, ties = draw_array(drawing, fingers=4, left=left, right=right)
    body_tap(drawing, box, ties)
    found = problems(drawing, tmp_path, ring=False)
    if expected is None:
        assert found == []
    else:
        assert len(found) == 1 and expected in found[0]


def test_bare_array_with_taps_of_no_implant_fails(tmp_path):
    drawing = Drawing("bare_no_psdm")
    box, ties = draw_array(drawing, fingers=4)
    body_tap(drawing, box, ties)
    drawing.top.shapes(drawing.layer_index("psdm")).clear()
    found = problems(drawing, tmp_path, ring=False)
    assert len(found) == 2 and all("loose from every ptap" in problem for problem in found)


def test_bare_array_fails_the_ring_rule(tmp_path):
    drawing = Drawing("bare_ringed")
    box, ties = draw_array(drawing, fingers=4)
    body_tap(drawing, box, ties)
    assert "outside every tap ring" in joined(problems(drawing, tmp_path))


def test_ring_cell_with_no_ring_option_fails(tmp_path):
    built = guard_ring.draw("ring", "ptap", 4, 3)
    assert "leaves nothing to check" in joined(problems(built.drawing, tmp_path, ring=False))


# cells from the generators

def first_gate(drawing, last=False):
    """The leftmost (or rightmost) gate of the bottom row of a drawing."""
    gates = (drawing.region("poly") & drawing.region("diff")).merged()
    bottom = min(gate.bbox().bottom for gate in gates.each())
    row = [gate for gate in gates.each() if gate.bbox().bottom == bottom]
    return kdb.Region(sorted(row, key=lambda gate: gate.bbox().left)[-1 if last else 0])


def drop_licons(drawing, over):
    """Remove every licon that touches a region."""
    licons = drawing.region("licon").merged()
    index = drawing.layer_index("licon")
    drawing.top.shapes(index).clear()
    drawing.top.shapes(index).insert(licons.not_interacting(over))


def test_generated_arrays_pass_with_no_ring(tmp_path):
    for device in ("nfet_01v8", "pfet_g5v0d10v5"):
        built = mos_array.draw(f"real_{device}", device, 0.42 if device == "nfet_01v8" else 1.0,
                               0.15 if device == "nfet_01v8" else 0.5, fingers=2, rows=2)
        assert problems(built.drawing, tmp_path, ring=False) == []


def test_generated_array_with_its_left_dummy_poly_loose_fails(tmp_path):
    built = mos_array.draw("real_poly", "nfet_01v8", 0.42, 0.15, fingers=2, rows=2)
    drawing = built.drawing
    gate = first_gate(drawing)
    pad = drawing.region("poly").merged().interacting(gate) - drawing.region("diff")
    drop_licons(drawing, pad)
    found = problems(drawing, tmp_path, ring=False)
    assert len(found) == 1
    assert "has no dummy at its left end" in found[0] and "has its poly loose from every ptap" in found[0]


def test_generated_array_with_its_right_dummy_diffusion_loose_fails(tmp_path):
    built = mos_array.draw("real_sd", "nfet_01v8", 0.42, 0.15, fingers=2, rows=2)
    drawing = built.drawing
    gate = first_gate(drawing, last=True)
    pieces = (drawing.region("diff") - drawing.region("poly")).merged().interacting(gate)
    outer = max(pieces.each(), key=lambda piece: piece.bbox().left)
    drop_licons(drawing, kdb.Region(outer))
    found = problems(drawing, tmp_path, ring=False)
    assert len(found) == 1
    assert "has no dummy at its right end" in found[0] and "has its diffusion at" in found[0]
    assert "its poly" not in found[0]


def test_generated_array_turned_fails(tmp_path):
    built = mos_array.draw("real_turned", "nfet_01v8", 0.42, 0.15, fingers=1)
    built.drawing.top.transform(kdb.Trans(kdb.Trans.R270))
    found = problems(built.drawing, tmp_path, ring=False)
    assert len(found) == 3 and all("not a vertical finger" in problem for problem in found)


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_generated_ringed_array_passes_and_fails_with_a_gap(tmp_path, device):
    drawing = ringed_array.draw(f"real_{device}", device, 0.42, 0.15, fingers=2, rows=2).drawing
    assert problems(drawing, tmp_path) == []
    ring = next(polygon for polygon in drawing.region("tap").merged().each() if polygon.holes())
    hole = kdb.Polygon(list(ring.each_point_hole(0))).bbox()
    middle = hole.center().y
    gap = kdb.Box(hole.right - 10, middle - 150, ring.bbox().right + 10, middle + 150).to_dtype(drawing.layout.dbu)
    for layer in ("tap", "li", "met1"):
        cut(drawing, layer, gap)
    found = problems(drawing, tmp_path)
    assert len(found) == 1 and "open tap ring at" in found[0] and found[0].endswith("around 8 gate(s)")


def tap_spans(drawing, box):
    """Tap polygons inside a box, each as the check prints its span."""
    dbu = drawing.layout.dbu
    inside = drawing.region("tap").merged() & kdb.Region(box.to_itype(dbu))
    boxes = sorted((polygon.bbox() for polygon in inside.each()), key=lambda b: (b.left, b.bottom))
    return [f"({b.left * dbu:.3f}, {b.bottom * dbu:.3f}) to ({b.right * dbu:.3f}, {b.top * dbu:.3f}) um"
            for b in boxes]


BRIDGED = [("nfet_01v8", 0.42, 0.15, 2, 1, "ptap"), ("pfet_01v8", 1.0, 0.15, 3, 2, "ntap"),
           ("pfet_g5v0d10v5", 2.0, 0.5, 4, 2, "ntap")]


@pytest.mark.parametrize("device, w, l, fingers, rows, tap", BRIDGED)
def test_generated_ringed_array_joins_its_body_taps(tmp_path, device, w, l, fingers, rows, tap):
    drawing = ringed_array.draw(f"bridged_{device}", device, w, l, fingers=fingers, rows=rows,
                                straps_given=wiring.Straps(1, w)).drawing
    found, notes = checked(drawing, tmp_path)
    assert found == []
    assert len(notes) == 1 and notes[0].endswith(f"joins {rows + 1} of {rows + 1} inner {tap}(s): pass")


@pytest.mark.parametrize("device, w, l, fingers, rows, tap", BRIDGED)
def test_generated_ringed_array_without_its_bridge_fails(tmp_path, device, w, l, fingers, rows, tap):
    # the cell as ringed_array draws it, less the met1 join from B to the ring
    drawing = Drawing(f"unbridged_{device}")
    placed = mos_array.place(drawing, device, w, l, fingers=fingers, rows=rows)
    placed_ring = guard_ring.around(drawing, placed, tap, thick=device.endswith("g5v0d10v5"))
    found, notes = checked(drawing, tmp_path)
    spans = tap_spans(drawing, placed.bbox)
    assert len(spans) == rows + 1
    assert found == [f"{tmp_path / drawing.name}.gds: {drawing.name}: the {tap} at {span} inside the {tap} ring at "
                     f"{ring_span(placed_ring)} is not joined to the ring through licon, li, mcon and metal"
                     for span in spans]
    assert notes == [f"{tmp_path / drawing.name}.gds: {drawing.name}: {tap} ring at {ring_span(placed_ring)} "
                     f"joins 0 of {rows + 1} inner {tap}(s): FAIL"]


# files

def test_missing_file_fails(tmp_path):
    found = layout_check.check_file(tmp_path / "absent.gds")
    assert found == [f"{tmp_path / 'absent.gds'}: no such file"]


def test_folder_given_as_a_file_fails(tmp_path):
    assert layout_check.check_file(tmp_path) == [f"{tmp_path}: not a file"]


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert layout_check.check_file(path) == [f"{path}: file is empty"]


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 20)
    found = layout_check.check_file(path)
    assert len(found) == 1 and found[0].startswith(f"{path}: can't be read as a layout")


def test_gds_with_an_empty_cell_fails(tmp_path):
    drawing = Drawing("blank")
    found = problems(drawing, tmp_path)
    assert found == [f"{tmp_path / 'blank.gds'}: blank: the cell is empty"]


def test_gds_with_no_cell_fails(tmp_path):
    layout = kdb.Layout()
    path = tmp_path / "no_cell.gds"
    layout.write(str(path))
    assert layout_check.check_file(path) == [f"{path}: holds no cell"]


# command

def test_command_exits_zero_only_when_every_file_passes(tmp_path, capsys):
    good = write(guard_ring.draw("good", "ptap", 3, 3).drawing, tmp_path)
    drawing = Drawing("bad")
    placed = guard_ring.ring(drawing, "ptap", 0, 0, 3, 2, clearance=0)
    cut(drawing, "tap", right_side_gap(placed))
    bad = write(drawing, tmp_path)
    before = sorted(tmp_path.iterdir())

    assert layout_check.main([str(good)]) == 0
    assert layout_check.main([str(good), str(bad)]) == 1
    assert layout_check.main([str(bad), str(good)]) == 1
    assert layout_check.main([str(good), str(tmp_path / "absent.gds")]) == 1
    out = capsys.readouterr().out
    assert f"FAIL {bad}: bad: open tap ring" in out
    assert f"FAIL {tmp_path / 'absent.gds'}: no such file" in out
    assert sorted(tmp_path.iterdir()) == before


def test_command_prints_a_line_for_every_ring(tmp_path, capsys):
    good = write(ringed_array.draw("bridged", "nfet_01v8", 0.42, 0.15, fingers=2,
                             straps_given=wiring.Straps(1, 0.42)).drawing, tmp_path)
    drawing = Drawing("unbridged")
    placed = mos_array.place(drawing, "nfet_01v8", 0.42, 0.15, fingers=2)
    placed_ring = guard_ring.around(drawing, placed, "ptap")
    bad = write(drawing, tmp_path)

    assert layout_check.main([str(good), str(bad)]) == 1
    lines = [line for line in capsys.readouterr().out.splitlines() if not line.startswith("structure ")]
    span = ring_span(placed_ring)
    assert lines[0] == f"ring {good}: bridged: ptap ring at {span} joins 2 of 2 inner ptap(s): pass"
    assert lines[1] == f"pass {good}"
    assert lines[2] == f"ring {bad}: unbridged: ptap ring at {span} joins 0 of 2 inner ptap(s): FAIL"
    assert all(line.startswith(f"FAIL {bad}: unbridged: the ptap at") for line in lines[3:5])
    assert lines[5:] == ["layout_check: 1 of 2 file(s) failed"]


def test_command_without_files_is_refused(capsys):
    with pytest.raises(SystemExit) as stop:
        layout_check.main([])
    assert stop.value.code != 0


# fault patch

def patched_copy(tmp_path, name):
    """A copy of the letra package with one fault patch applied."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "letra", copy / "letra", ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / name
    assert "deliberate test bug" in patch.read_text().splitlines()[0]
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(patch)], cwd=copy, check=True)
    return copy


def test_guard_ring_gap_patch_opens_every_ring(tmp_path):
    copy = patched_copy(tmp_path, "guard_ring_gap.patch")
    script = (
        "import sys\n"
        "from letra.cells import guard_ring, ringed_array\n"
        "guard_ring.draw('opened', 'ptap', 4, 3).drawing.write(sys.argv[1])\n"
        "ringed_array.draw('opened_array', 'nfet_01v8', 0.42, 0.15, fingers=2).drawing.write(sys.argv[2])\n"
        "from letra.cells import diff_pair, cascode_mirror\n"
        "diff_pair.draw('opened_pair', 'nfet_01v8', 2, 0.5, fingers=4).drawing.write(sys.argv[3])\n"
        "cascode_mirror.draw('opened_mirror', 'pfet_01v8', 2, 1, ratio=2).drawing.write(sys.argv[4])\n"
    )
    paths = [tmp_path / f"{name}.gds" for name in ("opened", "opened_array", "opened_pair", "opened_mirror")]
    subprocess.run([sys.executable, "-c", script, *map(str, paths)], cwd=copy, check=True)
    result = subprocess.run([sys.executable, "-m", "letra.layout_check", *map(str, paths)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    ring, array, pair, mirror = paths
    assert f"FAIL {ring}: opened: open tap ring" in result.stdout
    assert f"FAIL {array}: opened_array: open tap ring at" in result.stdout
    assert f"FAIL {pair}: opened_pair: open tap ring at" in result.stdout
    assert f"FAIL {mirror}: opened_mirror: open tap ring at" in result.stdout
    assert "layout_check: 4 of 4 file(s) failed" in result.stdout


def test_no_bridge_patch_leaves_the_body_taps_loose(tmp_path):
    copy = patched_copy(tmp_path, "ringed_array_no_bridge.patch")
    script = (
        "import sys\n"
        "from letra.cells import ringed_array\n"
        "ringed_array.draw('unbridged', 'pfet_g5v0d10v5', 2, 0.5, fingers=4, rows=2).drawing.write(sys.argv[1])\n"
    )
    array = tmp_path / "unbridged.gds"
    subprocess.run([sys.executable, "-c", script, str(array)], cwd=copy, check=True)
    result = subprocess.run([sys.executable, "-m", "letra.layout_check", str(array)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert f"ring {array}: unbridged: ntap ring at" in result.stdout
    assert "joins 0 of 3 inner ntap(s): FAIL" in result.stdout
    assert result.stdout.count(f"FAIL {array}: unbridged: the ntap at") == 3
    assert result.stdout.count("is not joined to the ring through licon, li, mcon and metal") == 3
