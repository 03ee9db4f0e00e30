import klayout.db as kdb
import pytest

from letra import layout_check
from letra.cells import cascode_mirror, diff_pair, guard_ring, mos_array, ringed_array
from letra.layout import Drawing
from letra.rules import rule, snap


# two arrays in one ring
#
# Each array is drawn by mos_array.place with its own spines. A pair joins the two S spines
# and a mirror the two G spines, each by met1 run up over the arrays' tops, so the join
# crosses nothing.

def two_arrays(name, join=None, fingers=(2, 2), device="nfet_01v8"):
    drawing = Drawing(name)
    first = mos_array.place(drawing, device, 0.42, 0.15, fingers=fingers[0])
    second = mos_array.place(drawing, device, 0.42, 0.15, fingers=fingers[1],
                             x=snap(first.bbox.right + 1.0))
    box = first.bbox + second.bbox
    if join is not None:
        spine = rule("m1.1") * 3
        top = snap(box.top + 0.5)
        for port in (first.ports[join], second.ports[join]):
            drawing.rect("met1", port.left, port.top - 0.01, port.left + spine, top + spine)
        drawing.rect("met1", first.ports[join].left, top, second.ports[join].left + spine, top + spine)
        box += kdb.DBox(box.left, box.bottom, box.right, top + spine)
    tap = "ptap" if device.startswith("n") else "ntap"
    placed = guard_ring.around(drawing, box, tap)
    for array in (first, second):
        ringed_array.join_body(drawing, array.ports["B"], placed)
    return drawing, placed


class Ring:
    """Inner and outer edges of the one closed tap ring of a drawing."""

    def __init__(self, drawing):
        dbu = drawing.layout.dbu
        (ring,) = [polygon for polygon in drawing.region("tap").merged().each() if polygon.holes()]
        self.inner = kdb.Polygon(list(ring.each_point_hole(0))).bbox().to_dtype(dbu)
        self.tap_outer = ring.bbox().to_dtype(dbu)


def real_pair(name):
    drawing = diff_pair.draw(name, "nfet_01v8", 2, 0.5, fingers=4).drawing
    return drawing, Ring(drawing)


def write(drawing, tmp_path):
    path = tmp_path / f"{drawing.name}.gds"
    drawing.write(path)
    return path


def run(drawing, tmp_path, expect=None):
    structures = []
    found = layout_check.check_file(write(drawing, tmp_path), expect=expect, structures=structures)
    return found, structures


def side_gap(placed, side, gap):
    """A box across one side of a ring, gap wide along that side, at its middle."""
    inner, outer = placed.inner, placed.tap_outer
    middle_x, middle_y = snap(inner.center().x), snap(inner.center().y)
    half = gap / 2
    return {
        "left": kdb.DBox(outer.left - 0.01, middle_y - half, inner.left + 0.01, middle_y + half),
        "right": kdb.DBox(inner.right - 0.01, middle_y - half, outer.right + 0.01, middle_y + half),
        "bottom": kdb.DBox(middle_x - half, outer.bottom - 0.01, middle_x + half, inner.bottom + 0.01),
        "top": kdb.DBox(middle_x - half, inner.top - 0.01, middle_x + half, outer.top + 0.01),
    }[side]


def cut(drawing, layer, box):
    index = drawing.layer_index(layer)
    kept = drawing.region(layer) - kdb.Region(box.to_itype(drawing.layout.dbu))
    drawing.top.shapes(index).clear()
    drawing.top.shapes(index).insert(kept)


# naming

def test_drawn_pair_is_named_and_meets_its_expectation(tmp_path):
    drawing, _ = real_pair("pair")
    found, structures = run(drawing, tmp_path, expect="pair")
    assert found == []
    assert len(structures) == 1
    assert ": pair: 2 device(s) of 4 + 4 finger(s) and 8 dummy finger(s) in 2 row(s) inside the tap ring" in structures[0]
    assert structures[0].endswith(": pass")


def test_drawn_mirror_is_named(tmp_path):
    drawing = cascode_mirror.draw("mirror", "nfet_01v8", 1, 0.5, ratio=2).drawing
    found, structures = run(drawing, tmp_path, expect="mirror")
    assert found == []
    assert ": mirror: 4 device(s)" in structures[0] and structures[0].endswith(": pass")


def test_pair_side_by_side_has_no_common_centroid(tmp_path):
    drawing, _ = two_arrays("apart_pair", join="S")
    found, structures = run(drawing, tmp_path, expect="pair")
    assert ": pair: 2 device(s) of 2 + 2 finger(s)" in structures[0] and structures[0].endswith(": FAIL")
    assert len(found) == 1 and "pair without a common centroid: its devices centre at" in found[0]


def test_mirror_side_by_side_has_no_common_centroid(tmp_path):
    drawing, _ = two_arrays("apart_mirror", join="G")
    found, structures = run(drawing, tmp_path, expect="mirror")
    assert ": mirror: 2 device(s)" in structures[0]
    assert len(found) == 1 and "not on one centroid" in found[0]


@pytest.mark.parametrize("fingers", [(2, 4), (4, 2)])
def test_unequal_pair_fails_in_either_order(tmp_path, fingers):
    drawing, _ = two_arrays("uneven", join="S", fingers=fingers)
    found, structures = run(drawing, tmp_path, expect="pair")
    assert "of 4 + 2 finger(s)" in structures[0]
    assert any("pair of unequal devices" in problem for problem in found)


def test_two_unrelated_devices_are_no_pair(tmp_path):
    drawing, _ = two_arrays("apart")
    found, structures = run(drawing, tmp_path, expect="pair")
    assert ": group of 2 unrelated device(s)" in structures[0]
    assert len(found) == 1 and found[0].endswith("holds no pair (found 1 structure(s) of gates, none of them a pair)")


def test_array_is_no_pair(tmp_path):
    drawing = ringed_array.draw("single", "nfet_01v8", 0.42, 0.15, fingers=2).drawing
    found, structures = run(drawing, tmp_path, expect="pair")
    assert ": array: 1 device(s) of 2 finger(s)" in structures[0]
    assert "holds no pair" in found[0]


def test_unknown_expectation_is_refused(tmp_path):
    drawing, _ = real_pair("pair_unknown")
    with pytest.raises(ValueError, match="unknown structure 'pairs'"):
        layout_check.check_file(write(drawing, tmp_path), expect="pairs")


# ring gaps of one least spacing

GAPS = {"tap": ("difftap.3", "open tap ring"), "li": ("li.3", "open li ring"), "met1": ("m1.2", "open met1 ring")}


@pytest.mark.parametrize("layer", list(GAPS))
@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_gap_of_one_spacing_in_each_side_fails(tmp_path, side, layer):
    drawing, placed = real_pair(f"gap_{side}_{layer}")
    spacing, expected = GAPS[layer]
    cut(drawing, layer, side_gap(placed, side, rule(spacing)))
    found, structures = run(drawing, tmp_path, expect="pair")
    assert any(expected in problem for problem in found), found
    assert structures[-1].endswith(": FAIL")


# end dummies

def end_gate(drawing, last=False):
    gates = (drawing.region("poly") & drawing.region("diff")).merged()
    return kdb.Region(sorted(gates.each(), key=lambda gate: gate.bbox().left)[-1 if last else 0])


@pytest.mark.parametrize("side", ["left", "right"])
def test_pair_missing_an_end_dummy_fails(tmp_path, side):
    drawing, _ = real_pair(f"loose_{side}")
    gate = end_gate(drawing, last=side == "right")
    pad = drawing.region("poly").merged().interacting(gate) - drawing.region("diff")
    licons = drawing.region("licon").merged()
    index = drawing.layer_index("licon")
    drawing.top.shapes(index).clear()
    drawing.top.shapes(index).insert(licons.not_interacting(pad))
    found, structures = run(drawing, tmp_path, expect="pair")
    assert len(found) == 1 and f"has no dummy at its {side} end" in found[0]
    assert structures[0].endswith(": FAIL")


# files with an expectation

def test_bad_files_fail_with_an_expectation(tmp_path, capsys):
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 20)
    ring = write(guard_ring.draw("ring_only", "ptap", 3, 3).drawing, tmp_path)
    for path in (tmp_path / "absent.gds", empty, garbled, ring):
        assert layout_check.main(["--expect", "pair", str(path)]) == 1
    out = capsys.readouterr().out
    assert f"FAIL {tmp_path / 'absent.gds'}: no such file" in out
    assert f"FAIL {empty}: file is empty" in out
    assert f"FAIL {garbled}: can't be read as a layout" in out
    assert f"FAIL {ring}: ring_only: holds no pair (found 0 structure(s) of gates" in out


def test_command_prints_each_structure_with_its_verdict(tmp_path, capsys):
    good, _ = real_pair("pair_good")
    bad, placed = real_pair("pair_gap")
    cut(bad, "met1", side_gap(placed, "top", rule("m1.2")))
    paths = [write(good, tmp_path), write(bad, tmp_path)]
    assert layout_check.main(["--expect", "pair", *map(str, paths)]) == 1
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("structure ")]
    assert len(lines) == 2
    assert lines[0].startswith(f"structure {paths[0]}: pair_good: pair:") and lines[0].endswith(": pass")
    assert lines[1].startswith(f"structure {paths[1]}: pair_gap: pair:") and lines[1].endswith(": FAIL")


# passive cells

def passive(drawing, tmp_path):
    notes = []
    found = layout_check.check_file(write(drawing, tmp_path), notes=notes, passive=True)
    return found, notes


def test_pnp_passes_as_a_passive_cell(tmp_path):
    from letra.cells import pnp
    found, notes = passive(pnp.draw("pnp_small", 0.68).drawing, tmp_path)
    assert found == []
    assert [note.split(": ")[-1] for note in notes] == ["pass", "pass"]


@pytest.mark.parametrize("layer, expected", [("tap", "open tap ring"), ("met1", "open met1 ring")])
def test_passive_cell_with_an_opened_ring_fails(tmp_path, layer, expected):
    drawing = Drawing("opened_passive")
    placed = guard_ring.ring(drawing, "ptap", 0, 0, 4, 3, clearance=0)
    cut(drawing, layer, side_gap(placed, "left", rule("difftap.3")))
    found, _ = passive(drawing, tmp_path)
    assert any(expected in problem for problem in found), found


def test_passive_cell_with_a_gate_fails(tmp_path):
    drawing, _ = two_arrays("gated", join="S")
    found, _ = passive(drawing, tmp_path)
    assert len(found) == 1 and "holds 8 MOS gate(s)" in found[0] and "--passive refuses" in found[0]


def test_passive_cell_without_taps_passes(tmp_path):
    drawing = Drawing("plate")
    drawing.rect("met3", 0, 0, 5, 5)
    assert passive(drawing, tmp_path) == ([], [])


def test_passive_takes_no_expectation(tmp_path, capsys):
    path = write(guard_ring.draw("ring_passive", "ptap", 3, 3).drawing, tmp_path)
    with pytest.raises(ValueError, match="passive cells"):
        layout_check.check_file(path, expect="pair", passive=True)
    with pytest.raises(SystemExit):
        layout_check.main(["--passive", "--no-ring", str(path)])


def test_passive_cell_with_a_loose_tap_fails(tmp_path):
    drawing = Drawing("loose_tap")
    drawing.rect("tap", 0, 0, 1, 1)
    drawing.rect("psdm", -0.2, -0.2, 1.2, 1.2)
    found, _ = passive(drawing, tmp_path)
    assert len(found) == 1 and found[0].endswith("open tap ring: the tap at (0.000, 0.000) to (1.000, 1.000) um closes no ring")


@pytest.mark.parametrize("drawn", ["pair", "mirror"])
def test_inner_dummy_of_a_run_is_judged(tmp_path, drawn):
    if drawn == "pair":
        drawing, _ = real_pair("inner_pair")
    else:
        drawing = cascode_mirror.draw("inner_mirror", "nfet_01v8", 1, 0.5, ratio=2).drawing
    gates = (drawing.region("poly") & drawing.region("diff")).merged()
    bottom = min(gate.bbox().bottom for gate in gates.each())
    row = sorted((gate for gate in gates.each() if gate.bbox().bottom == bottom), key=lambda gate: gate.bbox().left)
    islands = [drawing.region("diff").merged().interacting(kdb.Region(gate)).bbox() for gate in row]
    widest = max(range(len(row) - 1), key=lambda k: islands[k + 1].left - islands[k].right)
    gate = kdb.Region(row[widest])
    pad = drawing.region("poly").merged().interacting(gate) - drawing.region("diff")
    licons = drawing.region("licon").merged()
    index = drawing.layer_index("licon")
    drawing.top.shapes(index).clear()
    drawing.top.shapes(index).insert(licons.not_interacting(pad))
    found, structures = run(drawing, tmp_path)
    assert len(found) == 1 and ", run at x" in found[0] and "has no dummy at its right end" in found[0]
    assert structures[0].endswith(": FAIL")


@pytest.mark.parametrize("side, layer", [("left", "licon"), ("top", "mcon"), ("right", "licon"), ("bottom", "mcon")])
def test_ring_side_without_contacts_fails(tmp_path, side, layer):
    drawing, ring = real_pair(f"bare_{side}")
    inner, outer = ring.inner, ring.tap_outer
    band = {
        "left": kdb.DBox(outer.left, outer.bottom, inner.left, outer.top),
        "right": kdb.DBox(inner.right, outer.bottom, outer.right, outer.top),
        "bottom": kdb.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
        "top": kdb.DBox(outer.left, inner.top, outer.right, outer.top),
    }[side]
    kept = drawing.region(layer).not_interacting(kdb.Region(band.to_itype(drawing.layout.dbu)))
    index = drawing.layer_index(layer)
    drawing.top.shapes(index).clear()
    drawing.top.shapes(index).insert(kept)
    found, _ = run(drawing, tmp_path)
    assert any(f"the {side} side of the tap ring at" in problem and f"has no {layer}" in problem for problem in found), found


def test_pair_side_by_side_is_only_named_without_an_expectation(tmp_path):
    drawing, _ = two_arrays("apart_unexpected", join="S")
    found, structures = run(drawing, tmp_path)
    assert found == [] and ": pair: 2 device(s)" in structures[0] and structures[0].endswith(": pass")
