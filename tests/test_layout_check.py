import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from letra import layout_check
from letra.cells import guard_ring
from letra.layout import Drawing

ROOT = Path(__file__).resolve().parent.parent
PITCH = 0.5
ROW_HEIGHT = 2.5


# test arrays
#
# Fingers are drawn to be read, not to pass DRC: vertical poly over one diffusion
# strip per row, a poly licon above each finger, and li from a dummy's licon out
# to the left or right. The li is cut short of the tap unless a tie is asked for.

def draw_array(drawing, fingers=3, rows=1, x=0.0, y=0.0, left=True, right=True):
    width = 0.3 + fingers * PITCH
    ties = []
    for row in range(rows):
        bottom = y + row * ROW_HEIGHT
        drawing.rect("diff", x, bottom, x + width, bottom + 1)
        for finger in range(fingers):
            gate = x + 0.3 + finger * PITCH
            drawing.rect("poly", gate, bottom - 0.13, gate + 0.15, bottom + 1.4)
            drawing.rect("licon", gate - 0.01, bottom + 1.15, gate + 0.16, bottom + 1.32)
            drawing.rect("li", gate - 0.05, bottom + 1.11, gate + 0.2, bottom + 1.36)
        first = x + 0.3
        last = x + 0.3 + (fingers - 1) * PITCH
        ties.append(("left", bottom, first, left))
        ties.append(("right", bottom, last, right))
    return kdb.DBox(x, y - 0.13, x + width, y + (rows - 1) * ROW_HEIGHT + 1.4), ties


def tie(drawing, ties, inner):
    """li from each dummy licon to the ring's inner edge, and on into the tap when tied."""
    for side, bottom, gate, tied in ties:
        reach = 0.1 if tied else -0.2
        if side == "left":
            drawing.rect("li", inner.left - reach, bottom + 1.11, gate, bottom + 1.36)
        else:
            drawing.rect("li", gate + 0.15, bottom + 1.11, inner.right + reach, bottom + 1.36)


def ringed(name, tap="ptap", **array):
    drawing = Drawing(name)
    box, ties = draw_array(drawing, **array)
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


def test_ring_cell_with_a_gap_in_tap_only_fails(tmp_path):
    drawing = Drawing("gap_tap")
    placed = guard_ring.ring(drawing, "ptap", 0, 0, 3, 2, clearance=0)
    cut(drawing, "tap", right_side_gap(placed))
    found = problems(drawing, tmp_path)
    assert len(found) == 1 and "open tap ring" in found[0]
    assert found[0].startswith(str(tmp_path / "gap_tap.gds"))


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


def test_ring_cell_with_a_gap_in_met1_only_fails(tmp_path):
    drawing = Drawing("gap_met1")
    placed = guard_ring.ring(drawing, "ntap", 0, 0, 3, 2, clearance=0)
    cut(drawing, "met1", right_side_gap(placed))
    found = problems(drawing, tmp_path)
    assert len(found) == 1 and "open met1 ring" in found[0]


def test_ring_cell_with_a_gap_in_li_only_fails(tmp_path):
    drawing = Drawing("gap_li")
    placed = guard_ring.ring(drawing, "ptap", 0, 0, 3, 2, clearance=0)
    cut(drawing, "li", right_side_gap(placed))
    assert "open li ring" in joined(problems(drawing, tmp_path))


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

@pytest.mark.parametrize("fingers, rows", [(3, 1), (6, 1), (4, 2)])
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
    assert "no dummy at its left end" in found[0] and "(0.375, 0.500) um" in found[0]


def test_missing_right_dummy_fails(tmp_path):
    drawing, _ = ringed("no_right", fingers=4, right=False)
    found = problems(drawing, tmp_path)
    assert len(found) == 1
    assert "no dummy at its right end" in found[0] and "(1.875, 0.500) um" in found[0]


def test_missing_dummy_in_the_second_row_only_fails(tmp_path):
    drawing = Drawing("second_row")
    box, ties = draw_array(drawing, fingers=4, rows=2)
    placed = guard_ring.ring(drawing, "ptap", box.left, box.bottom, box.right, box.top)
    ties[3] = ties[3][:3] + (False,)
    tie(drawing, ties, placed.inner)
    found = problems(drawing, tmp_path)
    assert len(found) == 1 and "row at y 2.500 to 3.500 um has no dummy at its right end" in found[0]


def test_row_of_two_gates_fails(tmp_path):
    drawing, _ = ringed("two_gates", fingers=2)
    assert "too few for a finger between two dummies" in joined(problems(drawing, tmp_path))


def test_ringed_array_with_a_gap_in_tap_only_fails(tmp_path):
    drawing, placed = ringed("array_gap_tap", fingers=4)
    cut(drawing, "tap", right_side_gap(placed))
    found = joined(problems(drawing, tmp_path))
    assert "open tap ring around the gate" in found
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
    assert "is outside every tap ring" in found
    assert "no dummy at its left end" in found and "no dummy at its right end" in found


def test_one_array_in_its_ring_and_one_outside_fails(tmp_path):
    drawing, _ = ringed("half", fingers=3)
    draw_array(drawing, fingers=3, x=30, left=False, right=False)
    found = problems(drawing, tmp_path)
    assert sum("outside every tap ring" in problem for problem in found) == 3
    assert all("(3" in problem for problem in found if "outside" in problem)


@pytest.mark.parametrize("inner_first", [True, False])
@pytest.mark.parametrize("opened, expected", [("inner", "open met1 ring"), ("outer", None)])
def test_nested_rings_judge_the_inner_one(tmp_path, inner_first, opened, expected):
    drawing = Drawing("nested")
    box, ties = draw_array(drawing, fingers=3)
    order = [("inner", 0.27), ("outer", 3.0)]
    if not inner_first:
        order.reverse()
    placed = {name: guard_ring.ring(drawing, "ptap", box.left, box.bottom, box.right, box.top, clearance=clearance)
              for name, clearance in order}
    tie(drawing, ties, placed["inner"].inner)
    cut(drawing, "met1", right_side_gap(placed[opened]))
    found = problems(drawing, tmp_path)
    if expected is None:
        assert found == []
    else:
        assert len(found) == 1 and expected in found[0]


# bare arrays

def body_tap(drawing, box, ties):
    """Tap strips either side of a bare array, with every requested tie run to the nearer one on li."""
    for side, bottom, gate, tied in ties:
        if side == "left":
            tap = kdb.DBox(box.left - 1.0, box.bottom, box.left - 0.6, box.top)
            strip = (tap.right - 0.05, gate)
        else:
            tap = kdb.DBox(box.right + 0.6, box.bottom, box.right + 1.0, box.top)
            strip = (gate + 0.15, tap.left + 0.05)
        drawing.rect("tap", tap.left, tap.bottom, tap.right, tap.top)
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


def test_bare_array_fails_the_ring_rule(tmp_path):
    drawing = Drawing("bare_ringed")
    box, ties = draw_array(drawing, fingers=4)
    body_tap(drawing, box, ties)
    assert "outside every tap ring" in joined(problems(drawing, tmp_path))


def test_ring_cell_with_no_ring_option_fails(tmp_path):
    built = guard_ring.draw("ring", "ptap", 4, 3)
    assert "leaves nothing to check" in joined(problems(built.drawing, tmp_path, ring=False))


# files

def test_missing_file_fails(tmp_path):
    found = layout_check.check_file(tmp_path / "absent.gds")
    assert found == [f"{tmp_path / 'absent.gds'}: no such file"]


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


def test_command_without_files_is_refused(capsys):
    with pytest.raises(SystemExit) as stop:
        layout_check.main([])
    assert stop.value.code != 0


# fault patch

def test_guard_ring_gap_patch_opens_every_ring(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "letra", copy / "letra", ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / "guard_ring_gap.patch"
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(patch)], cwd=copy, check=True)
    script = (
        "import sys\n"
        "from letra.cells import guard_ring\n"
        "from letra.layout import Drawing\n"
        "built = guard_ring.draw('opened', 'ptap', 4, 3)\n"
        "built.drawing.write(sys.argv[1])\n"
    )
    path = tmp_path / "opened.gds"
    subprocess.run([sys.executable, "-c", script, str(path)], cwd=copy, check=True)
    result = subprocess.run([sys.executable, "-m", "letra.layout_check", str(path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "open tap ring" in result.stdout
